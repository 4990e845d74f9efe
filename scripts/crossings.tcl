# Block benches at the crossings, outside CI: tclsh scripts/crossings.tcl -jobs N
cd [file dirname [file dirname [file normalize [info script]]]]

set options [dict create -jobs 1 -crossings all -benches ends,osc,stability,dac,comparator,idd \
    -list scripts/crossings.txt -output build/crossings.rst]
dict for {key value} $argv {
    if {![dict exists $options $key]} {
        puts stderr "crossings: unknown option $key"
        exit 2
    }
    dict set options $key $value
}
set jobs [dict get $options -jobs]
if {![string is integer -strict $jobs] || $jobs < 1} {
    puts stderr "crossings: -jobs takes a count of cores, not '$jobs'"
    exit 2
}
set config build/crossings.toml
set folder build/crossings
set output [dict get $options -output]

# crossing list: name process vdd temp res cap
proc read_crossings {path} {
    set handle [open $path r]
    set lines [split [read $handle] \n]
    close $handle
    set crossings {}
    set header {}
    set number 0
    foreach line $lines {
        incr number
        set line [string trim $line]
        if {$line eq "" || [string index $line 0] eq "#"} {
            continue
        }
        if {$header eq {}} {
            set header $line
            if {[join $header] ne "name process vdd temp res cap"} {
                error "$path: the header must read 'name process vdd temp res cap'"
            }
            continue
        }
        if {[llength $line] != 6} {
            error "$path line $number: [llength $line] fields, expected 6"
        }
        lassign $line name process vdd temp res cap
        if {![regexp {^\w+$} $name] || [dict exists $crossings $name]} {
            error "$path line $number: '$name' is not a new name"
        }
        if {$process ni {tt ss ff sf fs} || $res ni {low high} || $cap ni {low high}
                || ![string is double -strict $vdd] || ![string is double -strict $temp]} {
            error "$path line $number: '$line' is not a corner"
        }
        dict set crossings $name [dict create process $process vdd $vdd temp $temp res $res cap $cap]
    }
    if {[dict size $crossings] == 0} {
        error "$path lists no crossing"
    }
    return $crossings
}

# figure of every [[spec]] row, to mark the figure of a missed row
proc row_figures {paths} {
    set figures {}
    foreach path $paths {
        set handle [open $path r]
        set name {}
        set inside 0
        foreach line [split [read $handle] \n] {
            if {[regexp {^\s*\[\[(\w+)\]\]} $line - table]} {
                set inside [expr {$table eq "spec"}]
                set name {}
            } elseif {$inside && [regexp {^\s*name\s*=\s*"([^"]+)"} $line - value]} {
                set name $value
            } elseif {$inside && $name ne {} && [regexp {^\s*figure\s*=\s*"([^"]+)"} $line - value]} {
                dict set figures $name $value
            }
        }
        close $handle
    }
    return $figures
}

# scratch configuration: the CI one and the crossings as extra corners
proc write_config {path crossings} {
    set handle [open $path w]
    puts $handle "# Written by scripts/crossings.tcl from its list. Not a CI configuration."
    puts $handle "include = \"signoff/siaquad.toml\""
    dict for {name corner} $crossings {
        puts $handle "\n\[\[corner\]\]\nname = \"$name\""
        dict with corner {
            puts $handle "process = \"$process\"\nvdd = $vdd\ntemp = $temp\nres = \"$res\"\ncap = \"$cap\""
        }
    }
    close $handle
}

# One signoff sim a crossing and bench, at most $jobs at a time. Each run has its own
# --out folder, because signoff empties the folder of a configuration and bench.
proc start_next {} {
    global queue active config folder
    while {[dict size $active] < $::jobs && [llength $queue] > 0} {
        set queue [lassign $queue crossing bench]
        set command [list signoff sim $config $bench --corner $crossing --samples 0 -j 1 \
            --out [file join $folder $crossing.$bench]]
        set channel [open |[concat $command {2>@1}] r]
        fconfigure $channel -blocking 0
        dict set active $channel [dict create crossing $crossing bench $bench text {}]
        fileevent $channel readable [list collect $channel]
    }
    if {[dict size $active] == 0} {
        set ::finished 1
    }
}

