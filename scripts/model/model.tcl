# Block characterisation for the Verilog-A model, model runs and transistor runs
package provide model 1.0
package require wave

namespace eval model {
    variable root [file normalize [file join [file dirname [info script]] .. ..]]
    variable osdi [file join $root build model siaquad.osdi]

    # OTA currents the laws are fitted over; they span I_B1 and OTA2's current at every corner
    variable currents {2e-6 4e-6 8e-6 16e-6 32e-6 48e-6}
    # the copy that gives the current-independent coefficients (closest to code 32)
    variable nominal 3
    # frequency of the block AC runs
    variable f_block 2.0e6
    # the ranges' frequencies, RNG low and high, and the window of a run in each
    # (whole cycles counted from the first time, the record ending at the second)
    variable range_frequencies {2.0e6 1.0e6}
    variable windows {{15e-6 18e-6} {30e-6 36e-6}}
    # The oscillator runs' largest time step in each range, 125 points a cycle.
    # ngspice holds every step at this bound, so it sets a run's time. At 2 ns the
    # figures were the same within 0.024% of frequency (design notes, section "CI
    # time with the drawn cell").
    variable time_steps {4n 8n}
    # differential amplitudes that the compression is fitted at: OTA1 and DDA1's
    # pairs see x - z1, OTA2 sees x - ap, about twice as much
    variable amplitude_ota1 0.1
    variable amplitude_dda1 0.1
    variable amplitude_ota2 0.2
    # the static sweep over both inputs of each OTA: the common-mode range and each
    # OTA's differential range that the fit covers, and the knee voltages it tries
    variable static_cm {-0.3 0.2}
    variable static_vd {0.15 0.3}
    variable static_knees {0.05 0.06 0.07 0.08 0.09 0.1 0.11 0.12 0.14}
    # The amplitude detector: the top-level nets it senses (their difference when
    # two), the amplitudes of that signal its set point is searched over, and the
    # loop filter node held while it is characterised. These follow the bias block.
    variable sensed {x ap}
    variable amplitudes {0.08 0.11 0.14 0.17 0.20 0.24 0.28}
    variable agc_integrator vint
    # the start-up latch's nodes, held at run (hold low, run high), so that the error
    # transconductor is on and the preset switch is open
    variable agc_run {hold 0 run 1}
    # the set point's frequencies in the 2.00 MHz range, scaled to the other range
    variable agc_frequencies {1.25e6 2.75e6}

    # running ngspice processes: channel -> {folder stop pid}
    variable active {}
    variable runs 0
    # At most this many ngspice processes at once from all the project's benches
    # on this machine (MODEL_JOBS, 0 for no limit; default one a core). signoff runs
    # the three corners of trim, model and ends side by side, and each characterises
    # with some twenty runs of up to 0.5 GB, which took more memory than the machine
    # has. The runs share tokens in build/slots.
    variable jobs
    if {[info exists ::env(MODEL_JOBS)]} {
        if {![string is integer -strict $::env(MODEL_JOBS)] || $::env(MODEL_JOBS) < 0} {
            error "model: MODEL_JOBS takes a count of runs, not '$::env(MODEL_JOBS)'"
        }
        set jobs $::env(MODEL_JOBS)
    } else {
        # nproc alone follows OMP_NUM_THREADS, which signoff sets to 1 for ngspice
        set jobs [exec env -u OMP_NUM_THREADS -u OMP_THREAD_LIMIT nproc]
    }
    variable slots [file join $root build slots]
    variable tickets 0
    # this process's places in the token queue, oldest first
    variable reserved {}
}

# netlist text

# Lines of the siaquad subcircuit, continuations joined and comments dropped
proc model::top_lines {} {
    variable root
    set handle [open [file join $root cells siaquad.spice] r]
    set text [read $handle]
    close $handle
    set lines {}
    set inside 0
    foreach line [split [string map {"\n+" " "} $text] \n] {
        set line [string trim $line]
        if {$line eq "" || [string index $line 0] eq "*"} {
            continue
        }
        if {[regexp -nocase {^\.subckt\s+siaquad\s} $line]} {
            set inside 1
            continue
        }
        if {$inside && [regexp -nocase {^\.ends} $line]} {
            return $lines
        }
        if {$inside} {
            lappend lines $line
        }
    }
    error "model: no siaquad subcircuit in cells/siaquad.spice"
}

proc model::instance {lines name} {
    foreach line $lines {
        if {[string equal -nocase [lindex $line 0] $name]} {
            return $line
        }
    }
    error "model: no instance $name in cells/siaquad.spice"
}

# An instance line with its nodes renamed; the last token is the subcircuit or value
proc model::rename {line map {suffix {}}} {
    set tokens [list [lindex $line 0]$suffix]
    set nodes [lrange $line 1 end]
    set last [lsearch -regexp $nodes {=}]
    if {$last < 0} {
        set last [llength $nodes]
    }
    foreach node [lrange $nodes 0 [expr {$last - 1}]] {
        set key [string tolower $node]
        if {[dict exists $map $key]} {
            lappend tokens [dict get $map $key]
        } else {
            lappend tokens $node
        }
    }
    return [join [concat $tokens [lrange $nodes $last end]]]
}

# Elements of the top level with a node on one of the given nets, other than the blocks
proc model::loads_on {lines nets} {
    set found {}
    foreach line $lines {
        set name [string tolower [lindex $line 0]]
        if {$name in {xap xli xdac xbias xcmp xdiv}} {
            continue
        }
        foreach node [lrange $line 1 2] {
            if {[string tolower $node] in $nets} {
                lappend found $line
                break
            }
        }
    }
    return $found
}

# The top level without the two VDDDAs and the divider, with IAGC on its own net.
# The loads on ap go with DDA1 in the all-pass deck, so they are left out here and
# what the rest puts on ap is the amplitude detector's coupling alone.
proc model::rest_subckt {lines} {
    set body {}
    set ap_loads [loads_on $lines ap]
    foreach line $lines {
        set name [string tolower [lindex $line 0]]
        if {$name in {xap xli xdiv} || $line in $ap_loads} {
            continue
        }
        if {$name eq "xbias"} {
            # IAGC is the twelfth pin of the bias block
            set line [lreplace $line 12 12 iagc]
        }
        lappend body $line
    }
    set ports "VDD VSS IREF EN TM D0 D1 D2 D3 D4 D5 CB0 CB1 RNG VO1 VO2 x ap ib1 ib2 iagc idda1 idda2 vref vrefa vdc"
    return ".subckt siaquad_rest $ports\n[join $body \n]\n.ends siaquad_rest\n"
}

# running ngspice

proc model::write_run {folder text} {
    variable root
    file mkdir $folder
    set handle [open [file join $folder .spiceinit] w]
    puts $handle "set num_threads=1\nset ng_nomodcheck\nset norefvalue\nset numdgt=10\nset ngbehavior=hsa"
    puts $handle "setcs sourcepath = ( \$sourcepath '$root' )"
    close $handle
    set handle [open [file join $folder run.sp] w]
    puts $handle $text
    close $handle
}

# Transistor and block runs take a token. A model run needs a few MB and about a
# second, and waiting for a token behind transistor runs took minutes of the trim.
proc model::start {folder {stop 0} {pooled 1}} {
    variable active
    variable runs
    set token [expr {$pooled ? [take_slot] : {}}]
    incr runs
    # ngspice's notes go to their own file, so that they never split a printed line
    set channel [open "|sh -c {cd $folder && exec ngspice -b run.sp > run.log 2> run.err}" r]
    set pid [pid $channel]
    if {$token ne {}} {
        set handle [open $token w]
        puts $handle $pid
        close $handle
    }
    dict set active $channel [list $folder $stop $pid]
    return $channel
}

# A process that has not exited. An exited run is a zombie until finish closes
# its channel, and it no longer holds its token.
proc model::running {pid} {
    if {![string is integer -strict $pid] || [catch {open /proc/$pid/stat r} handle]} {
        return 0
    }
    set status [read $handle]
    close $handle
    return [expr {[lindex [string range $status [string last ")" $status]+1 end] 0] ne "Z"}]
}

