# Runs signoff on each configuration in turn and fails if any verdict is FAIL or ERROR
if {$argv eq ""} {
    puts stderr "no configuration in signoff/"
    exit 1
}
set failed 0
foreach config $argv {
    puts "== signoff run $config"
    if {[catch {exec signoff run $config >@ stdout 2>@ stderr} message]} {
        puts stderr "signoff run $config: $message"
        set failed 1
    }
}
exit $failed