proc collect {channel} {
    global active
    dict set active $channel text "[dict get $active $channel text][read $channel]"
    if {![eof $channel]} {
        return
    }
    fconfigure $channel -blocking 1
    set status 0
    if {[catch {close $channel} message details]} {
        set code [dict get $details -errorcode]
        set status [expr {[lindex $code 0] eq "CHILDSTATUS" ? [lindex $code 2] : "($message)"}]
    }
    set job [dict get $active $channel]
    dict unset active $channel
    dict with job {
        set handle [open [file join $::folder $crossing.$bench.log] w]
        puts -nonewline $handle $text
        close $handle
        read_outcome $crossing $bench $text $status
        puts "crossings: $bench at $crossing done"
    }
    start_next
}

# What one signoff sim printed. A run that crashed, printed an unknown line or left a row
# unmeasured is a failure, and a missed row is only marked.
proc read_outcome {crossing bench text status} {
    global values misses failures row_figure
    set before [llength $failures]
    set summary 0
    set closing 0
    set missed 0
    foreach line [split [string trimright $text \n] \n] {
        if {[regexp "^$bench $crossing: (.*)\$" $line - words]} {
            set summary 1
            foreach word [split $words ,] {
                set word [string trim $word]
                if {![regexp {^(\w+)=(-?[0-9.e+-]+(\.\.-?[0-9.e+-]+)?)( and (\d+) more)?$} $word \
                        - name value - - more]} {
                    lappend failures "$bench at $crossing: $words"
                    break
                }
                dict set values $crossing $bench.$name $value
                # signoff's summary stops after 30 figures, while its rows still judge every one
                if {$more ne ""} {
                    lappend ::notes "$bench at $crossing: signoff printed [llength [split $words ,]]\
figures and left out $more"
                }
            }
        } elseif {[regexp {^row ([\w.+-]+), (met|missed|measured|not measured)( on the schematic)?: (.*)$} \
                $line - row verdict - detail]} {
            if {$verdict eq "not measured"} {
                lappend failures "$bench at $crossing: row $row not measured: $detail"
            } elseif {$verdict eq "missed"} {
                incr missed
                if {![dict exists $row_figure $row]} {
                    lappend failures "$bench at $crossing: missed row $row has no figure in the limits"
                } else {
                    dict set misses $crossing [dict get $row_figure $row] $row
                    lappend ::missed_rows "$crossing: $row, $detail"
                }
            }
        } elseif {[regexp {^Not a sign-off\. (.*); runs in } $line - netlists]} {
            set closing 1
            dict set ::netlists $netlists {}
        } else {
            lappend failures "$bench at $crossing: unread line '$line'"
        }
    }
    if {!$summary || !$closing} {
        lappend failures "$bench at $crossing: signoff sim printed no complete result (exit $status)"
    } elseif {$status != 0 && !$missed && [llength $failures] == $before} {
        lappend failures "$bench at $crossing: signoff sim exited $status with no missed row"
    }
    if {[llength $failures] > $before} {
        dict set ::failed $crossing $bench {}
    }
}

# an error inside a file event must not leave vwait waiting
proc bgerror {message} {
    puts stderr "crossings: $message"
    exit 1
}

proc rst_title {text mark} {
    return "$text\n[string repeat $mark [string length $text]]\n"
}

