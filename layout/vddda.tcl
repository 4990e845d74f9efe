# VDDDA: OTA pair in common centroid, DDA pairs interdigitated, mirrors as unit groups
# magic -dnull -noconsole -rcfile $PDK_ROOT/$PDK/libs.tech/magic/$PDK.magicrc layout/vddda.tcl

set output build/layout/vddda.gds

# drawing helpers, in um
proc grid {value} {format %.3f [expr {round($value * 200.0) / 200.0}]}

proc rect {layer x1 y1 x2 y2} {
    box [grid [expr {min($x1, $x2)}]]um [grid [expr {min($y1, $y2)}]]um \
        [grid [expr {max($x1, $x2)}]]um [grid [expr {max($y1, $y2)}]]um
    paint $layer
}

proc square {layer x y half} {
    rect $layer [expr {$x - $half}] [expr {$y - $half}] [expr {$x + $half}] [expr {$y + $half}]
}

# via1 on a source or drain strip, via1 on a gate pad, via2 under a strap
proc via1 {x y} {
    rect m1 [expr {$x - 0.13}] [expr {$y - 0.215}] [expr {$x + 0.13}] [expr {$y + 0.215}]
    square via1 $x $y 0.13
}
proc via1_pad {x y} {
    rect m1 [expr {$x - 0.215}] [expr {$y - 0.13}] [expr {$x + 0.215}] [expr {$y + 0.13}]
    square via1 $x $y 0.13
}
proc via2 {x y} {square via2 $x $y 0.15}
# metal1 patch on a gate pad that carries no via, for the minimum area
proc pad_patch {x y} {rect m1 [expr {$x - 0.215}] [expr {$y - 0.13}] [expr {$x + 0.215}] [expr {$y + 0.13}]}

# metal2 line along x, metal3 strap along y, with their vias
proc hline {y x1 x2 {vias {}} {pads {}} {end 0.2}} {
    lassign [lsort -real [list $x1 $x2]] x1 x2
    rect m2 [expr {$x1 - $end}] [expr {$y - 0.16}] [expr {$x2 + $end}] [expr {$y + 0.16}]
    foreach x $vias {via1 $x $y}
    foreach x $pads {via1_pad $x $y}
}
proc vline {x y1 y2} {
    lassign [lsort -real [list $y1 $y2]] y1 y2
    rect m2 [expr {$x - 0.16}] [expr {$y1 - 0.2}] [expr {$x + 0.16}] [expr {$y2 + 0.2}]
}
proc vstrap {x y1 y2 {vias {}}} {
    lassign [lsort -real [list $y1 $y2]] y1 y2
    rect m3 [expr {$x - 0.2}] [expr {$y1 - 0.2}] [expr {$x + 0.2}] [expr {$y2 + 0.2}]
    foreach y $vias {via2 $x $y}
}

# one finger from the kit's generator, centred on (x, y), gate contacts at both ends
array set generated {}
array set device {}
proc place {name type w l x y} {
    global generated device
    set key $type/$w/$l
    if {![info exists generated($key)]} {
        set generated($key) [magic::gencell_makecell sky130::sky130_fd_pr__$type \
            w $w l $l nf 1 m 1 guard 0 topc 1 botc 1 full_metal 1]
    }
    box values 0 0 0 0
    getcell $generated($key) child 0 0 parent [grid $x]um [grid $y]um
    set device($name) [list $type $w $l $x $y]
}

# finger geometry: source and drain strips (side -1 or 1), gate pads, diffusion ends
proc at {name field} {lindex $::device($name) [lsearch {type w l x y} $field]}
proc strip {name side} {expr {[at $name x] + $side * ([at $name l] / 2.0 + 0.145)}}
proc pad {name side} {
    set gap [expr {[string match p* [at $name type]] ? 0.32 : 0.275}]
    expr {[at $name y] + $side * ([at $name w] / 2.0 + $gap)}
}
proc top {name} {expr {[at $name y] + [at $name w] / 2.0}}
proc bottom {name} {expr {[at $name y] - [at $name w] / 2.0}}
proc pitch {l} {expr {$l + 0.29}}

# separate fingers, tops aligned; fingers that share their diffusion contacts
proc unit_row {type l x ytop step units} {
    foreach {name w} $units {
        place $name $type $w $l $x [expr {$ytop - $w / 2.0}]
        set x [expr {$x + $step}]
    }
}
proc shared_row {type w l x y names} {
    foreach name $names {
        place $name $type $w $l $x $y
        set x [expr {$x + [pitch $l]}]
    }
}

