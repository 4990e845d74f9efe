# DAC unit array in common centroid with a ring of dummies
# magic -dnull -noconsole -rcfile $PDK_ROOT/$PDK/libs.tech/magic/$PDK.magicrc layout/dac_array.tcl

set netlist cells/dac_array.spice
set output build/layout/dac_array.gds
set signals {BASE B0 B1 B2 B3 B4 B5 G}

# group sizes and unit size from the netlist
array set count {}
set unit_size {}
set handle [open $netlist]
foreach line [split [read $handle] \n] {
    if {[regexp -nocase {^x\S+\s+(\S+)\s+G\s+VSS\s+VSS\s+sky130_fd_pr__nfet_01v8\s+w=(\S+)\s+l=(\S+)} $line -> drain w l]} {
        incr count($drain)
        lappend unit_size [list $w $l]
    }
}
close $handle
foreach name [lrange $signals 0 end-1] {
    if {![info exists count($name)]} {error "$netlist has no unit on $name"}
}
if {[llength [lsort -unique $unit_size]] != 1} {error "$netlist has units of more than one size"}
lassign [lindex $unit_size 0] w l
for {set bit 0} {$bit < 6} {incr bit} {
    if {$count(B$bit) != (1 << $bit)} {error "B$bit has $count(B$bit) units in $netlist"}
}
set base $count(BASE)

# Unit geometry around the origin of the kit's generator, in um, as it draws an
# nf = 1 device with both gate contacts and no guard ring.
set half_diff [expr {$l / 2.0 + 0.29}]
set contact_inner [expr {$l / 2.0 + 0.03}]
set contact_outer [expr {$l / 2.0 + 0.26}]
set gate_strip_low [expr {$w / 2.0 + 0.16}]
set gate_strip_high [expr {$w / 2.0 + 0.39}]
set gate_strip_end [expr {$l / 2.0 - 0.02}]
set unit_top [expr {$w / 2.0 + 0.46}]
set tap_gap 0.4
set tap_width 0.41
set pitch_x [expr {ceil((2 * ($half_diff + $tap_gap) + $tap_width) * 20) / 20.0}]
set pitch_y [expr {$w + 1.2}]
set line_pitch 1.0

# metal2 track offsets across the gate, drain buses first
set track_pitch 0.8
set index 0
foreach name $signals {
    set track($name) [expr {-$l / 2.0 + 1.0 + $index * $track_pitch}]
    incr index
}
if {$track(G) > -0.5} {error "l = $l leaves no room for eight tracks over the gate"}

# inner grid
# Both sides are odd, so the centre cell takes B0 and every other group is placed in
# point-symmetric pairs. An odd base puts its last unit opposite a dummy.
set needed [expr {$base + 63 + ($base % 2)}]
set best {}
for {set columns 1} {$columns <= 15} {incr columns 2} {
    set rows [expr {int(ceil(double($needed) / $columns))}]
    if {$rows % 2 == 0} {incr rows}
    set width [expr {($columns + 2) * $pitch_x}]
    set height [expr {($rows + 2) * $pitch_y + ([llength $signals] + 2) * $line_pitch}]
    set aspect [expr {max($width, $height) / min($width, $height)}]
    if {$aspect > 2.0} continue
    set area [expr {$width * $height}]
    if {$best eq {} || $area < [lindex $best 2]} {set best [list $columns $rows $area]}
}
if {$best eq {}} {error "no grid for $needed units"}
lassign $best columns rows
set cells [expr {$columns * $rows}]
set centre [expr {($cells - 1) / 2}]

# pair groups
set pairs {}
set half_columns [expr {($columns - 1) / 2.0}]
set half_rows [expr {($rows - 1) / 2.0}]
for {set k 0} {$k < $centre} {incr k} {
    set dx [expr {($k % $columns - $half_columns) * $pitch_x}]
    set dy [expr {($k / $columns - $half_rows) * $pitch_y}]
    lappend pairs [list $k [expr {hypot($dx, $dy)}]]
}
set pairs [lsort -real -index 1 $pairs]

set group_pairs [dict create BASE [expr {$base / 2}]]
for {set bit 1} {$bit < 6} {incr bit} {dict set group_pairs B$bit [expr {1 << ($bit - 1)}]}
set active_pairs 0
dict for {name n} $group_pairs {incr active_pairs $n}