# A token's process: a run (sh that becomes ngspice) or a bench that is starting one.
# A pid that the system has since given to another program does not hold it.
proc model::holder {pid} {
    if {![running $pid] || [catch {open /proc/$pid/comm r} handle]} {
        return 0
    }
    set name [string trim [read $handle]]
    close $handle
    return [regexp {^(ngspice|sh|tclsh.*)$} $name]
}

# A place at the end of the token queue
proc model::new_ticket {} {
    variable slots
    variable tickets
    set queue [file join $slots queue]
    file mkdir $queue
    set ticket [file join $queue [format %020d-%d-%d [clock microseconds] [pid] [incr tickets]]]
    close [open $ticket w]
    return $ticket
}

# Places in the queue for the next count runs of this bench, taken together. A
# bench whose runs wait on each other's results (ends, with a 20-minute time-out)
# queues a whole stage at once rather than one run at a time behind the others.
proc model::reserve {count} {
    variable jobs
    variable reserved
    if {$jobs == 0} {
        return
    }
    for {set k 0} {$k < $count} {incr k} {
        lappend reserved [new_ticket]
    }
}

# One of the machine's tokens: a file made only if it is not there, holding the pid
# of the run (this process's own until the run has started). A token whose process
# has exited is taken back. Returns the token's path, or {} with no limit.
# Waiters queue in slots/queue in the order they asked, and only the first may take
# a token. Without the queue a bench that starts its runs one at a time lost every
# freed token to the benches with many waiting runs, and the ends bench waited
# seven minutes for one.
proc model::take_slot {} {
    variable jobs
    variable slots
    variable reserved
    if {$jobs == 0} {
        return {}
    }
    set queue [file join $slots queue]
    if {[llength $reserved] > 0} {
        set reserved [lassign $reserved ticket]
    } else {
        set ticket [new_ticket]
    }
    while 1 {
        set first {}
        foreach name [lsort [glob -nocomplain -tails -directory $queue *]] {
            set owner [lindex [split $name -] 1]
            if {$owner == [pid] || [holder $owner]} {
                set first [file join $queue $name]
                break
            }
            # a bench that has exited leaves its ticket behind
            catch {file delete [file join $queue $name]}
        }
        if {$first eq $ticket} {
            for {set slot 0} {$slot < $jobs} {incr slot} {
                set token [file join $slots $slot]
                if {![catch {open $token {WRONLY CREAT EXCL}} handle]} {
                    puts $handle [pid]
                    close $handle
                    file delete $ticket
                    return $token
                }
                if {[catch {open $token r} handle]} {
                    continue
                }
                set owner [string trim [read $handle]]
                close $handle
                if {$owner ne {} && ![holder $owner]} {
                    catch {file delete $token}
                }
            }
        }
        after 250
    }
}

# ngspice can stop early and still exit 0, so a record must reach its stop time
proc model::finish {channel {record {}}} {
    variable active
    lassign [dict get $active $channel] folder stop
    dict unset active $channel
    if {[catch {close $channel} message]} {
        error "ngspice failed in $folder: $message"
    }
    foreach name {run.log run.err} {
        set handle [open [file join $folder $name] r]
        set $name [read $handle]
        close $handle
    }
    if {[regexp -line {^(Error|.*simulation\(s\) aborted|.*Transient solution failed).*$} "${run.log}\n${run.err}" line]} {
        error "ngspice in $folder: $line"
    }
    set text ${run.log}
    if {$record eq {}} {
        return $text
    }
    set data [wave::read_table [file join $folder $record]]
    set end [lindex [wave::column $data time] end]
    if {$end < 0.999 * $stop} {
        error "the record in $folder ends at $end s, short of $stop s"
    }
    return $data
}

proc model::stop_all {} {
    variable active
    dict for {channel run} $active {
        catch {exec kill {*}[lindex $run 2]}
    }
    set active {}
}

# Scalars printed by ngspice as "name = value"
proc model::printed {text names} {
    set values {}
    foreach name $names {
        if {![regexp -line "^[string tolower $name] = (\\S+)\\s*\$" $text - value]
            || ![string is double -strict $value]} {
            error "model: ngspice printed no $name"
        }
        dict set values $name $value
    }
    return $values
}

proc model::table {path} {
    set handle [open $path r]
    set rows {}
    foreach line [split [read $handle] \n] {
        if {[llength $line] == 0} {
            continue
        }
        foreach value $line {
            if {![string is double -strict $value]} {
                close $handle
                error "model: $path has a bad number '$value'"
            }
        }
        lappend rows $line
    }
    close $handle
    return $rows
}

# fits

# Least squares of y on columns of x (a list of rows), by normal equations
proc model::least_squares {rows values} {
    set n [llength [lindex $rows 0]]
    for {set i 0} {$i < $n} {incr i} {
        for {set j 0} {$j <= $n} {incr j} {
            set a($i,$j) 0.0
        }
    }
    foreach row $rows y $values {
        for {set i 0} {$i < $n} {incr i} {
            for {set j 0} {$j < $n} {incr j} {
                set a($i,$j) [expr {$a($i,$j) + [lindex $row $i] * [lindex $row $j]}]
            }
            set a($i,$n) [expr {$a($i,$n) + [lindex $row $i] * $y}]
        }
    }
    # Gauss-Jordan with partial pivoting
    for {set k 0} {$k < $n} {incr k} {
        set pivot $k
        for {set i [expr {$k + 1}]} {$i < $n} {incr i} {
            if {abs($a($i,$k)) > abs($a($pivot,$k))} {
                set pivot $i
            }
        }
        if {abs($a($pivot,$k)) < 1e-300} {
            error "model: singular fit"
        }
        for {set j 0} {$j <= $n} {incr j} {
            set swap $a($k,$j)
            set a($k,$j) $a($pivot,$j)
            set a($pivot,$j) $swap
        }
        for {set i 0} {$i < $n} {incr i} {
            if {$i == $k} {
                continue
            }
            set factor [expr {$a($i,$k) / $a($k,$k)}]
            for {set j $k} {$j <= $n} {incr j} {
                set a($i,$j) [expr {$a($i,$j) - $factor * $a($k,$j)}]
            }
        }
    }
    set result {}
    for {set i 0} {$i < $n} {incr i} {
        lappend result [expr {$a($i,$n) / $a($i,$i)}]
    }
    return $result
}

# Rows {v i} of one column of a DC sweep, v counted from origin in the given
# direction and in rising order, i with the given sign (current into the node
# by default, where the sweep reads current into the block)
proc model::sweep_rows {sweep column origin direction {sign -1}} {
    set rows {}
    foreach row $sweep {
        lappend rows [list [expr {$direction * ([lindex $row 0] - $origin)}] [expr {$sign * [lindex $row $column]}]]
    }
    if {$direction < 0} {
        set rows [lreverse $rows]
    }
    return $rows
}

# One OTA at one current: {ln(gm) lag range offset} from its transadmittance
# at the block frequency and its swept transfer
proc model::ota_point {re im rows amplitude} {
    lassign [pole $re $im] gain lag
    lassign [compression $rows $amplitude] voff slope range
    return [list [expr {log($gain)}] $lag $range $voff]
}

# Parameters NAME_c0 to NAME_c3 of each law, from a dict of name to values at the currents
proc model::set_laws {parametersVar laws} {
    upvar 1 $parametersVar p
    variable currents
    dict for {name values} $laws {
        foreach suffix {c0 c1 c2 c3} value [law $currents $values] {
            dict set p ${name}_$suffix $value
        }
    }
}

# Cubic law in u = ln(I / 10 uA); a quadratic left up to 6% on the lags
proc model::law {currents values} {
    set rows {}
    foreach current $currents {
        set u [expr {log($current / 10e-6)}]
        lappend rows [list 1.0 $u [expr {$u * $u}] [expr {$u * $u * $u}]]
    }
    return [least_squares $rows $values]
}