# metal1 bar over the gate pads of fingers with one gate net
proc gate_bar {side names} {
    set y [pad [lindex $names 0] $side]
    set xs {}
    foreach name $names {lappend xs [at $name x]}
    rect m1 [expr {[tcl::mathfunc::min {*}$xs] - 0.15}] [expr {$y - 0.115}] \
        [expr {[tcl::mathfunc::max {*}$xs] + 0.15}] [expr {$y + 0.115}]
}

# metal1 from a strip to the finger's own gate pad: a diode, or a dummy whose
# terminals then all sit on the neighbouring drain, so it carries no current
proc pad_tie {name side {end 1}} {
    set x [strip $name $side]
    set y [pad $name $end]
    set edge [expr {$end > 0 ? [top $name] - 0.3 : [bottom $name] + 0.3}]
    rect m1 [expr {$x + $side * 0.115}] $edge [expr {$x - $side * 0.25}] [expr {$y + $end * 0.115}]
}

# tap ring on its outer box, 0.41 wide, with li and metal1
proc tap_ring {kind x1 y1 x2 y2} {
    set tap [expr {$kind eq "n" ? "nsd" : "psd"}]
    set contact [expr {$kind eq "n" ? "nsc" : "psc"}]
    set t 0.41
    foreach layer [list $tap li m1] {
        rect $layer $x1 $y1 $x2 [expr {$y1 + $t}]
        rect $layer $x1 [expr {$y2 - $t}] $x2 $y2
        rect $layer $x1 $y1 [expr {$x1 + $t}] $y2
        rect $layer [expr {$x2 - $t}] $y1 $x2 $y2
    }
    foreach layer [list $contact mcon] {
        rect $layer [expr {$x1 + $t + 0.3}] [expr {$y1 + 0.12}] [expr {$x2 - $t - 0.3}] [expr {$y1 + $t - 0.12}]
        rect $layer [expr {$x1 + $t + 0.3}] [expr {$y2 - $t + 0.12}] [expr {$x2 - $t - 0.3}] [expr {$y2 - 0.12}]
        rect $layer [expr {$x1 + 0.12}] [expr {$y1 + 0.12}] [expr {$x1 + $t - 0.12}] [expr {$y2 - 0.12}]
        rect $layer [expr {$x2 - $t + 0.12}] [expr {$y1 + 0.12}] [expr {$x2 - 0.12}] [expr {$y2 - 0.12}]
    }
}

# via1 onto a strip, then along metal2 to a via2 for a strap
proc riser {x y xs} {
    via1 $x $y
    set side [expr {$xs > $x ? 1 : -1}]
    rect m2 [expr {$x - $side * 0.13}] [expr {$y - 0.16}] [expr {$xs + $side * 0.2}] [expr {$y + 0.16}]
    via2 $xs $y
}

# via1 onto a strip and via2 straight above it
proc vriser {x y} {
    via1 $x $y
    rect m2 [expr {$x - 0.16}] [expr {$y - 0.13}] [expr {$x + 0.16}] [expr {$y + 0.8}]
    via2 $x [expr {$y + 0.6}]
}

# metal2 from a device's strip up to the same strip of the device above it
proc link {lower upper side} {
    set x [strip $lower $side]
    vline $x [expr {[top $lower] - 1}] [expr {[bottom $upper] + 1}]
    via1 $x [expr {[top $lower] - 1}]
    via1 $x [expr {[bottom $upper] + 1}]
}

# via stack from a ring edge up to a rail
proc to_rail {x y} {riser $x $y [expr {$x + 0.5}]}

cellname create vddda
load vddda

# Heights, from the VSS rail at the bottom to the VDD rail at the top. Rows 3 and 4
# and the bottom switches are nfets in one ring; the pairs sit in wells of their own
# between it and the VDD well.
set rail 1.2
set switch_low 2.6
set row4 11.0
set row3 25.0
set pair_ota 39.8
set top1 83.7
set switch_high 86.1
set pair_dda 38.0
set height 88.4

# OTA column, centred on x = 9.5
set ota 9.5

# OTA bias group: tails, diodes and the cascode reference, all gates on IOTA
set step 2.18
unit_row pfet_01v8_lvt 1 [expr {$ota - 3 * $step}] $top1 $step {
    XOBT1 32 XOBD1 32 XOBT2 32 XOBC 8 XOBT3 32 XOBD2 32 XOBT4 32}
set bias_ota {XOBT1 XOBD1 XOBT2 XOBC XOBT3 XOBD2 XOBT4}
gate_bar 1 $bias_ota
proc gap {name} {expr {[at $name x] + $::step / 2.0}}