# Walk the pairs outwards and give each slot to the group furthest behind its
# share, so every group is spread from the centre to the edge.
set placed [dict map {name n} $group_pairs {set n 0}]
set slot 0
set role($centre) B0
foreach pair $pairs {
    lassign $pair k
    set mirror [expr {$cells - 1 - $k}]
    if {$slot == 0 && $base % 2} {
        set role($k) BASE
        set role($mirror) dummy
    } elseif {$slot - ($base % 2) < $active_pairs} {
        set position [expr {$slot - ($base % 2) + 1}]
        set pick {}
        set most -1e9
        dict for {name n} $group_pairs {
            set behind [expr {double($position) * $n / $active_pairs - [dict get $placed $name]}]
            if {[dict get $placed $name] < $n && $behind > $most} {
                set most $behind
                set pick $name
            }
        }
        dict incr placed $pick
        set role($k) $pick
        set role($mirror) $pick
    } else {
        set role($k) dummy
        set role($mirror) dummy
    }
    incr slot
}

# drawing helpers
proc grid {value} {format %.3f [expr {round($value * 200.0) / 200.0}]}

proc rect {layer x1 y1 x2 y2} {
    box [grid $x1]um [grid $y1]um [grid $x2]um [grid $y2]um
    paint $layer
}

proc via1 {x y} {
    rect m1 [expr {$x - 0.2}] [expr {$y - 0.16}] [expr {$x + 0.2}] [expr {$y + 0.16}]
    rect via1 [expr {$x - 0.13}] [expr {$y - 0.13}] [expr {$x + 0.13}] [expr {$y + 0.13}]
}

proc via2 {x y} {
    rect via2 [expr {$x - 0.15}] [expr {$y - 0.15}] [expr {$x + 0.15}] [expr {$y + 0.15}]
}

# unit cell from the kit's generator
set unit [magic::gencell_makecell sky130::sky130_fd_pr__nfet_01v8 \
    w $w l $l nf 1 m 1 guard 0 topc 1 botc 1 full_metal 1]
cellname create dac_array
load dac_array

# Grid positions include the dummy ring, so inner cell (c, r) sits at column c + 1, row r + 1.
set last_column [expr {$columns + 1}]
set last_row [expr {$rows + 1}]
proc centre_x {column} {expr {$column * $::pitch_x}}
proc centre_y {row} {expr {$row * $::pitch_y}}
proc tap_left {column} {expr {[centre_x $column] + $::half_diff + $::tap_gap}}

# units
for {set row 0} {$row <= $last_row} {incr row} {
    for {set column 0} {$column <= $last_column} {incr column} {
        set x [centre_x $column]
        set y [centre_y $row]
        box values 0 0 0 0
        getcell $unit child 0 0 parent [grid $x]um [grid $y]um
        identify unit_${column}_$row
        set inner [expr {$column >= 1 && $column <= $columns && $row >= 1 && $row <= $rows}]
        set name dummy
        if {$inner} {set name $role([expr {($row - 1) * $columns + $column - 1}])}
        set kind($column,$row) $name

        # source to the tap on the right
        rect m1 [expr {$x + $contact_inner}] [expr {$y - 0.16}] [expr {[tap_left $column] + 0.2}] [expr {$y + 0.16}]

        if {$name eq "dummy"} {
            # drain to the tap on the left, gate to drain
            rect m1 [expr {[tap_left [expr {$column - 1}]] + 0.2}] [expr {$y - 0.16}] [expr {$x - $contact_inner}] [expr {$y + 0.16}]
            rect m1 [expr {$x - $contact_outer}] [expr {$y - 0.16}] [expr {$x - $gate_strip_end + 0.3}] [expr {$y + $gate_strip_high}]
        } else {
            set tx [expr {$x + $track($name)}]
            rect m1 [expr {$x - $contact_outer}] [expr {$y - 0.16}] [expr {$tx + 0.2}] [expr {$y + 0.16}]
            via1 $tx $y
            set gx [expr {$x + $track(G)}]
            rect m1 [expr {$gx - 0.2}] [expr {$y + $gate_strip_low - 0.06}] [expr {$gx + 0.2}] [expr {$y + $gate_strip_high + 0.06}]
            rect via1 [expr {$gx - 0.13}] [expr {$y + ($gate_strip_low + $gate_strip_high) / 2 - 0.13}] \
                [expr {$gx + 0.13}] [expr {$y + ($gate_strip_low + $gate_strip_high) / 2 + 0.13}]
        }
    }
}