# Compression of a transconductor from a DC sweep of its output current, as
# I = i0 + gm vl tanh((v - voff) / vl). The slope is taken over +-20 mV and vl
# so that the fundamental at the loop's amplitude matches the sweep's own.
# Returns {voff gm vl}.
proc model::compression {rows amplitude} {
    set previous {}
    set voff {}
    foreach row $rows {
        lassign $row v i
        if {$previous ne {} && (([lindex $previous 1] < 0) != ($i < 0))} {
            lassign $previous v0 i0
            set voff [expr {$v0 - $i0 * ($v - $v0) / ($i - $i0)}]
            break
        }
        set previous $row
    }
    if {$voff eq {}} {
        error "model: the sweep never crosses zero"
    }
    set gm [expr {abs([interpolate_row $rows [expr {$voff + 0.02}]] - [interpolate_row $rows [expr {$voff - 0.02}]]) / 0.04}]

    # fundamental of the odd part, over half a period
    set steps 64
    set pi [expr {acos(-1)}]
    set fundamental 0.0
    for {set k 0} {$k < $steps} {incr k} {
        set theta [expr {$pi * ($k + 0.5) / $steps}]
        set v [expr {$amplitude * sin($theta)}]
        set odd [expr {abs([interpolate_row $rows [expr {$voff + $v}]] - [interpolate_row $rows [expr {$voff - $v}]]) / 2.0}]
        set fundamental [expr {$fundamental + $odd * sin($theta)}]
    }
    set ratio [expr {2.0 * $fundamental / $steps / ($gm * $amplitude)}]
    if {$ratio >= 1.0} {
        error "model: the sweep shows no compression at $amplitude V"
    }

    # the same for tanh, against its own +-20 mV chord, by bisection on vl
    set low 0.005
    set high 10.0
    for {set pass 0} {$pass < 60} {incr pass} {
        set vl [expr {sqrt($low * $high)}]
        set chord [expr {$vl * tanh(0.02 / $vl) / 0.02}]
        set sum 0.0
        for {set k 0} {$k < $steps} {incr k} {
            set theta [expr {$pi * ($k + 0.5) / $steps}]
            set sum [expr {$sum + $vl * tanh($amplitude * sin($theta) / $vl) * sin($theta)}]
        }
        if {2.0 * $sum / $steps / $amplitude / $chord > $ratio} {
            set high $vl
        } else {
            set low $vl
        }
    }
    # the slope at the origin, from the chord
    set gm [expr {$gm * 0.02 / ($vl * tanh(0.02 / $vl))}]
    return [list $voff $gm $vl]
}

proc model::interpolate_row {rows v} {
    set previous {}
    foreach row $rows {
        if {$previous ne {} && [lindex $row 0] >= $v} {
            lassign $previous v0 i0
            lassign $row v1 i1
            return [expr {$i0 + ($i1 - $i0) * ($v - $v0) / ($v1 - $v0)}]
        }
        set previous $row
    }
    error "model: $v lies outside the sweep"
}

# block decks

proc model::deck_head {title header netlist} {
    variable root
    return "$title\n.include $header\n.include $netlist\n.include [file join $root cells dac.spice]\n"
}

# complex value of a vector printed as two scalars
proc model::print_complex {name expression} {
    return "let ${name}_re = real($expression)\nlet ${name}_im = imag($expression)\nprint ${name}_re ${name}_im\n"
}

proc model::complex {values name} {
    return [list [dict get $values ${name}_re] [dict get $values ${name}_im]]
}

# One copy of the top level without its VDDDAs, x and z1 on the shared sources
proc model::rest_copy {copy tm pin level} {
    set text "iref$copy 0 iref$copy 10u\nrsrc$copy iref$copy 0 10Meg\ncsrc$copy iref$copy 0 1p\n"
    append text "vtm$copy tm$copy 0 $tm\n"
    append text "xp$copy vdd 0 iref$copy en tm$copy d0 d1 d2 d3 d4 d5 cb0 cb1 rng z$copy vo2_$copy x$copy ap$copy"
    append text " ib1_$copy ib2_$copy iagc$copy idda1_$copy idda2_$copy vref$copy vrefa$copy vdc$copy siaquad_rest\n"
    append text "vmx$copy xs x$copy 0\nvmz$copy zs z$copy 0\n"
    foreach net {ib1 ib2 idda1 idda2} {
        append text "v${net}_$copy ${net}_$copy 0 $pin\n"
    }
    append text "viagc$copy iagc$copy 0 $pin\n"
    # ap and VO2 carry only their wire loads here, so they are held
    append text "vap$copy ap$copy 0 dc $level ac 0\nvvo2_$copy vo2_$copy 0 $level\n"
    # the amplitude loop's integrator held low: the whole steered current on IAGC
    variable agc_integrator
    append text "vint$copy xp$copy.xbias.$agc_integrator 0 0\n"
    return $text
}

proc model::rest_head {folder header netlist vdd} {
    set text [deck_head "Siaquad top level without its VDDDAs" $header $netlist]
    append text ".include [file join [file dirname $folder] rest rest.spice]\nvdd vdd 0 {vdd}\nven en 0 {vdd}\n"
    for {set bit 0} {$bit < 6} {incr bit} {
        append text "vd$bit d$bit 0 dc 0\n"
    }
    append text [bank_sources $vdd]
    return $text
}

# Bank pins, by default at setting 1 in the 2.00 MHz range
proc model::bank_sources {vdd {cb 1} {rng 0}} {
    return "vcb0 cb0 0 dc [expr {$vdd * ($cb & 1)}]\nvcb1 cb1 0 dc [expr {$vdd * (($cb >> 1) & 1)}]\nvrng rng 0 dc [expr {$vdd * $rng}]\n"
}

proc model::bank_alter {vdd {cb 1} {rng 0}} {
    return "alter vcb0 dc = [expr {$vdd * ($cb & 1)}]\nalter vcb1 dc = [expr {$vdd * (($cb >> 1) & 1)}]\nalter vrng dc = [expr {$vdd * $rng}]\n"
}

# Every bank setting {cb rng}, in the order of the model's parameters (cb + 4 rng)
proc model::bank_settings {} {
    set settings {}
    foreach rng {0 1} {
        foreach cb {0 1 2 3} {
            lappend settings [list $cb $rng]
        }
    }
    return $settings
}

# The range's own frequency, and the block frequency scaled to it
proc model::range_frequency {rng} {
    variable range_frequencies
    return [lindex $range_frequencies $rng]
}

proc model::bank_frequency {rng} {
    variable f_block
    return [expr {$f_block * [range_frequency $rng] / [range_frequency 0]}]
}

# The rest of the top level: levels, DAC codes, loads on x and z1
proc model::rest_deck {folder header netlist vdd} {
    variable f_block
    file mkdir $folder
    set lines [top_lines]
    set handle [open [file join $folder rest.spice] w]
    puts $handle "* generated by scripts/model/model.tcl from cells/siaquad.spice"
    puts -nonewline $handle [rest_subckt $lines]
    close $handle

    set guess [expr {$vdd / 3.0}]
    set text [rest_head $folder $header $netlist $vdd]
    append text "vxs xs 0 dc $guess ac 0\nvzs zs 0 dc $guess ac 0\n"
    append text [rest_copy 0 0 [expr {$vdd - 0.5}] $guess]

    append text ".control\n"
    # Thevenin level of x from two operating points
    append text "dc vxs [expr {$guess - 0.02}] [expr {$guess + 0.02}] 0.04\n"
    append text "let j = i(vmx0)\nlet r_x = 0.04 / (j\[1\] - j\[0\])\nlet x_open = [expr {$guess - 0.02}] - j\[0\] * r_x\n"
    append text "print r_x x_open\n"
    append text "alter vxs dc = \$&x_open\nalter vzs dc = \$&x_open\nop\n"
    append text "let vref = v(vref0)\nlet vrefa = v(vrefa0)\nlet vdc = v(vdc0)\n"
    append text "let idda1 = -i(vidda1_0)\nlet idda2 = -i(vidda2_0)\nlet iagc_full = -i(viagc0)\n"
    append text "let iref_level = v(iref0)\n"
    append text "print vref vrefa vdc idda1 idda2 iagc_full iref_level\n"
    # x and z1 at every bank setting, each range at its own frequency
    foreach setting [bank_settings] {
        lassign $setting cb rng
        set frequency [bank_frequency $rng]
        append text [bank_alter $vdd $cb $rng]
        append text "alter vxs acmag = 1\nac lin 1 $frequency $frequency\n"
        append text [print_complex p_xx_$cb$rng i(vmx0)]
        append text [print_complex p_zx_$cb$rng i(vmz0)]
        append text "alter vxs acmag = 0\nalter vzs acmag = 1\nac lin 1 $frequency $frequency\n"
        append text [print_complex p_xz_$cb$rng i(vmx0)]
        append text [print_complex p_zz_$cb$rng i(vmz0)]
        append text "alter vzs acmag = 0\n"
    }
    # what the rest puts on ap (the amplitude detector's coupling), in each range
    foreach rng {0 1} {
        set frequency [bank_frequency $rng]
        append text [bank_alter $vdd 1 $rng]
        append text "alter vap0 acmag = 1\nac lin 1 $frequency $frequency\n"
        append text [print_complex p_aa_$rng -i(vap0)]
        append text "alter vap0 acmag = 0\n"
    }
    append text [bank_alter $vdd]
    # steered current at its floor
    append text "alter vint0 dc = $vdd\nop\nlet iagc_floor = -i(viagc0)\nprint iagc_floor\n"
    # every code, as the DAC bench does it
    append text "let i1 = vector(64) * 0\nlet i2 = vector(64) * 0\nset results = \$curplot\nlet code = 0\n"
    append text "while code < 64\n"
    for {set bit 0} {$bit < 6} {incr bit} {
        append text "  let level = $vdd * (floor(code / [expr {1 << $bit}]) % 2)\n  alter vd$bit dc = \$&level\n"
    }
    append text "  op\n  set point = \$curplot\n  setplot \$results\n"
    append text "  let i1\[code\] = -{\$point}.vib1_0#branch\n  let i2\[code\] = -{\$point}.vib2_0#branch\n"
    append text "  destroy \$point\n  let code = code + 1\nend\n"
    append text "let codes = vector(64)\nwrdata dac1.txt i1 vs codes\nwrdata dac2.txt i2 vs codes\n.endc\n.end\n"
    write_run $folder $text
}