# OTA pair ABBA with a dummy at each end, well on ota_tail
shared_row pfet_01v8_lvt 16 2 [expr {$ota - 2.5 * [pitch 2]}] $pair_ota {
    dummy_op1 XOP1 XON1 XON2 XOP2 dummy_op2}
proc region {first k} {expr {[strip $first -1] + $k * [pitch [at $first l]]}}

# OTA mirror and its cascodes, sources shared under the mirror
shared_row nfet_01v8_lvt 12 4 [expr {$ota - [pitch 4] / 2.0}] $row4 {XNPD XNPO}
place XNPDC nfet_01v8_lvt 8 1 [expr {[strip XNPD -1] + 0.645}] $row3
place XNPC nfet_01v8_lvt 8 1 [expr {[strip XNPO 1] - 0.645}] $row3
gate_bar 1 {XNPD XNPO}
gate_bar 1 {XNPDC XNPC}

# bottom switches and the cascode diode
place XENN nfet_01v8 0.5 0.15 2.8 $switch_low
place XOFFNP nfet_01v8 1 0.15 5.0 $switch_low
place XOBN nfet_01v8 1 4 8.0 $switch_low
place XOFFNC nfet_01v8 1 0.15 11.2 $switch_low
place XOFFZ nfet_01v8 1 0.5 13.0 $switch_low

# top switches
place XENP pfet_01v8 1 0.15 3.5 $switch_high
place XOFFI pfet_01v8 1 0.15 5.5 $switch_high

# OTA column: rings and wells
set ring_pair [list 1.675 30.58 17.325 48.91]
set well_pair [list 1.495 30.4 17.505 49.09]
set ring_bias [list 1.36 50.58 17.64 84.91]
tap_ring p 0.95 0.3 18.05 30.21
tap_ring p 0.95 29.8 18.05 49.71
tap_ring n {*}$ring_pair
rect nwell {*}$well_pair
tap_ring n {*}$ring_bias
tap_ring n 1.36 84.5 17.64 87.81

# OTA bias group buses: IOTA, cascode_n, ota_tail, VDD
set xs_source {}
foreach name $bias_ota {lappend xs_source [strip $name -1]}
lassign [list 82.8 82.0 81.2 80.4] bias_iota bias_cascode bias_tail bias_vdd
hline $bias_iota 0.2 [strip XOBT4 1] [list [strip XOBD1 1] [strip XOBD2 1]]
hline $bias_cascode [gap XOBC] [strip XOBC 1] [list [strip XOBC 1]]
hline $bias_tail [strip XOBT1 1] [strip XOBT4 1] [list [strip XOBT1 1] [strip XOBT2 1] [strip XOBT3 1] [strip XOBT4 1]]
hline $bias_vdd [strip XOBT1 -1] [strip XOBT4 -1] $xs_source
# gate bar down to the IOTA line
via1_pad [gap XOBD1] [pad XOBD1 1]
vline [gap XOBD1] $bias_iota [pad XOBD1 1]

# OTA bias group straps: VDD up, ota_tail and cascode_n down
foreach x [list [gap XOBT1] [gap XOBD2]] {vstrap $x $bias_vdd 88.0 [list $bias_vdd]}
set strap_tail [gap XOBT2]
set strap_cascode [gap XOBC]
set strap_drain 7.0
set strap_z 12.0
set strap_en 0.25
set strap_enb 1.0

# OTA pair buses and gates
set pair_drain 45.5
set pair_tail 39.8
set pair_z 34.0
hline $pair_drain [region dummy_op1 0] [region dummy_op1 6] \
    [list [region dummy_op1 0] [region dummy_op1 1] [region dummy_op1 5] [region dummy_op1 6]]
hline $pair_tail 1.88 17.12 [list 1.88 [region dummy_op1 2] [region dummy_op1 4] 17.12]
hline $pair_z 0.2 $strap_z [list [region dummy_op1 3]]
hline [pad XOP1 1] 0.2 [at XOP2 x] {} [list [at XOP1 x] [at XOP2 x]]
hline [pad XON1 -1] 0.2 [at XON2 x] {} [list [at XON1 x] [at XON2 x]]
pad_tie dummy_op1 -1
pad_tie dummy_op2 1
vstrap $strap_tail $pair_tail $bias_tail [list $pair_tail $bias_tail]