proc write_table {path command crossings benches} {
    global values misses failures
    set lines {}
    if {[catch {exec git rev-parse --short HEAD} revision]} {
        set revision "unknown (no git checkout)"
    } elseif {[exec git status --porcelain -- cells benches rtl signoff] ne ""} {
        append revision ", work tree modified"
    }
    lappend lines [rst_title "Crossings from ``$command``" =]
    lappend lines "Commit $revision. One run a bench and crossing with no mismatch\
(``--samples 0``), so the rows that take samples judge nothing here. A value marked (miss)\
fails a row's limit at that crossing, and a row limited to typical is judged here as well.\
Netlists as signoff reported them:\n"
    foreach netlist [dict keys $::netlists] {
        lappend lines "* $netlist"
    }
    lappend lines ""

    lappend lines [rst_title Crossings -]
    lappend lines ".. list-table::\n   :header-rows: 1\n"
    lappend lines "   * - Name\n     - Process\n     - VDD (V)\n     - Temperature (C)\n     - res\n     - cap"
    dict for {name corner} $crossings {
        dict with corner {
            lappend lines "   * - $name\n     - $process\n     - $vdd\n     - $temp\n     - $res\n     - $cap"
        }
    }
    lappend lines ""

    # figures in the order printed, and a row for a bench that printed none
    set figures {}
    foreach bench $benches {
        set found 0
        dict for {crossing printed} $values {
            foreach figure [dict keys $printed] {
                if {[string match $bench.* $figure] && $figure ni $figures} {
                    lappend figures $figure
                    set found 1
                }
            }
        }
        if {!$found} {
            lappend figures $bench
        }
    }
    lappend lines [rst_title Figures -]
    lappend lines ".. list-table::\n   :header-rows: 1\n   :stub-columns: 1\n"
    set header "   * - Figure"
    foreach crossing [dict keys $crossings] {
        append header "\n     - $crossing"
    }
    lappend lines $header
    foreach figure $figures {
        set row "   * - $figure"
        foreach crossing [dict keys $crossings] {
            if {[dict exists $values $crossing $figure]} {
                set cell [dict get $values $crossing $figure]
                if {[dict exists $misses $crossing $figure]} {
                    append cell " (miss)"
                }
            } elseif {[dict exists $::failed $crossing [lindex [split $figure .] 0]]} {
                set cell "failed"
            } else {
                set cell "none"
            }
            append row "\n     - $cell"
        }
        lappend lines $row
    }
    lappend lines ""

    lappend lines [rst_title "Missed rows" -]
    if {[llength $::missed_rows] == 0} {
        lappend lines "No row was missed.\n"
    } else {
        foreach line $::missed_rows {
            lappend lines "* $line"
        }
        lappend lines ""
    }
    if {[llength $::notes] > 0} {
        lappend lines [rst_title "Figures left out" -]
        foreach line $::notes {
            lappend lines "* $line"
        }
        lappend lines ""
    }
    lappend lines [rst_title "Failed runs" -]
    if {[llength $failures] == 0} {
        lappend lines "No run failed.\n"
    } else {
        foreach line $failures {
            lappend lines "* $line"
        }
        lappend lines ""
    }
    set handle [open $path w]
    puts -nonewline $handle [join $lines \n]
    close $handle
}

set values {}
set misses {}
set failures {}
set missed_rows {}
set netlists {}
set notes {}
set failed {}
set active {}

if {[catch {
    set crossings [read_crossings [dict get $options -list]]
    if {[dict get $options -crossings] ne "all"} {
        set chosen {}
        foreach name [split [dict get $options -crossings] ,] {
            if {![dict exists $crossings $name]} {
                error "no crossing '$name' in [dict get $options -list]"
            }
            dict set chosen $name [dict get $crossings $name]
        }
        set crossings $chosen
    }
    set benches [split [dict get $options -benches] ,]
    set row_figure [row_figures {signoff/siaquad.limits.toml signoff/siaquad.toml}]

    file mkdir $folder
    file delete $output
    write_config $config $crossings
    set queue {}
    foreach bench $benches {
        foreach crossing [dict keys $crossings] {
            file delete [file join $folder $crossing.$bench.log]
            lappend queue $crossing $bench
        }
    }
    if {[llength $queue] == 0} {
        error "no bench to run"
    }
    set finished 0
    start_next
    vwait finished

    set command [join [concat tclsh scripts/crossings.tcl $argv]]
    write_table $output $command $crossings $benches
} message]} {
    puts stderr "crossings: $message"
    exit 1
}

puts "crossings: [expr {[llength [dict keys $crossings]] * [llength $benches]}] runs,\
[llength $missed_rows] missed rows, [llength $failures] failed; table in $output"
if {[llength $failures] > 0} {
    foreach line $failures {
        puts stderr "crossings: $line"
    }
    exit 1
}