# The comparator's load on z1 with TM high. z1 sits 30 mV above x so that the
# comparator has decided; at zero input its latch has no DC solution.
proc model::tm_deck {folder header netlist vdd levels} {
    variable f_block
    set x0 [dict get $levels x_open]
    set text [rest_head $folder $header $netlist $vdd]
    append text "vxs xs 0 dc $x0 ac 0\nvzs zs 0 dc [expr {$x0 + 0.03}] ac 0\n"
    append text [rest_copy 0 0 [expr {$vdd - 0.5}] $x0]
    append text [rest_copy 1 $vdd [expr {$vdd - 0.5}] $x0]
    append text ".control\nalter vzs acmag = 1\nac lin 1 $f_block $f_block\n"
    append text [print_complex t_zz0 i(vmz0)]
    append text [print_complex t_zz1 i(vmz1)]
    append text ".endc\n.end\n"
    write_run $folder $text
}

# Harness lines that load a pin (the tester's load on VO1 and VO2)
proc model::harness_load {net} {
    variable root
    set handle [open [file join $root benches harness.inc] r]
    set text [read $handle]
    close $handle
    set found {}
    foreach line [split $text \n] {
        set line [string trim $line]
        if {[regexp -nocase {^c\S*\s} $line] && [string equal -nocase [lindex $line 1] $net]} {
            lappend found $line
        }
    }
    if {$found eq {}} {
        error "model: the harness puts no capacitor on $net"
    }
    return $found
}

# VDDDA1 on the all-pass filter at each OTA current, x and z1 held
proc model::apf_deck {folder header netlist vdd levels} {
    variable currents
    variable f_block
    set lines [top_lines]
    set apf [instance $lines xap]
    set x0 [dict get $levels x_open]
    set text [deck_head "VDDDA1 on the all-pass filter" $header $netlist]
    append text "vdd vdd 0 {vdd}\nven en 0 {vdd}\n"
    append text "vxs xs 0 dc $x0 ac 0\nvzs zs 0 dc $x0 ac 0\nvxh xh 0 $x0\nvzh zh 0 $x0\n"
    append text "vrh vrh 0 [dict get $levels vref]\n"
    set copy 0
    foreach current $currents {
        set map [dict create vss 0 x x$copy vo1 z$copy ap ap$copy ib1 io$copy idda1 id$copy]
        append text "io$copy io$copy 0 $current\nid$copy id$copy 0 [dict get $levels idda1]\n"
        append text "vmx$copy xs x$copy 0\nvmz$copy zs z$copy 0\n"
        append text "[rename $apf $map _$copy]\n"
        # OTA2's input on ap is left out: it follows OTA2's current, so the
        # integrator deck gives it
        foreach load [loads_on $lines ap] {
            append text "[rename $load $map _$copy]\n"
        }
        # the amplitude detector's coupling on ap, as the rest deck measured it in
        # the 2.00 MHz range, so that DDA1's lag is fitted with its real load
        append text "cdet$copy ap$copy 0 [expr {[dict get $levels p_aa_0_im] / (2.0 * acos(-1) * $f_block)}]\n"
        append text "rdet$copy ap$copy apl [expr {1.0 / [dict get $levels p_aa_0_re]}]\n"
        incr copy
    }
    append text "vapl apl 0 $x0\n"
    # DDA1 with its output held apart from its feedback input, for the pairs' range
    variable nominal
    set map [dict create vss 0 x xs vo1 zs ap apd ib1 iod idda1 idd]
    append text "iod iod 0 [lindex $currents $nominal]\nidd idd 0 [dict get $levels idda1]\n"
    append text "[lreplace [rename $apf $map _d] 9 9 wfd]\nvwd apd 0 $x0\nvwf wfd 0 $x0\n"

    append text ".control\nop\n"
    for {set k 0} {$k < $copy} {incr k} {
        append text "let a_ap$k = v(ap$k)\nprint a_ap$k\n"
    }
    append text "alter vxs acmag = 1\nac lin 1 $f_block $f_block\n"
    for {set k 0} {$k < $copy} {incr k} {
        append text [print_complex a_zx$k i(vmz$k)]
        append text [print_complex a_xx$k i(vmx$k)]
        append text [print_complex a_apx$k v(ap$k)]
    }
    append text "alter vxs acmag = 0\nalter vzs acmag = 1\nac lin 1 $f_block $f_block\n"
    for {set k 0} {$k < $copy} {incr k} {
        append text [print_complex a_zz$k i(vmz$k)]
        append text [print_complex a_xz$k i(vmx$k)]
        append text [print_complex a_apz$k v(ap$k)]
    }
    append text "alter vzs acmag = 0\n"
    append text "dc vxs [expr {$x0 - 0.3}] [expr {$x0 + 0.3}] 0.005\nset wr_singlescale\n"
    set vectors {}
    for {set k 0} {$k < $copy} {incr k} {
        lappend vectors i(vmz$k)
    }
    lappend vectors i(vwd)
    append text "wrdata sweep.txt $vectors\n.endc\n.end\n"
    write_run $folder $text
}

# VDDDA2 on the integrator at each OTA current, x, ap and z1 held
proc model::integrator_deck {folder header netlist vdd levels} {
    variable currents
    variable f_block
    set lines [top_lines]
    set integrator [instance $lines xli]
    set x0 [dict get $levels x_open]
    set ap0 $x0
    set text [deck_head "VDDDA2 on the lossy integrator" $header $netlist]
    append text "vdd vdd 0 {vdd}\nven en 0 {vdd}\n"
    append text "vxs xs 0 dc $x0 ac 0\nvas as 0 dc $ap0 ac 0\nvzs zs 0 dc $x0 ac 0\n"
    append text "vrh vrh 0 [dict get $levels vref]\n"
    set copy 0
    foreach current $currents {
        set map [dict create vss 0 x x$copy vo1 z$copy ap ap$copy vref vrh vo2 vo2_$copy ib2 io$copy idda2 id$copy]
        append text "io$copy io$copy 0 $current\nid$copy id$copy 0 [dict get $levels idda2]\n"
        append text "vmx$copy xs x$copy 0\nvmz$copy zs z$copy 0\nvma$copy as ap$copy 0\n"
        append text "[rename $integrator $map _$copy]\n"
        foreach load [concat [loads_on $lines vo2] [harness_load vo2]] {
            append text "[rename $load $map _$copy]\n"
        }
        incr copy
    }
    append text ".control\nop\n"
    for {set k 0} {$k < $copy} {incr k} {
        append text "let b_vo2$k = v(vo2_$k)\nprint b_vo2$k\n"
    }
    foreach source {vxs vas vzs} input {x a z} {
        append text "alter $source acmag = 1\nac lin 1 $f_block $f_block\n"
        for {set k 0} {$k < $copy} {incr k} {
            append text [print_complex b_x$input$k i(vmx$k)]
            append text [print_complex b_z$input$k i(vmz$k)]
            append text [print_complex b_o$input$k v(vo2_$k)]
            append text [print_complex b_a$input$k i(vma$k)]
        }
        append text "alter $source acmag = 0\n"
    }
    append text "dc vas [expr {$ap0 - 0.3}] [expr {$ap0 + 0.3}] 0.005\nset wr_singlescale\n"
    set vectors {}
    for {set k 0} {$k < $copy} {incr k} {
        lappend vectors i(vmx$k)
    }
    append text "wrdata sweep.txt $vectors\n.endc\n.end\n"
    write_run $folder $text
}