# mirror, cascodes and their nets
link XNPD XNPDC -1
link XNPO XNPC 1
riser [strip XNPDC 1] [expr {$row3 - 2}] $strap_drain
riser [strip XNPC -1] [expr {$row3 - 2}] $strap_z
via1_pad [at XNPD x] [pad XNPD 1]
hline [pad XNPD 1] $strap_drain [at XNPD x]
via2 $strap_drain [pad XNPD 1]
via1_pad [expr {$strap_cascode - 0.6}] [pad XNPDC 1]
hline [pad XNPDC 1] [expr {$strap_cascode - 0.6}] $strap_cascode
via2 $strap_cascode [pad XNPDC 1]
riser [strip XNPD 1] [expr {$row4 - 3}] [expr {[strip XNPD 1] - 0.6}]
vstrap [expr {[strip XNPD 1] - 0.6}] 0.2 [expr {$row4 - 3}]

# bottom switches: VSS, enb and the drains
set low_source [expr {$switch_low - 0.25}]
set low_drain [expr {$switch_low + 0.25}]
hline $low_source [strip XENN 1] [strip XOFFZ -1] \
    [list [strip XOFFNP -1] [strip XOBN -1] [strip XOFFNC -1] [strip XOFFZ -1]] {} 0.13
via1 [strip XENN 1] $switch_low
rect m2 [expr {[strip XENN 1] - 0.13}] $low_source [expr {[strip XENN 1] + 0.13}] [expr {$switch_low + 0.16}]
via2 4.0 $low_source
vstrap 4.0 0.2 $low_source
hline [pad XOFFNP -1] $strap_enb [at XOFFZ x] {} [list [at XOFFNP x] [at XOFFNC x] [at XOFFZ x]]
via2 $strap_enb [pad XOFFNP -1]
riser [strip XENN -1] $switch_low $strap_enb
riser [strip XOFFNP 1] $low_drain $strap_drain
hline $low_drain [strip XOBN 1] [strip XOFFNC 1] [list [strip XOBN 1] [strip XOFFNC 1]]
via2 $strap_cascode $low_drain
via1_pad [expr {$strap_cascode - 0.9}] [pad XOBN 1]
hline [pad XOBN 1] [expr {$strap_cascode - 0.9}] $strap_cascode
via2 $strap_cascode [pad XOBN 1]
riser [strip XOFFZ 1] $low_drain $strap_z
via1_pad [at XENN x] [pad XENN 1]
hline [pad XENN 1] $strap_en [at XENN x]
via2 $strap_en [pad XENN 1]

# top switches: EN, enb, VDD and IOTA
set high_enable [pad XENP -1]
set high_drain [expr {$switch_high - 0.25}]
set high_source [expr {$switch_high + 0.25}]
hline $high_enable 0.2 [at XOFFI x] {} [list [at XENP x] [at XOFFI x]]
via2 $strap_en $high_enable
riser [strip XENP 1] $high_drain $strap_enb
riser [strip XOFFI 1] $high_drain [gap XOBD1]
vstrap [gap XOBD1] $bias_iota $high_drain [list $bias_iota]
hline $high_source [strip XENP -1] [gap XOBD2] [list [strip XENP -1] [strip XOFFI -1]]
via2 [gap XOBT1] $high_source
via2 [gap XOBD2] $high_source

# long straps of the OTA column
vstrap $strap_drain $low_drain $pair_drain [list $low_drain [expr {$row3 - 2}] $pair_drain]
vstrap $strap_z $low_drain $pair_z [list [expr {$row3 - 2}] $pair_z]
vstrap $strap_cascode $low_drain $bias_cascode [list $bias_cascode]
vstrap $strap_en [pad XENN 1] $high_enable
vstrap $strap_enb [pad XOFFNP -1] $high_drain

foreach name {XOFFNP XOFFNC XOFFZ XENP XOFFI} side {1 1 1 1 1} {pad_patch [at $name x] [pad $name $side]}
pad_patch [at XENN x] [pad XENN -1]

# rings to the rails
foreach x {3.0 15.0} {
    to_rail $x 0.505
    to_rail $x 87.605
}

# DDA column, centred between the pairs
set dda 35.55
set step_dda 2.18
proc gap_dda {name} {expr {[at $name x] + $::step_dda / 2.0}}

# DDA bias group: pair tails A and B around the diode, cascode and sink references at the ends
unit_row pfet_01v8_lvt 1 [expr {$dda - 5 * $step_dda}] $top1 $step_dda {
    XDBC 5 XDTA1 20 XDTB1 20 XDTA2 20 XDTB2 20 XDBD 20 XDTB3 20 XDTA3 20 XDTB4 20 XDTA4 20 XDBR 10}
set bias_dda {XDBC XDTA1 XDTB1 XDTA2 XDTB2 XDBD XDTB3 XDTA3 XDTB4 XDTA4 XDBR}
gate_bar 1 $bias_dda