# substrate taps: a strip between columns and a ring round the array
set ring_bottom [expr {-$unit_top - $tap_gap - $tap_width}]
set ring_top [expr {[centre_y $last_row] + $unit_top + $tap_gap}]
set ring_left [tap_left -1]
set ring_right [expr {[tap_left $last_column] + $tap_width}]
foreach y0 [list $ring_bottom $ring_top] {
    set y1 [expr {$y0 + $tap_width}]
    foreach layer {psd li m1} {rect $layer $ring_left $y0 $ring_right $y1}
    for {set column -1} {$column < $last_column} {incr column} {
        set x0 [expr {[tap_left $column] + $tap_width + 0.3}]
        set x1 [expr {[tap_left [expr {$column + 1}]] - 0.3}]
        rect psc $x0 [expr {$y0 + 0.12}] $x1 [expr {$y1 - 0.12}]
        rect mcon $x0 [expr {$y0 + 0.12}] $x1 [expr {$y1 - 0.12}]
    }
}
for {set column -1} {$column <= $last_column} {incr column} {
    set x0 [tap_left $column]
    set x1 [expr {$x0 + $tap_width}]
    foreach layer {psd li m1} {rect $layer $x0 $ring_bottom $x1 [expr {$ring_top + $tap_width}]}
    rect psc [expr {$x0 + 0.12}] [expr {$ring_bottom + 0.12}] [expr {$x1 - 0.12}] [expr {$ring_top + $tap_width - 0.12}]
    rect mcon [expr {$x0 + 0.12}] [expr {$ring_bottom + 0.12}] [expr {$x1 - 0.12}] [expr {$ring_top + $tap_width - 0.12}]
}

# buses: metal2 tracks up each column, metal3 lines across the top
set index 0
foreach name $signals {
    set line_y($name) [expr {$ring_top + $tap_width + 0.8 + $index * $line_pitch}]
    incr index
}
set bus_left [expr {[centre_x 1] + $track(BASE) - 0.6}]
set bus_right [expr {[centre_x $columns] + $track(G) + 0.3}]
foreach name $signals {
    set y $line_y($name)
    rect m3 $bus_left [expr {$y - 0.25}] $bus_right [expr {$y + 0.25}]
    for {set column 1} {$column <= $columns} {incr column} {
        set lowest {}
        for {set row $rows} {$row >= 1} {incr row -1} {
            set here $kind($column,$row)
            if {$here eq $name || ($name eq "G" && $here ne "dummy")} {set lowest $row}
        }
        if {$lowest eq {}} continue
        set tx [expr {[centre_x $column] + $track($name)}]
        rect m2 [expr {$tx - 0.15}] [expr {[centre_y $lowest] - 0.2}] [expr {$tx + 0.15}] [expr {$y + 0.2}]
        via2 $tx $y
    }
}

# ports
foreach name $signals {
    set y $line_y($name)
    box [grid $bus_left]um [grid [expr {$y - 0.25}]]um [grid [expr {$bus_left + 0.5}]]um [grid [expr {$y + 0.25}]]um
    label $name w m3
    port make
}
box [grid $ring_left]um [grid $ring_bottom]um [grid [expr {$ring_left + $tap_width}]]um [grid [expr {$ring_bottom + $tap_width}]]um
label VSS w m1
port make

# placement map for the build log, top row first
puts "dac_array: $base base units, inner grid $columns x $rows, ring of dummies"
for {set row $last_row} {$row >= 0} {incr row -1} {
    set text {}
    for {set column 0} {$column <= $last_column} {incr column} {
        append text [format %-6s [string map {dummy .} $kind($column,$row)]]
    }
    puts $text
}

file mkdir [file dirname $output]
select top cell
gds write $output
quit -noprompt