# One VDDDA at each OTA current over a grid of differential and common-mode input:
# x on dp and the other input on dn, both vd / 2 from cm. OTA1's low common mode
# starves the pair on x, which the one-input sweeps and the AC runs at x's open-loop
# level miss. The VCVS only mirrors the swept source onto dn.
proc model::static_deck {folder header netlist vdd levels which} {
    variable currents
    set lines [top_lines]
    set x0 [dict get $levels x_open]
    set text [deck_head "VDDDA$which over both inputs" $header $netlist]
    append text "vdd vdd 0 {vdd}\nven en 0 {vdd}\n"
    append text "vcm cm 0 dc $x0\nvdh dp cm dc 0\nedn dn cm dp cm -1\n"
    append text "vzh zh 0 $x0\nvrh vrh 0 [dict get $levels vref]\n"
    set copy 0
    foreach current $currents {
        append text "io$copy io$copy 0 $current\nid$copy id$copy 0 [dict get $levels idda$which]\n"
        if {$which == 1} {
            set map [dict create vss 0 x x$copy vo1 z$copy ap ap$copy ib1 io$copy idda1 id$copy]
            append text "vmx$copy dp x$copy 0\nvmo$copy dn z$copy 0\n[rename [instance $lines xap] $map _$copy]\n"
            set loads [loads_on $lines ap]
        } else {
            set map [dict create vss 0 x x$copy vo1 zh ap ap$copy vref vrh vo2 vo2_$copy ib2 io$copy idda2 id$copy]
            append text "vmo$copy dp x$copy 0\nvma$copy dn ap$copy 0\n[rename [instance $lines xli] $map _$copy]\n"
            set loads [concat [loads_on $lines vo2] [harness_load vo2]]
        }
        foreach load $loads {
            append text "[rename $load $map _$copy]\n"
        }
        incr copy
    }
    lassign [static_grid $which $x0] half step low high cm_step
    append text ".control\ndc vdh [expr {-$half}] $half $step vcm $low $high $cm_step\nset wr_singlescale\n"
    append text "wrdata static.txt [lmap k [lsearch -all $currents *] {string cat i(vmo $k )}]\n.endc\n.end\n"
    write_run $folder $text
}

# The static grid of one OTA: {half step cm_low cm_high cm_step}, the swept source
# running from -half to half (vd / 2) and cm over the fitted range
proc model::static_grid {which x0} {
    variable static_cm
    variable static_vd
    lassign $static_cm low high
    set half [expr {[lindex $static_vd [expr {$which - 1}]] / 2.0}]
    return [list $half [expr {$half / 6.0}] [expr {$x0 + $low}] [expr {$x0 + $high + 1e-9}] 0.025]
}

# The amplitude loop's error current against the amplitude of the sensed signal,
# its integrator held, at one frequency in one range. Each amplitude gets the bias
# block alone with the top level's detector divider: seven copies of the whole
# rest of the top level took 2.4 GB a deck.
proc model::agc_deck {folder header netlist vdd levels frequency rng} {
    variable amplitudes
    variable sensed
    variable agc_integrator
    variable agc_run
    set lines [top_lines]
    set bias [instance $lines xbias]
    set dividers [loads_on $lines {vdca vdc vpre}]
    set x0 [dict get $levels x_open]
    set pin [expr {$vdd - 0.5}]
    set text [deck_head "Amplitude detector and error amplifier against the amplitude of [join $sensed { - }]" $header $netlist]
    append text "vdd vdd 0 {vdd}\nven en 0 {vdd}\nvrng rng 0 [expr {$vdd * $rng}]\n"
    append text "vrefa vrefa 0 [dict get $levels vrefa]\n"
    set copy 0
    set latches 0
    foreach amplitude $amplitudes {
        append text "iref$copy 0 iref$copy 10u\nrsrc$copy iref$copy 0 10Meg\ncsrc$copy iref$copy 0 1p\n"
        # the sensed nets share the swing, the others sit at their levels
        foreach net {x ap} node [list x$copy ap$copy] {
            set index [lsearch -exact $sensed $net]
            if {$index < 0} {
                append text "v$node $node 0 $x0\n"
            } else {
                set share [expr {($index == 0 ? 1.0 : -1.0) * $amplitude / [llength $sensed]}]
                append text "v$node $node 0 sin($x0 $share $frequency)\n"
            }
        }
        set map [dict create vss 0 vdde vdd vsse 0 x x$copy ap ap$copy iref iref$copy enb enb$copy \
            vdc vdc$copy vdca vdca$copy vpre vpre$copy]
        foreach net {idac idda1 idda2 ib2 icmp} {
            dict set map $net ${net}_$copy
            append text "v${net}_$copy ${net}_$copy 0 $pin\n"
        }
        append text "[rename $bias $map _$copy]\n"
        foreach line $dividers {
            append text "[rename $line $map _$copy]\n"
        }
        append text "vint$copy xbias_$copy.$agc_integrator 0 [dict get $levels vrefa]\n"
        foreach {node high} $agc_run {
            append text "vlatch[incr latches] xbias_$copy.$node 0 [expr {$high * $vdd}]\n"
        }
        incr copy
    }
    # whole periods of the lower frequency in either range
    set scale [expr {[range_frequency 0] / [range_frequency $rng]}]
    # only the error currents are kept: every node of seven copies ran to 2.8 GB
    set saved {}
    for {set k 0} {$k < $copy} {incr k} {
        lappend saved i(vint$k)
    }
    append text ".tran 5n [expr {10e-6 * $scale}]\n.control\nsave $saved\nrun\n"
    for {set k 0} {$k < $copy} {incr k} {
        append text "meas tran g_err$k avg i(vint$k) from=[expr {6e-6 * $scale}] to=[expr {10e-6 * $scale}]\nprint g_err$k\n"
    }
    append text ".endc\n.end\n"
    write_run $folder $text
}

# parameters

# Pole of a path from its gain and phase at the block frequency: {dc_gain tau}
proc model::pole {re im} {
    variable f_block
    set omega [expr {2.0 * acos(-1) * $f_block}]
    set lag [expr {-atan2($im, $re)}]
    set tau [expr {tan($lag) / $omega}]
    set gain [expr {hypot($re, $im) * sqrt(1.0 + tan($lag) ** 2)}]
    return [list $gain $tau]
}

# digest of what a card depends on: header, netlist without comments, the top
# level, the DAC, this file and the supply
proc model::card_digest {header netlist vdd} {
    variable root
    set text {}
    foreach path [list $header $netlist [file join $root cells siaquad.spice] \
            [file join $root cells dac.spice] [file join $root scripts model model.tcl]] {
        set handle [open $path r]
        foreach line [split [string trim [read $handle]] \n] {
            if {![regexp {^\s*\*} $line]} {
                append text $line \n
            }
        }
        close $handle
        append text "\f\n"
    }
    append text "vdd $vdd\n"
    return [lindex [exec sha256sum << $text] 0]
}