# DDA pairs, ABBAABBAABBA with a dummy at each end, each in a well on its tail
set order {A B B A A B B A A B B A}
foreach pair {a b} first {XDAZ XDBP} second {XDAN XDBF} x0 [list [expr {$dda - 15.135}] [expr {$dda + 2.265}]] {
    set names [list dummy_${pair}1]
    array set count {A 0 B 0}
    foreach finger $order {
        set name [expr {$finger eq "A" ? $first : $second}]
        lappend names $name[incr count($finger)]
    }
    lappend names dummy_${pair}2
    shared_row pfet_01v8_lvt 10 0.7 $x0 $pair_dda $names
}

# fold sinks with their reference, and the fold cascodes
shared_row nfet_01v8 12 3 [expr {$dda - [pitch 3] / 2.0}] $row4 {XDSA XDSB}
place XDNR nfet_01v8 1.2 3 [expr {[strip XDSA -1] - 0.145 - 0.6 - 1.79}] [expr {[bottom XDSA] + 0.6}]
place XDNC nfet_01v8 0.5 3 [expr {[at XDNR x] - 4.2}] [expr {[top XDSA] - 0.25}]
place XDCA nfet_01v8_lvt 8 0.5 [expr {[strip XDSA -1] + 0.395}] $row3
place XDCB nfet_01v8_lvt 8 0.5 [expr {[strip XDSB 1] - 0.395}] $row3
gate_bar -1 {XDNR XDSA XDSB}
gate_bar 1 {XDCA XDCB}

# pfet mirror and its cascodes, each cascode in a well on its source
shared_row pfet_01v8_lvt 16 0.35 [expr {$dda + 20.66}] [expr {$top1 - 8}] {XDMA XDMB}
place XDMAC pfet_01v8_lvt 16 0.35 [expr {$dda + 18.89}] 55.6
place XDMBC pfet_01v8_lvt 16 0.35 [expr {$dda + 23.07}] 55.6

# bottom switches and the cascode diode
place XOFFDC nfet_01v8 1 0.15 [expr {$dda - 13.48}] $switch_low
place XOFFND nfet_01v8 1 0.15 [expr {$dda - 4.68}] $switch_low
place XOFFW nfet_01v8 1 0.5 [expr {$dda + 2.52}] $switch_low

# top switches
place XOFFD pfet_01v8 1 0.15 [expr {$dda + 13.52}] $switch_high
place XOFFDM pfet_01v8 1 0.15 [expr {$dda + 18.52}] $switch_high
place XOFFDMC pfet_01v8 1 0.15 [expr {$dda + 23.52}] $switch_high

# DDA column: rings and wells
set right [expr {$dda + 25.52}]
tap_ring p 17.64 0.3 [expr {$dda + 17.305}] 31.47
tap_ring p 17.64 31.06 [expr {$dda + 0.205}] 44.94
tap_ring p [expr {$dda - 0.205}] 31.06 [expr {$dda + 17.305}] 44.94
set ring_a [list [expr {$dda - 16.585}] 31.78 [expr {$dda - 0.815}] 44.22]
set ring_b [list [expr {$dda + 0.815}] 31.78 [expr {$dda + 16.585}] 44.22]
tap_ring n {*}$ring_a
tap_ring n {*}$ring_b
rect nwell [expr {$dda - 16.765}] 31.6 [expr {$dda - 0.635}] 44.4
rect nwell [expr {$dda + 0.635}] 31.6 [expr {$dda + 16.765}] 44.4
set ring_bias_dda [list [expr {[at XDBC x] - 1.6}] 62.48 [expr {[at XDBR x] + 1.6}] 84.91]
tap_ring n {*}$ring_bias_dda
set ring_mirror [list [expr {[strip XDMA -1] - 0.955}] 66.48 [expr {[strip XDMB 1] + 0.955}] 84.91]
tap_ring n {*}$ring_mirror
set ring_mac [list [expr {[at XDMAC x] - 1.275}] 46.38 [expr {[at XDMAC x] + 1.275}] 64.82]
set ring_mbc [list [expr {[at XDMBC x] - 1.275}] 46.38 [expr {[at XDMBC x] + 1.275}] 64.82]
tap_ring n {*}$ring_mac
tap_ring n {*}$ring_mbc
foreach ring [list $ring_mac $ring_mbc] {
    lassign $ring x1 y1 x2 y2
    rect nwell [expr {$x1 - 0.18}] [expr {$y1 - 0.18}] [expr {$x2 + 0.18}] [expr {$y2 + 0.18}]
}
set middle [expr {([lindex $ring_mac 2] + [lindex $ring_mbc 0]) / 2.0}]
tap_ring p [expr {$dda + 16.895}] 45.66 [expr {$dda + 25.065}] 65.54
tap_ring p [expr {$middle - 0.205}] 45.66 [expr {$middle + 0.205}] 65.54