# The card of one circuit at one corner, characterised once for all the benches.
# The trim and the model bench run the same blocks at the same corner, so the first
# to ask characterises into its own work folder and keeps the card in build/cards
# under its digest, and the others wait for it. Returns {card folder}, folder being
# where the blocks ran.
proc model::cached_card {work header netlist vdd} {
    variable root
    set digest [card_digest $header $netlist $vdd]
    set cards [file join $root build cards]
    file mkdir $cards
    set path [file join $cards $digest.mod]
    set lock [file join $cards $digest.lock]
    while 1 {
        if {[file exists $path]} {
            set handle [open $path r]
            set folder [gets $handle]
            set card [read $handle]
            close $handle
            return [list $card [string range $folder 2 end]]
        }
        if {![catch {open $lock {WRONLY CREAT EXCL}} handle]} {
            puts $handle [pid]
            close $handle
            break
        }
        # a lock left by a bench that has exited is taken back
        if {![catch {open $lock r} handle]} {
            set owner [string trim [read $handle]]
            close $handle
            if {$owner ne {} && ![running $owner]} {
                catch {file delete $lock}
                continue
            }
        }
        after 1000
    }
    if {[catch {card [characterise $work $header $netlist $vdd] siaquad_card} card options]} {
        file delete $lock
        return -options $options $card
    }
    set handle [open $path.[pid] w]
    puts $handle "* $work"
    puts -nonewline $handle $card
    close $handle
    file rename -force $path.[pid] $path
    file delete $lock
    return [list $card $work]
}

# Characterise every block at one corner; returns the model's parameters as a dict
proc model::characterise {work header netlist vdd} {
    variable amplitude_ota1
    variable amplitude_dda1
    variable amplitude_ota2
    variable currents
    variable nominal
    variable f_block
    variable static_cm
    variable static_vd
    set omega [expr {2.0 * acos(-1) * $f_block}]

    # levels, DAC and the loads of the rest of the top level
    set folder [file join $work rest]
    rest_deck $folder $header $netlist $vdd
    set text [finish [start $folder]]
    set names {r_x x_open vref vrefa vdc idda1 idda2 iagc_full iagc_floor iref_level}
    foreach setting [bank_settings] {
        foreach vector {p_xx p_zx p_xz p_zz} {
            lappend names ${vector}_[join $setting {}]_re ${vector}_[join $setting {}]_im
        }
    }
    lappend names p_aa_0_re p_aa_0_im p_aa_1_re p_aa_1_im
    set rest [printed $text $names]
    set levels $rest
    set folder_t [file join $work tm]
    tm_deck $folder_t $header $netlist $vdd $levels
    set channel_t [start $folder_t]

    # DDA1's output level first, for the integrator deck
    # the integrator deck holds ap at x's level, and its sweep counts from there
    set folder_a [file join $work apf]
    apf_deck $folder_a $header $netlist $vdd $levels
    set folder_b [file join $work integrator]
    integrator_deck $folder_b $header $netlist $vdd $levels
    set channel_a [start $folder_a]
    set channel_b [start $folder_b]
    foreach which {1 2} {
        set folder_s($which) [file join $work static$which]
        static_deck $folder_s($which) $header $netlist $vdd $levels $which
        set channel_s($which) [start $folder_s($which)]
    }
    set agc_channels {}
    foreach rng {0 1} {
        foreach frequency [agc_frequencies $rng] {
            set folder_g [file join $work agc_[expr {round($frequency / 1e3)}]k]
            agc_deck $folder_g $header $netlist $vdd $levels $frequency $rng
            lappend agc_channels [start $folder_g]
        }
    }
    set apf_text [finish $channel_a]
    set integrator_text [finish $channel_b]
    foreach which {1 2} {
        finish $channel_s($which)
    }
    set agc_texts {}
    foreach channel $agc_channels {
        lappend agc_texts [finish $channel]
    }
    dict set levels ap0 [dict get [printed $apf_text a_ap$nominal] a_ap$nominal]
    set tm [printed [finish $channel_t] {t_zz0_re t_zz0_im t_zz1_re t_zz1_im}]

    set p [dict create]
    set x0 [dict get $levels x_open]
    dict set p x0 $x0
    dict set p z0 $x0
    dict set p ap0 [dict get $levels ap0]
    dict set p vdc_ratio [expr {$x0 / $vdd}]
    dict set p r [dict get $rest r_x]

    # passives, bias, DAC and comparator on x and z1 at every bank setting
    set index 0
    foreach setting [bank_settings] {
        set key [join $setting {}]
        set omega_s [expr {2.0 * acos(-1) * [bank_frequency [lindex $setting 1]]}]
        set c12 [expr {-([dict get $rest p_xz_${key}_im] + [dict get $rest p_zx_${key}_im]) / (2.0 * $omega_s)}]
        dict set p c12_$index $c12
        dict set p c2_$index [expr {[dict get $rest p_xx_${key}_im] / $omega_s - $c12}]
        dict set p g2_$index [expr {[dict get $rest p_xx_${key}_re] - 1.0 / [dict get $rest r_x]}]
        dict set p c1_$index [expr {[dict get $rest p_zz_${key}_im] / $omega_s - $c12}]
        dict set p g1_$index [dict get $rest p_zz_${key}_re]
        incr index
    }
    dict set p c_tm [expr {([dict get $tm t_zz1_im] - [dict get $tm t_zz0_im]) / $omega}]
    foreach rng {0 1} suffix {{} _high} {
        set omega_s [expr {2.0 * acos(-1) * [bank_frequency $rng]}]
        dict set p g_ap$suffix [dict get $rest p_aa_${rng}_re]
        dict set p c_ap$suffix [expr {[dict get $rest p_aa_${rng}_im] / $omega_s}]
    }
    # DDA1's fit carries the 2.00 MHz range's coupling, so the model adds only the
    # difference in the other range
    foreach name {g_ap c_ap} {
        dict set p ${name}_high [expr {[dict get $p ${name}_high] - [dict get $p $name]}]
        dict set p $name 0.0
    }

    # DAC: base and bit currents by least squares over every code
    set i1 {}
    foreach row [table [file join $folder dac1.txt]] {
        lappend i1 [lindex $row 1]
    }
    set i2 {}
    foreach row [table [file join $folder dac2.txt]] {
        lappend i2 [lindex $row 1]
    }
    if {[llength $i1] != 64 || [llength $i2] != 64} {
        error "model: the DAC table has [llength $i1] codes"
    }
    # the output mirror bends the sum slightly, which a term in code^2 takes
    set rows {}
    for {set code 0} {$code < 64} {incr code} {
        set row 1.0
        for {set bit 0} {$bit < 6} {incr bit} {
            lappend row [expr {($code >> $bit) & 1}]
        }
        lappend row [expr {$code * $code}]
        lappend rows $row
    }
    foreach name {dac_base dac_bit0 dac_bit1 dac_bit2 dac_bit3 dac_bit4 dac_bit5 dac_square} value [least_squares $rows $i1] {
        dict set p $name $value
    }
    set rows {}
    foreach current $i1 {
        lappend rows [list 1.0 $current]
    }
    lassign [least_squares $rows $i2] base ratio
    dict set p dac2_base $base
    dict set p dac2_ratio $ratio

    # OTA1 and its VDDDA's pins, against the OTA current
    set apf [printed $apf_text [apf_names]]
    set sweep [table [file join $folder_a sweep.txt]]
    set gm {}
    set vl {}
    set tau {}
    foreach name {g1zz c1zz g1xx c1xx g1xz c1xz} {
        set law($name) {}
    }
    set k 0
    foreach current $currents {
        # current into the z1 pins per volt on x is -gm1
        lassign [complex $apf a_zx$k] re im
        lassign [ota_point [expr {-$re}] [expr {-$im}] [sweep_rows $sweep [expr {$k + 1}] $x0 1] \
            $amplitude_ota1] log_gm lag range voff
        lappend gm $log_gm
        lappend tau $lag
        lappend vl $range
        if {$k == $nominal} {
            dict set p voff1 $voff
        }
        lassign [complex $apf a_zz$k] zz_re zz_im
        lappend law(g1zz) [expr {$zz_re + $re}]
        lappend law(c1zz) [expr {($zz_im + $im) / $omega}]
        lassign [complex $apf a_xx$k] xx_re xx_im
        lappend law(g1xx) $xx_re
        lappend law(c1xx) [expr {$xx_im / $omega}]
        lassign [complex $apf a_xz$k] xz_re xz_im
        lappend law(g1xz) $xz_re
        lappend law(c1xz) [expr {$xz_im / $omega}]
        incr k
    }
    set_laws p [dict create gm1 $gm vl1 $vl tau1 $tau]
    set_laws p [array get law {[gc]1*}]

    # DDA1: its pairs' range from the open sweep, then the mirror lag, output
    # conductance and capacitance that give the closed DDA's response to x and z1
    set rows [sweep_rows $sweep end $x0 -1 1]
    lassign [compression $rows $amplitude_dda1] voff gain range
    dict set p dda1_i [expr {$gain * $range}]
    dict set p dda1_vl $range
    lassign [complex $apf a_apx$nominal] hx_re hx_im
    lassign [complex $apf a_apz$nominal] hz_re hz_im
    # -Hz / Hx = 2 + j omega tau_mirror
    set magnitude [expr {$hx_re * $hx_re + $hx_im * $hx_im}]
    set ratio_im [expr {-($hz_im * $hx_re - $hz_re * $hx_im) / $magnitude}]
    set tau_mirror [expr {$ratio_im / $omega}]
    dict set p dda1_tau $tau_mirror
    # D = -gm Lm / Hx, with Lm = 1 / (1 + j omega tau_mirror)
    set lm_re [expr {1.0 / (1.0 + ($omega * $tau_mirror) ** 2)}]
    set lm_im [expr {-$omega * $tau_mirror * $lm_re}]
    set d_re [expr {-$gain * ($lm_re * $hx_re + $lm_im * $hx_im) / $magnitude}]
    set d_im [expr {-$gain * ($lm_im * $hx_re - $lm_re * $hx_im) / $magnitude}]
    dict set p dda1_g [expr {$d_re - $gain}]
    dict set p dda1_c [expr {$d_im / $omega}]

    # OTA2 and its VDDDA's pins
    set integrator [printed $integrator_text [integrator_names]]
    set sweep [table [file join $folder_b sweep.txt]]
    set gm {}
    set vl {}
    set tau {}
    foreach name {g2xx c2xx g2ax c2ax g2aa c2aa g2az c2az} {
        set law($name) {}
    }
    set k 0
    foreach current $currents {
        # current into the x pins per volt on ap is +gm2; the sweep is of ap
        lassign [complex $integrator b_xa$k] re im
        lassign [ota_point $re $im [sweep_rows $sweep [expr {$k + 1}] $x0 -1] $amplitude_ota2] \
            log_gm lag range voff
        lappend gm $log_gm
        lappend tau $lag
        lappend vl $range
        if {$k == $nominal} {
            dict set p voff2 $voff
        }
        lassign [complex $integrator b_xx$k] xx_re xx_im
        lappend law(g2xx) [expr {$xx_re + $re}]
        lappend law(c2xx) [expr {($xx_im + $im) / $omega}]
        # OTA2's input on ap: its load, and what x and z1 drive into it through its gates
        foreach input {x a z} {
            lassign [complex $integrator b_a$input$k] a_re a_im
            lappend law(g2a$input) $a_re
            lappend law(c2a$input) [expr {$a_im / $omega}]
        }
        incr k
    }
    set_laws p [dict create gm2 $gm vl2 $vl tau2 $tau]
    set_laws p [array get law {[gc]2*}]
    set k $nominal
    foreach {name vector} {2xz b_xz 2zx b_zx 2zz b_zz 2za b_za} {
        lassign [complex $integrator $vector$k] re im
        dict set p g$name $re
        dict set p c$name [expr {$im / $omega}]
    }
    dict set p vo20 [dict get [printed $integrator_text b_vo2$k] b_vo2$k]

    # what the tanh and the linear pin laws leave of both OTAs' static transfer
    foreach which {1 2} {
        set static [table [file join $folder_s($which) static.txt]]
        lassign [static_fit $p $static $which $x0] knee laws
        dict set p knee$which $knee
        set_laws p $laws
    }
    lassign [pole {*}[complex $integrator b_ox$k]] gain lag
    dict set p beta2_x $gain
    dict set p tau2_x $lag
    lassign [complex $integrator b_oz$k] re im
    lassign [pole [expr {-$re}] [expr {-$im}]] gain lag
    dict set p beta2_z $gain
    dict set p tau2_z $lag

    # amplitude loop: the amplitude of the sensed signal where the error current is
    # zero, at two frequencies in each range, as a0 + k / f
    variable sensed
    set signals [dict create x 0 {x ap} 1 VO2 2]
    if {![dict exists $signals $sensed]} {
        error "model: the model has no signal for a detector on [join $sensed { - }]"
    }
    dict set p agc_sense [dict get $signals $sensed]
    foreach rng {0 1} suffix {{} _high} {
        set frequencies [agc_frequencies $rng]
        set set_points {}
        foreach frequency $frequencies text [lrange $agc_texts [expr {2 * $rng}] [expr {2 * $rng + 1}]] {
            lappend set_points [set_point $text $frequency]
        }
        lassign $frequencies f_low f_high
        lassign $set_points a_low a_high
        set slow_part [expr {($a_low - $a_high) / (1.0 / $f_low - 1.0 / $f_high)}]
        dict set p agc_k$suffix $slow_part
        dict set p agc_a0$suffix [expr {$a_high - $slow_part / $f_high}]
    }
    dict set p i_floor [dict get $rest iagc_floor]
    # the bench's 10 uA into IREF, at the level it settles
    dict set p g_iref [expr {10e-6 / [dict get $rest iref_level]}]
    dict set p i_steer [expr {[dict get $rest iagc_full] - [dict get $rest iagc_floor]}]
    lassign $static_cm cm_low cm_high
    dict set p cm_low $cm_low
    dict set p cm_high $cm_high
    dict set p vd1_max [lindex $static_vd 0]
    dict set p vd2_max [lindex $static_vd 1]
    dict set p law_low [tcl::mathfunc::min {*}$currents]
    dict set p law_high [tcl::mathfunc::max {*}$currents]
    return $p
}