# VDD well: OTA bias, DDA bias, mirror and the top switches
tap_ring n 1.36 84.5 [expr {$dda + 24.82}] 87.81
rect nwell 1.18 50.4 17.82 87.99
foreach ring [list $ring_bias_dda $ring_mirror] {
    lassign $ring x1 y1 x2 y2
    rect nwell [expr {$x1 - 0.18}] [expr {$y1 - 0.18}] [expr {$x2 + 0.18}] 87.99
}
rect nwell 1.18 84.32 [expr {$dda + 25.0}] 87.99

# tap beside the fold sinks, down to the ring, for latch-up distance
set tap_x [expr {[strip XDSB 1] + 0.745}]
foreach layer {psd li m1} {rect $layer $tap_x 0.3 [expr {$tap_x + 0.41}] [top XDSB]}
foreach layer {psc mcon} {rect $layer [expr {$tap_x + 0.12}] 1.01 [expr {$tap_x + 0.29}] [expr {[top XDSB] - 0.12}]}

# DDA bias group buses: IDDA, dda_cascode, VDD, sink_ref, tail_a, tail_b
set xs_source {}
foreach name $bias_dda {lappend xs_source [strip $name -1]}
set xs_tail_a {}
set xs_tail_b {}
foreach i {1 2 3 4} {
    lappend xs_tail_a [strip XDTA$i 1]
    lappend xs_tail_b [strip XDTB$i 1]
}
lassign [list 82.9 82.1 81.3 80.5 79.7 78.9] dda_idda dda_cascode dda_vdd dda_sink dda_tail_a dda_tail_b
set strap_cascode_dda [gap_dda XDBC]
set strap_sink [gap_dda XDTB1]
set strap_tail_a [gap_dda XDTA1]
set strap_tail_b [gap_dda XDTB4]
set strap_fold_a [expr {$dda - 3.88}]
set strap_fold_b [expr {$dda + 3.88}]
set strap_mirror_ac [expr {[strip XDSA -1] + 1.34}]
set strap_w [expr {[strip XDSB 1] - 1.34}]
set strap_z_dda [expr {$dda - 16.95}]
hline $dda_idda [strip XDBD 1] [expr {$right - 0.2}] [list [strip XDBD 1]]
via1_pad [gap_dda XDBD] [pad XDBD 1]
vline [gap_dda XDBD] $dda_idda [pad XDBD 1]
hline $dda_cascode [strip XDBC 1] $strap_cascode_dda [list [strip XDBC 1]]
hline $dda_vdd [expr {[at XDBC x] - 1.09}] [gap_dda XDBR] $xs_source
hline $dda_sink $strap_sink [strip XDBR 1] [list [strip XDBR 1]]
hline $dda_tail_a [strip XDTA1 1] [strip XDTA4 1] $xs_tail_a
hline $dda_tail_b [strip XDTB1 1] $strap_tail_b $xs_tail_b
foreach x [list [expr {[at XDBC x] - 1.09}] [gap_dda XDBR]] {vstrap $x $dda_vdd 88.0 [list $dda_vdd $high_source]}

# DDA pairs: fold_a and fold_b across both, a tail line in each, gates at the pads
set dda_fold_a [expr {$pair_dda + 3.3}]
set dda_fold_b [expr {$pair_dda - 3.3}]
set fold_a {}
set fold_b {}
foreach first {dummy_a1 dummy_b1} {
    foreach k {0 1 5 9 13 14} {lappend fold_a [region $first $k]}
    foreach k {3 7 11} {lappend fold_b [region $first $k]}
}
hline $dda_fold_a [region dummy_a1 0] [region dummy_b1 14] $fold_a
hline $dda_fold_b [region dummy_a1 0] [region dummy_b1 14] $fold_b
foreach first {dummy_a1 dummy_b1} ring [list $ring_a $ring_b] strap [list $strap_tail_a $strap_tail_b] top [list $dda_tail_a $dda_tail_b] {
    set left [expr {[lindex $ring 0] + 0.205}]
    set right_edge [expr {[lindex $ring 2] - 0.205}]
    set xs [list $left $right_edge]
    foreach k {2 4 6 8 10 12} {lappend xs [region $first $k]}
    hline $pair_dda $left $right_edge $xs
    vstrap $strap $pair_dda $top [list $pair_dda $top]
}
foreach pair {a b} first {XDAZ XDBP} second {XDAN XDBF} {
    set top_pads {}
    set bottom_pads {}
    foreach i {1 2 3 4 5 6} {
        lappend top_pads [at $first$i x]
        lappend bottom_pads [at $second$i x]
    }
    set gate_top($pair) $top_pads
    set gate_bottom($pair) $bottom_pads
    pad_tie dummy_${pair}1 -1
    pad_tie dummy_${pair}2 1
}
set dda_high [pad XDAZ1 1]
set dda_low [pad XDAN1 -1]
hline $dda_high $strap_z_dda [at XDAZ6 x] {} $gate_top(a)
hline $dda_low 0.2 [at XDAN6 x] {} $gate_bottom(a)
hline $dda_high [at XDBP1 x] [expr {$right - 0.2}] {} $gate_top(b)
hline $dda_low [at XDBF1 x] [expr {$right - 0.2}] {} $gate_bottom(b)
hline $pair_z $strap_z $strap_z_dda
vstrap $strap_z_dda $pair_z $dda_high [list $pair_z $dda_high]

# fold sinks, their reference and the cascodes
link XDSA XDCA -1
link XDSB XDCB 1
riser [strip XDCA -1] [expr {$row3 + 2.5}] $strap_fold_a
riser [strip XDCB 1] [expr {$row3 + 2.5}] $strap_fold_b
vstrap $strap_fold_a [expr {$row3 + 2.5}] $dda_fold_a [list [expr {$row3 + 2.5}] $dda_fold_a]
vstrap $strap_fold_b [expr {$row3 + 2.5}] $dda_fold_b [list [expr {$row3 + 2.5}] $dda_fold_b]
riser [strip XDCA 1] [expr {$row3 + 1}] $strap_mirror_ac
riser [strip XDCB -1] [expr {$row3 + 1}] $strap_w
set sink_low [at XDNR y]
hline $sink_low [strip XDNR 1] [strip XDSA 1] [list [strip XDNR 1] [strip XDSA 1]]
riser [strip XDSA 1] [expr {$sink_low + 1}] [expr {[strip XDSA 1] + 0.6}]
vstrap [expr {[strip XDSA 1] + 0.6}] 0.2 [expr {$sink_low + 1}]
riser [strip XDNR -1] $sink_low $strap_sink
via1_pad [expr {$strap_sink + 0.6}] [pad XDNR -1]
hline [pad XDNR -1] $strap_sink [expr {$strap_sink + 0.6}]
via2 $strap_sink [pad XDNR -1]
hline [pad XDCA 1] $strap_cascode_dda [at XDCA x] {} [list [at XDCA x]]
via2 $strap_cascode_dda [pad XDCA 1]
via1_pad [expr {$strap_cascode_dda - 0.6}] [pad XDNC 1]
hline [pad XDNC 1] [expr {$strap_cascode_dda - 0.6}] $strap_cascode_dda
via2 $strap_cascode_dda [pad XDNC 1]
riser [strip XDNC 1] [at XDNC y] $strap_cascode_dda
via1 [strip XDNC -1] [at XDNC y]
hline [at XDNC y] 17.845 [strip XDNC -1] [list 17.845]
pad_patch [at XDNC x] [pad XDNC -1]

# pfet mirror and cascodes: mirror_a, mirror_b, mirror_ac, W
gate_bar 1 {XDMA XDMB}
gate_bar -1 {XDMA XDMB}
pad_tie XDMA -1 -1
pad_tie XDMAC 1 -1
set strap_mirror_a [expr {[strip XDMAC -1] - 0.52}]
set strap_mirror_b [expr {[strip XDMBC -1] - 0.5}]
via1_pad [at XDMA x] [pad XDMA -1]
hline [pad XDMA -1] $strap_mirror_a [at XDMA x]
via2 $strap_mirror_a [pad XDMA -1]
vstrap $strap_mirror_a 62.0 [pad XDMA -1]
riser [strip XDMAC -1] 62.0 $strap_mirror_a
riser [strip XDMB 1] 69.0 $strap_mirror_b
vstrap $strap_mirror_b 62.0 69.0
riser [strip XDMBC -1] 62.0 $strap_mirror_b
foreach name {XDMAC XDMBC} ring [list $ring_mac $ring_mbc] {
    set edge [expr {[lindex $ring 0] + 0.205}]
    hline 51.5 $edge [strip $name -1] [list $edge [strip $name -1]]
    pad_patch [at $name x] [pad $name 1]
}
vriser [region XDMA 1] 75.0
vstrap [region XDMA 1] 75.6 88.0
set mirror_ac_end [expr {$right - 1.27}]
hline [pad XDMAC -1] $strap_mirror_ac $mirror_ac_end {} [list [at XDMAC x] [at XDMBC x]]
via2 $strap_mirror_ac [pad XDMAC -1]
vstrap $strap_mirror_ac [expr {$row3 + 1}] [pad XDMAC -1] [list [expr {$row3 + 1}]]
set dda_w 49.5
hline $dda_w $strap_w [expr {$right - 0.2}] [list [strip XDMBC 1]]
vstrap $strap_w $low_drain $dda_w [list $low_drain [expr {$row3 + 1}] $dda_w]