# A law's value at one current
proc model::law_value {p name current} {
    set u [expr {log($current / 10e-6)}]
    set value 0.0
    foreach suffix {c3 c2 c1 c0} {
        set value [expr {$value * $u + [dict get $p ${name}_$suffix]}]
    }
    return $value
}

# The static remainder's terms at one point: constant, cm and vd (which the fit
# takes and drops, because the AC runs give the linear part), then cm, cross, swing
# and even, each with e = exp(-cm / knee) less its value and slope at cm = 0
proc model::static_terms {cm vd knee} {
    set e [expr {exp(-$cm / $knee)}]
    return [list 1.0 $cm $vd [expr {$knee * $knee * ($e - 1.0 + $cm / $knee)}] \
        [expr {$vd * $knee * ($e - 1.0)}] [expr {$vd * $vd * $e}] [expr {$vd * $vd}]]
}

# The static remainder of one OTA at each current: what the sweep over both inputs
# leaves after the tanh and the linear pin law. OTA1's current leaves z1 (its other
# input on cs, the output with it), OTA2's leaves x (on dp, the output with it).
# Returns the knee and a dict of laws h1_cm ... h2_even to values at the currents.
proc model::static_fit {p rows which x0} {
    variable currents
    variable static_knees
    lassign [static_grid $which $x0] half step low high cm_step
    set count [expr {int(round(2.0 * $half / $step)) + 1}]
    if {[llength $rows] != $count * (int(floor(($high - $low) / $cm_step)) + 1)} {
        error "model: the static sweep of VDDDA$which has [llength $rows] points"
    }
    set voff [dict get $p voff$which]
    set linear [expr {$which == 1 ? "g1zz" : "g2xx"}]

    # points of the fit and what the tanh and pin law leave there, at each current
    set k 0
    foreach current $currents {
        set gm [expr {exp([law_value $p gm$which $current])}]
        set vl [law_value $p vl$which $current]
        set g [law_value $p $linear $current]
        set points($k) {}
        set values($k) {}
        set index 0
        foreach row $rows {
            set vd [expr {2.0 * [lindex $row 0]}]
            set cm [expr {$low + ($index / $count) * $cm_step - $x0}]
            incr index
            # OTA1's output is the input on dn, OTA2's the one on dp
            set output [expr {$which == 1 ? $cm - $vd / 2.0 : $cm + $vd / 2.0}]
            lappend points($k) [list $cm $vd]
            lappend values($k) [expr {[lindex $row [expr {$k + 1}]] + $gm * $vl * tanh(($vd - $voff) / $vl) - $g * $output}]
        }
        incr k
    }

    # the knee with the least residual over every current
    set best {}
    foreach knee $static_knees {
        set square 0.0
        set fits {}
        for {set k 0} {$k < [llength $currents]} {incr k} {
            set rows_k [lmap point $points($k) {static_terms {*}$point $knee}]
            set fit [least_squares $rows_k $values($k)]
            foreach row $rows_k value $values($k) {
                set square [expr {$square + ([tcl::mathop::+ {*}[lmap a $row b $fit {expr {$a * $b}}]] - $value) ** 2}]
            }
            lappend fits $fit
        }
        if {$best eq {} || $square < [lindex $best 1]} {
            set best [list $knee $square $fits]
        }
    }
    lassign $best knee - fits
    set laws {}
    foreach fit $fits {
        foreach name {cm cross swing even} value [lrange $fit 3 end] {
            dict lappend laws h${which}_$name $value
        }
    }
    return [list $knee $laws]
}