# DDA switches
hline $low_source [strip XOFFZ -1] [strip XOFFW -1] [list [strip XOFFDC -1] [strip XOFFND -1] [strip XOFFW -1]]
hline [pad XOFFNP -1] [at XOFFZ x] [at XOFFW x] {} [list [at XOFFDC x] [at XOFFND x] [at XOFFW x]]
riser [strip XOFFDC 1] $low_drain $strap_cascode_dda
riser [strip XOFFND 1] $low_drain $strap_sink
riser [strip XOFFW 1] $low_drain $strap_w
vstrap $strap_cascode_dda $low_drain $dda_cascode [list $low_drain $dda_cascode]
vstrap $strap_sink $low_drain $dda_sink [list $low_drain $dda_sink]
hline $high_enable [at XOFFI x] [at XOFFDMC x] {} [list [at XOFFD x] [at XOFFDM x] [at XOFFDMC x]]
hline $high_source [gap XOBD2] [strip XOFFDMC -1] [list [strip XOFFD -1] [strip XOFFDM -1] [strip XOFFDMC -1]]
riser [strip XOFFD 1] $high_drain [expr {[strip XOFFD 1] + 0.5}]
vstrap [expr {[strip XOFFD 1] + 0.5}] $dda_idda $high_drain [list $dda_idda]
riser [strip XOFFDM 1] $high_drain [expr {[strip XOFFDM 1] + 0.5}]
vstrap [expr {[strip XOFFDM 1] + 0.5}] [pad XDMA -1] $high_drain [list [pad XDMA -1]]
riser [strip XOFFDMC 1] $high_drain $mirror_ac_end
vstrap $mirror_ac_end [pad XDMAC -1] $high_drain [list [pad XDMAC -1]]
foreach name {XOFFD XOFFDM XOFFDMC XOFFDC XOFFND XOFFW} {pad_patch [at $name x] [pad $name 1]}

# rails, and the rings under them
rect m3 0 0 $right $rail
rect m3 0 [expr {$height - $rail}] $right $height
foreach x {25.0 45.0} {to_rail $x 0.505}
foreach x {30.0 50.0} {to_rail $x 87.605}

# W compensation MIM in the free space above the pairs, bottom plate on the W strap,
# top plate down to the VSS rail on metal4
set cap [magic::gencell_makecell sky130::sky130_fd_pr__cap_mim_m3_1 w 8 l 12.5 nx 1 ny 1]
set cap_x [expr {($strap_sink + $strap_tail_b) / 2.0}]
set cap_y 56.5
box values 0 0 0 0
getcell $cap child 0 0 parent [grid $cap_x]um [grid $cap_y]um
vstrap $strap_w $dda_w [expr {$cap_y - 5.0}]
set cap_vss [expr {$cap_x - 1.5}]
rect m4 [expr {$cap_vss - 0.3}] 0.2 [expr {$cap_vss + 0.3}] [expr {$cap_y - 4.0}]
square via3 $cap_vss 0.6 0.16

# ports on the cell's edges
proc port_at {name layer x y {half 0.16}} {
    box [grid [expr {$x - 0.2}]]um [grid [expr {$y - $half}]]um [grid [expr {$x + 0.2}]]um [grid [expr {$y + $half}]]um
    label $name [expr {$x < 1 ? "w" : "e"}] $layer
    port make
}
port_at VSS m3 0.2 [expr {$rail / 2}] [expr {$rail / 2}]
port_at VDD m3 0.2 [expr {$height - $rail / 2}] [expr {$rail / 2}]
port_at VP m2 0.2 [pad XOP1 1]
port_at VN m2 0.2 [pad XON1 -1]
port_at DN m2 0.2 $dda_low
port_at Z m2 0.2 $pair_z
port_at IOTA m2 0.2 $bias_iota
port_at EN m2 0.2 $high_enable
port_at DP m2 [expr {$right - 0.2}] $dda_high
port_at WFB m2 [expr {$right - 0.2}] $dda_low
port_at W m2 [expr {$right - 0.2}] $dda_w
port_at IDDA m2 [expr {$right - 0.2}] $dda_idda

select top cell
puts "vddda: [format %.2f $right] x [format %.2f $height] um"
file mkdir [file dirname $output]
gds write $output
quit -noprompt