# The set point's frequencies in one range
proc model::agc_frequencies {rng} {
    variable agc_frequencies
    return [lmap frequency $agc_frequencies {expr {$frequency * [range_frequency $rng] / [range_frequency 0]}}]
}

# The amplitude where the error current of one agc run changes sign
proc model::set_point {text frequency} {
    variable amplitudes
    set errors [printed $text [lmap k [lsearch -all $amplitudes *] {string cat g_err $k}]]
    set previous {}
    set k 0
    foreach amplitude $amplitudes {
        set error [dict get $errors g_err$k]
        if {$previous ne {} && (([lindex $previous 1] < 0) != ($error < 0))} {
            lassign $previous a0 e0
            return [expr {$a0 - $e0 * ($amplitude - $a0) / ($error - $e0)}]
        }
        set previous [list $amplitude $error]
        incr k
    }
    error "model: at [expr {$frequency / 1e6}] MHz the amplitude loop's error keeps one sign from [lindex $amplitudes 0] to [lindex $amplitudes end] V"
}

proc model::apf_names {} {
    variable currents
    set names {}
    for {set k 0} {$k < [llength $currents]} {incr k} {
        foreach vector {a_zx a_xx a_apx a_zz a_xz a_apz} {
            lappend names $vector${k}_re $vector${k}_im
        }
    }
    return $names
}

proc model::integrator_names {} {
    variable currents
    set names {}
    for {set k 0} {$k < [llength $currents]} {incr k} {
        foreach input {x a z} {
            foreach output {x z o a} {
                lappend names b_$output$input${k}_re b_$output$input${k}_im
            }
        }
    }
    return $names
}

# The model card, one parameter a line
proc model::card {p name} {
    set text ".model $name siaquad (\n"
    foreach key [lsort [dict keys $p]] {
        append text [format "+ %s = %.8g\n" $key [dict get $p $key]]
    }
    append text "+ )\n"
    return $text
}

# oscillator runs

# The bench harness with the model in place of the transistors
proc model::harness {} {
    variable root
    set handle [open [file join $root benches harness.inc] r]
    set text [read $handle]
    close $handle
    set lines {}
    set found 0
    foreach line [split $text \n] {
        if {[regexp -nocase {^\s*\.include} $line]} {
            continue
        }
        if {[regexp -nocase {^xdut\s} $line]} {
            set line "n[string range [lreplace $line end end siaquad_card] 1 end]"
            set found 1
        }
        lappend lines $line
    }
    if {!$found} {
        error "model: the harness has no xdut line"
    }
    return [join $lines \n]
}

proc model::time_step {rng} {
    variable time_steps
    return [lindex $time_steps $rng]
}

proc model::model_run {folder card vdd code stop {tm 0} {step {}} {cb 1} {rng 0}} {
    variable osdi
    if {$step eq {}} {
        set step [time_step $rng]
    }
    if {![file exists $osdi]} {
        error "model: $osdi is not built (make model)"
    }
    set text "Siaquad model at code $code\n.param vdd=$vdd code=$code tm=$tm cb=$cb rng=$rng\n[harness]\n$card"
    append text ".tran $step $stop\n.control\npre_osdi $osdi\nset wr_singlescale\nset wr_vecnames\n"
    append text "save v(vo1) v(vo2)\nrun\nwrdata wave.txt v(vo1) v(vo2)\n.endc\n.end\n"
    write_run $folder $text
    return [start $folder $stop 0]
}

proc model::transistor_run {folder header netlist code stop {signals v(vo1)} {tm 0} {cb 1} {rng 0} {step {}}} {
    variable root
    if {$step eq {}} {
        set step [time_step $rng]
    }
    set text "Siaquad at code $code\n.include $header\n.include $netlist\n.param code=$code tm=$tm cb=$cb rng=$rng\n"
    append text ".include [file join $root benches harness.inc]\n.tran $step $stop\n"
    append text ".control\nset wr_singlescale\nset wr_vecnames\nsave $signals\nrun\nwrdata wave.txt $signals\n.endc\n.end\n"
    write_run $folder $text
    return [start $folder $stop]
}

proc model::window {rng} {
    variable windows
    return [lindex $windows $rng]
}

# The coarse rule: the bank setting whose geometric middle sqrt(f(0) f(63)) lies
# nearest the target, as a ratio. frequencies is a dict of setting to {f(0) f(63)}.
proc model::nearest_setting {frequencies target} {
    if {[dict size $frequencies] == 0} {
        error "model: no bank setting to choose from"
    }
    set best {}
    dict for {cb pair} $frequencies {
        if {[llength $pair] != 2 || ![string is double -strict [lindex $pair 0]]
                || ![string is double -strict [lindex $pair 1]] || min([lindex $pair 0], [lindex $pair 1]) <= 0} {
            error "model: setting $cb has no frequency pair ($pair)"
        }
        lassign $pair low high
        set distance [expr {abs(log(sqrt($low * $high) / $target))}]
        if {$best eq {} || $distance < $best_distance} {
            set best $cb
            set best_distance $distance
        }
    }
    return $best
}

# The coarse rule on the model in one range, as the tester applies it: codes 0 and
# 63 at every setting. Returns {setting frequencies}, frequencies a dict of setting
# to {f(0) f(63)}, and leaves each run's record under work.
proc model::coarse_setting {work card vdd rng} {
    # The outer settings run down to 0.87 MHz at slow, code 0, so these runs go on
    # for three windows to count at least two whole cycles.
    lassign [window $rng] start stop
    set stop [expr {$start + 3.0 * ($stop - $start)}]
    set channels {}
    foreach cb {0 1 2 3} {
        foreach code {0 63} {
            dict set channels $cb $code [model_run [file join $work cb${cb}_code$code] $card $vdd $code $stop 0 {} $cb $rng]
        }
    }
    set frequencies {}
    dict for {cb runs} $channels {
        set pair {}
        dict for {code channel} $runs {
            lappend pair [frequency [finish $channel wave.txt] $start]
        }
        dict set frequencies $cb $pair
    }
    return [list [nearest_setting $frequencies [range_frequency $rng]] $frequencies]
}

# Vo1's frequency over whole cycles from start (up to stop when given), crossing its own mean
proc model::frequency {data start {stop {}}} {
    set times [wave::column $data time]
    set vo1 [wave::column $data v(vo1)]
    if {$stop ne {}} {
        lassign [wave::window $times $vo1 $start $stop] times vo1
    }
    lassign [wave::window $times $vo1 $start [lindex $times end]] - window
    set level [expr {[tcl::mathop::+ {*}$window] / double([llength $window])}]
    return [lindex [wave::frequency $times $vo1 $level $start 2] 0]
}

# Vo1's amplitude (half the fundamental's peak-to-peak) over whole cycles from start
proc model::amplitude {data start} {
    set times [wave::column $data time]
    set vo1 [wave::column $data v(vo1)]
    set frequency [frequency $data $start]
    set cycles [expr {int(floor(([lindex $times end] - $start) * $frequency))}]
    return [wave::amplitude [wave::fourier $times $vo1 $frequency $start $cycles 1]]
}
