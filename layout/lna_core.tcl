# Lichen-RX core layout

# input stage
set m1_fingers 60
set m1_width 9
set cb_units 6
set cb_size 28.5
set rfeed_length 52

# cascodes, M2 and M3 on one diffusion, fingers of 5 um
set m2_fingers 60
set m3_fingers 200
set cascode_width 5
set rl_count 4
set rl_length 7.2

# steering switches, fingers of 5 um
set mtp_fingers 80
set mtn_fingers 40
set moff_fingers 4

# bias
set rs_count 3
set rs_length 0.83
set rc_length 11.6
set rlevel_length 24.5
set mirror_width 8
set mirror_fingers 16
set mirror_units {pref vsink pref vbuf vcas}
set cv_units 11
set cg_units 2
set cg_size 28.2

# draw on the 5 nm grid, sizes in um
proc g {v} {format %.3f [expr {round($v * 200.0) / 200.0}]}

proc rect {layer x1 y1 x2 y2} {
    box values [g [expr {min($x1, $x2)}]]um [g [expr {min($y1, $y2)}]]um \
        [g [expr {max($x1, $x2)}]]um [g [expr {max($y1, $y2)}]]um
    paint $layer
}

# vias with their metals grown around them, x and y margins below and above
array set lower {via1 m1 via2 m2 via3 m3 via4 m4}
array set upper {via1 m2 via2 m3 via3 m4 via4 m5}
array set cut {via1 0.26 via2 0.28 via3 0.32 via4 1.18}
array set margin {via1 {0 0.06 0 0.06} via2 {0 0.06 0.03 0.03} via3 {0.06 0 0.01 0.01} via4 {0 0 0.12 0.12}}

proc via {type x1 y1 x2 y2} {
    lassign $::margin($type) lx ly ux uy
    rect $::lower($type) [expr {$x1 - $lx}] [expr {$y1 - $ly}] [expr {$x2 + $lx}] [expr {$y2 + $ly}]
    rect $::upper($type) [expr {$x1 - $ux}] [expr {$y1 - $uy}] [expr {$x2 + $ux}] [expr {$y2 + $uy}]
    rect $type $x1 $y1 $x2 $y2
}

proc via_at {type x y} {
    set h [expr {$::cut($type) / 2}]
    via $type [expr {$x - $h}] [expr {$y - $h}] [expr {$x + $h}] [expr {$y + $h}]
}

# from an m2 shape up to an m4 one, with enough m3 between
proc riser {x y} {
    rect m3 [expr {$x - 0.25}] [expr {$y - 0.25}] [expr {$x + 0.25}] [expr {$y + 0.25}]
    via_at via2 $x $y
    via_at via3 $x $y
}

# place a generated device as its own cell, origin at x y
proc cell {name generator params x y} {
    load lna_core_$name
    box values 0 0 0 0
    sky130::${generator}_draw [dict merge [sky130::${generator}_defaults] $params]
    load lna_core
    box values 0 0 0 0
    getcell lna_core_$name child 0 0 parent [g $x]um [g $y]um
}

# MOS with a guard ring, metal on the ring's sides only
proc mos {name kind x y w l nf {xguard 0.425}} {
    cell $name sky130_fd_pr__${kind}_01v8 \
        [list w $w l $l nf $nf guard 1 viagl 100 viagr 100 set_x_to_guard $xguard] $x $y
    set leff [expr {$nf > 1 && $l < 0.185 ? 0.185 : $l}]
    set half [expr {ceil(($leff / 2 + 0.29) * 200 - 1e-6) / 200.0}]
    set pad [expr {$w / 2.0 + ($kind eq "pfet" ? 0.32 : 0.275)}]
    set ::dev($name) [dict create x $x y $y w $w l $l nf $nf \
        pitch [expr {2 * $half - 0.29}] pad $pad \
        padw [expr {(max($l - 0.16, 0.17) + 0.12) / 2}] \
        ringx [expr {$nf * (2 * $half - 0.29) / 2 + 0.145 + $xguard}] ringy [expr {$pad + 0.51}]]
}

proc diff_x {name k} {
    dict with ::dev($name) {expr {$x + ($k - $nf / 2.0) * $pitch}}
}

proc finger_x {name k} {
    dict with ::dev($name) {expr {$x + ($k - ($nf - 1) / 2.0) * $pitch}}
}

# short gates get one contact a finger, alternating, the first one below
proc pad_sides {name k} {
    dict with ::dev($name) {
        if {$nf > 1 && $l < 0.26} {return [expr {$k % 2 ? 1 : -1}]}
    }
    return {1 -1}
}

# tie each diffusion to the m2 bus of its net; a bus is a y span about the centre
proc straps {name nets buses} {
    set k 0
    foreach net $nets {
        if {[dict exists $buses $net]} {
            lassign [dict get $buses $net] y1 y2
            set sx [diff_x $name $k]
            set y [dict get $::dev($name) y]
            via via1 [expr {$sx - 0.13}] [expr {$y + $y1 + 0.06}] \
                [expr {$sx + 0.13}] [expr {$y + $y2 - 0.06}]
            lappend xs($net) $sx
        }
        incr k
    }
    foreach net [array names xs] {
        lassign [dict get $buses $net] y1 y2
        set y [dict get $::dev($name) y]
        rect m2 [expr {[tcl::mathfunc::min {*}$xs($net)] - 0.13}] [expr {$y + $y1}] \
            [expr {[tcl::mathfunc::max {*}$xs($net)] + 0.13}] [expr {$y + $y2}]
    }
}

# tie each gate contact to the m2 line of its net, a line at a distance above (1) and below (-1)
proc gates {name nets lines {sides {1 -1}}} {
    dict with ::dev($name) {}
    set k 0
    foreach net $nets {
        if {[dict exists $lines $net]} {
            set fx [finger_x $name $k]
            foreach s [pad_sides $name $k] {
                if {$s ni $sides} continue
                set ly [expr {$y + $s * [dict get $lines $net]}]
                rect m1 [expr {$fx - $padw}] [expr {$y + $s * ($pad - 0.115)}] \
                    [expr {$fx + $padw}] $ly
                via_at via1 $fx $ly
                lappend xs($net,$s) $fx
            }
        }
        incr k
    }
    foreach key [array names xs] {
        lassign [split $key ,] net s
        set ly [expr {$y + $s * [dict get $lines $net]}]
        rect m2 [expr {[tcl::mathfunc::min {*}$xs($key)] - 0.25}] [expr {$ly - 0.25}] \
            [expr {[tcl::mathfunc::max {*}$xs($key)] + 0.25}] [expr {$ly + 0.25}]
    }
}

# tie the gate of an end finger to its outer diffusion, a shorted dummy when that is the body's net
proc dummy_finger {name k} {
    dict with ::dev($name) {}
    set sx [diff_x $name [expr {$k == 0 ? 0 : $nf}]]
    set fx [finger_x $name $k]
    foreach s [pad_sides $name $k] {
        set py [expr {$y + $s * $pad}]
        rect m1 [expr {min($sx - 0.115, $fx - $padw)}] [expr {$py - 0.115}] \
            [expr {max($sx + 0.115, $fx + $padw)}] [expr {$py + 0.115}]
        rect m1 [expr {$sx - 0.115}] [expr {$y + $s * $w / 2.0}] [expr {$sx + 0.115}] $py
    }
}

# nfet dummy on its own diffusion beside a device, -1 left or 1 right, inside a ring
# widened for it; gate and both sides go to the ring so that LVS drops it
set dummy_room 1.375
proc dummy {name side} {
    dict with ::dev($name) {}
    set dx [expr {$x + $side * ($nf * $pitch / 2 + 0.79)}]
    cell ${name}_dummy[expr {$side > 0 ? "r" : "l"}] sky130_fd_pr__nfet_01v8 [list w $w l $l nf 1 guard 0] $dx $y
    set outer [expr {$dx + $side * 0.22}]
    set inner [expr {$dx - $side * 0.22}]
    foreach {s sx} [list 1 $outer -1 $inner] {
        set py [expr {$y + $s * $pad}]
        rect m1 [expr {min($sx - 0.115, $dx - 0.145)}] [expr {$py - 0.115}] \
            [expr {max($sx + 0.115, $dx + 0.145)}] [expr {$py + 0.115}]
        rect m1 [expr {$sx - 0.115}] [expr {$y + $s * $w / 2.0}] [expr {$sx + 0.115}] $py
    }
    rect m1 $outer [expr {$y - $w / 2.0 + 0.3}] [expr {$x + $side * $ringx}] [expr {$y + $w / 2.0 - 0.3}]
}

# vias up the guard ring's side, left (-1) or right (1), over a y span about the centre
proc ring_tap {name side y1 y2 top} {
    dict with ::dev($name) {}
    set rx [expr {$x + $side * $ringx}]
    for {set i 1} {$i < $top} {incr i} {
        via via$i [expr {$rx - 0.14}] [expr {$y + $y1}] [expr {$rx + 0.14}] [expr {$y + $y2}]
    }
}

# high-resistance poly; turned (1) it lies along x with its top terminal on the right
proc resistor {name w l x y {turned 0}} {
    set generator [dict get {0.69 sky130_fd_pr__res_high_po_0p69 5.73 sky130_fd_pr__res_high_po_5p73} $w]
    load lna_core_$name
    box values 0 0 0 0
    sky130::${generator}_draw [dict merge [sky130::${generator}_defaults] [list l $l guard 0]]
    load lna_core
    box values 0 0 0 0
    getcell lna_core_$name [expr {$turned ? 90 : 0}] child 0 0 parent [g $x]um [g $y]um
    set ::dev($name) [dict create x $x y $y w $w turned $turned term [expr {($l - 0.16) / 2 + 1.08}]]
}

# terminal of a resistor, 1 top and -1 bottom, through vias up to a metal
proc res_tap {name s top} {
    lassign [res_end $name $s] tx ty
    dict with ::dev($name) {}
    set half [expr {$w > 1 ? $w / 2.0 - 0.4 : 0.15}]
    set along 0.6
    if {$turned} {lassign [list $half $along] along half}
    for {set i 1} {$i < $top} {incr i} {
        via via$i [expr {$tx - $half}] [expr {$ty - $along}] [expr {$tx + $half}] [expr {$ty + $along}]
    }
}

proc res_end {name s} {
    dict with ::dev($name) {
        if {$turned} {return [list [expr {$x + $s * $term}] $y]}
        return [list $x [expr {$y + $s * $term}]]
    }
}

# m3 between m2 shapes at the listed y, vias at each
proc link {x args} {
    foreach y $args {via_at via2 $x $y}
    rect m3 [expr {$x - 0.2}] [tcl::mathfunc::min {*}$args] [expr {$x + 0.2}] [tcl::mathfunc::max {*}$args]
}

# small device routed to m2 lines at the given y: gate from a column on its left, drain
# from its last drain strip, source into the ring when tied, else out on the right
proc small {name kind x y w l nf gate_to drain_to source_to ring_to {tie 1}} {
    mos $name $kind $x $y $w $l $nf
    dict with ::dev($name) {}
    if {$nf == 1 && $tie} {
        set sband {-0.19 0.19}
        set dband {-0.19 0.19}
    } elseif {$nf == 1} {
        set h [expr {min($w / 2.0 - 0.03, 1.0)}]
        set sband [list -$h -0.09]
        set dband [list 0.09 $h]
    } else {
        set sband [list [expr {0.1 - $w / 2.0}] -0.1]
        set dband [list 0.1 [expr {$w / 2.0 - 0.1}]]
    }
    set nets {}
    for {set k 0} {$k <= $nf} {incr k} {lappend nets [expr {$k % 2 ? "d" : "s"}]}
    straps $name $nets [dict create s $sband d $dband]
    set sy [expr {$y + ([lindex $sband 0] + [lindex $sband 1]) / 2}]
    set dy [expr {$y + ([lindex $dband 0] + [lindex $dband 1]) / 2}]

    # gate lines joined in a column left of the ring
    set gd [expr {$ringy + 0.7}]
    set gx [expr {$x - $ringx - 1.0}]
    gates $name [lrepeat $nf g] [dict create g $gd]
    set ys $gate_to
    foreach s {1 -1} {
        rect m2 [expr {$gx - 0.25}] [expr {$y + $s * $gd - 0.25}] [finger_x $name [expr {$nf - 1}]] [expr {$y + $s * $gd + 0.25}]
        lappend ys [expr {$y + $s * $gd}]
    }
    link $gx {*}$ys

    # drain
    link [diff_x $name [expr {$nf % 2 ? $nf : $nf - 1}]] $dy $drain_to

    # ring, with the source tied into it or taken out on the right
    ring_tap $name -1 [lindex $sband 0] [lindex $sband 1] 3
    link [expr {$x - $ringx}] $sy $ring_to
    set sx [diff_x $name 0]
    if {$tie} {
        rect m2 [expr {$x - $ringx}] [expr {$y + [lindex $sband 0]}] $sx [expr {$y + [lindex $sband 1]}]
    } else {
        set ox [expr {$x + $ringx + 0.5}]
        rect m2 $sx [expr {$y + [lindex $sband 0]}] [expr {$ox + 0.2}] [expr {$y + [lindex $sband 1]}]
        if {$source_to ne ""} {link $ox $sy $source_to}
    }
}

# column of MIM units; tops joined on m4 through the middle, bottoms on the right
proc mim {name size units x y} {
    cell $name sky130_fd_pr__cap_mim_m3_1 [list w $size l $size nx 1 ny $units] $x $y
    set ::dev($name) [dict create x $x y $y size $size units $units \
        reach [expr {$units * ($size + 1.6) / 2}]]
}

# top plate stub from inside the end unit (1 top, -1 bottom) out to a y; a single
# unit has no stub of its own
proc mim_top {name s to} {
    dict with ::dev($name) {}
    rect m4 [expr {$x - 0.99}] [expr {$y + $s * ($reach - 2.0)}] [expr {$x - 0.47}] $to
}

proc mim_plate {name} {
    dict with ::dev($name) {}
    list [expr {$x - $size / 2.0 - 0.93}] [expr {$y - $reach + 0.6}] \
        [expr {$x + $size / 2.0 + 0.93}] [expr {$y + $reach - 0.6}]
}


# jog on m3 between m2 shapes at the listed x, all at one y
proc jog {y args} {
    foreach x $args {via_at via2 $x $y}
    rect m3 [expr {[tcl::mathfunc::min {*}$args] - 0.2}] [expr {$y - 0.2}] \
        [expr {[tcl::mathfunc::max {*}$args] + 0.2}] [expr {$y + 0.2}]
}

proc pin {name layer x1 y1 x2 y2} {
    rect $layer $x1 $y1 $x2 $y2
    label $name c $layer
    port make
}

load lna_core

# rows and the right edge
set y_m1 9.5
set y_cascode 21.5
set y_switch 34.5
set y_mirror 59.0
set y_field 66.5
set right 233.5

# routing channel between the switch and mirror rows
rect m2 101.0 41.0 $right 42.5
set track(vdd) 41.75
set y 42.9
foreach net {lowgain lowgain_inverted lowgain_buffered switch_low switch_high iref pref vcas vsink vbuf} {
    rect m2 101.0 $y $right [expr {$y + 0.5}]
    set track($net) [expr {$y + 0.25}]
    set y [expr {$y + 0.85}]
}
rect m2 101.0 $y $right [expr {$y + 1.5}]
set track(vss) [expr {$y + 0.75}]

# tracks under the bias row, and a vss riser at the right edge
rect m2 134.5 0.8 200.0 1.3
rect m2 134.5 1.7 200.0 2.2
rect m2 134.5 2.7 $right 3.7
array set low {nmir 1.05 ncopy 1.95 vss 3.2}
rect m3 231.9 2.7 232.7 [expr {$track(vss) + 0.75}]
via_at via2 232.3 $low(vss)
via_at via2 232.3 $track(vss)

# input DC block, three columns by the rfin pin
set cb_columns 3
set cb_pitch [expr {$cb_size + 3.06}]
for {set i 0} {$i < $cb_columns} {incr i} {
    mim cb$i $cb_size [expr {$cb_units / $cb_columns}] [expr {15.7 + $i * $cb_pitch}] 32.2
    mim_top cb$i -1 0.4
}
lassign [mim_plate cb0] cbx1 cby1
lassign [mim_plate cb[expr {$cb_columns - 1}]] - - cbx2 cby2
rect m3 $cbx1 $cby1 $cbx2 $cby2
rect m4 0.3 0.4 [expr {15.7 + ($cb_columns - 1) * $cb_pitch}] 1.6

# gate feed from iref, beside the DC block
resistor rfeed 0.69 $rfeed_length 96.5 32.0
res_tap rfeed -1 3
res_tap rfeed 1 3
lassign [res_end rfeed 1] fx fy
rect m3 $fx [expr {$fy - 0.4}] 101.4 [expr {$fy + 0.4}]
rect m3 101.0 $track(iref) 101.4 [expr {$fy + 0.4}]
via_at via2 101.2 $track(iref)

# input device between dummies, gate lines above and below
mos m1 nfet 118.5 $y_m1 $m1_width 0.15 $m1_fingers $dummy_room
set nets {}
for {set k 0} {$k <= $m1_fingers} {incr k} {lappend nets [expr {$k % 2 ? "casc" : "deg"}]}
straps m1 $nets {deg {-4.3 -0.5} casc {0.5 4.3}}
gates m1 [lrepeat $m1_fingers gate] {gate 6.0}
dummy m1 -1
dummy m1 1

# gate spine to the DC block and the feed
set spine 99.2
rect m2 $spine [expr {$y_m1 - 6.25}] 118.5 [expr {$y_m1 - 5.75}]
rect m2 $spine [expr {$y_m1 + 5.75}] 118.5 [expr {$y_m1 + 6.25}]
via_at via2 [expr {$spine + 0.5}] [expr {$y_m1 - 6.0}]
via_at via2 [expr {$spine + 0.5}] [expr {$y_m1 + 6.0}]
rect m3 $spine [expr {$y_m1 - 6.3}] [expr {$spine + 1.0}] [expr {$y_m1 + 6.3}]
rect m3 $cbx2 4.0 [expr {$spine + 1.0}] 14.0

# source down to the deg pin
set x1 [diff_x m1 2]
set x2 [diff_x m1 [expr {$m1_fingers - 2}]]
rect m3 $x1 0 $x2 1.6
for {set i 0} {$i < 8} {incr i} {
    set sx [expr {$x1 + $i * ($x2 - $x1 - 1.0) / 7}]
    via via2 $sx [expr {$y_m1 - 4.2}] [expr {$sx + 1.0}] [expr {$y_m1 - 0.6}]
    rect m3 $sx 0 [expr {$sx + 1.0}] [expr {$y_m1 - 4.2}]
}

# bias mirror device and its copy beside the input device, each between dummies
set x_mb1 [expr {118.5 + [dict get $dev(m1) ringx] + 1.0 + $dummy_room + 0.365}]
set x_mn3 [expr {$x_mb1 + 2 * ($dummy_room + 0.365) + 1.0}]
foreach {name dx inner outer} [list mb1 $x_mb1 nmir nsrc mn3 $x_mn3 ncopy ncs] {
    mos $name nfet $dx $y_m1 $m1_width 0.15 1 $dummy_room
    straps $name [list $inner $outer] [dict create $inner {-4.3 -0.5} $outer {0.5 4.3}]
    gates $name {iref} {iref 6.0} 1
    rect m1 [expr {$dx - 0.145}] [expr {$y_m1 - [dict get $dev($name) pad] - 0.3}] \
        [expr {$dx + 0.145}] [expr {$y_m1 - [dict get $dev($name) pad] + 0.115}]
    dummy $name -1
    dummy $name 1
    link [diff_x $name 0] [expr {$y_m1 - 2.4}] $low($inner)
}
rect m2 135.8 [expr {$y_m1 + 5.75}] 196.5 [expr {$y_m1 + 6.25}]
set iref_line [expr {$y_m1 + 6.0}]

# rings of the input row joined, and down to vss
set r [dict get $dev(mb1) ringx]
rect m1 [expr {118.5 + [dict get $dev(m1) ringx]}] [expr {$y_m1 - 3}] [expr {$x_mb1 - $r}] [expr {$y_m1 + 3}]
rect m1 [expr {$x_mb1 + $r}] [expr {$y_m1 - 3}] [expr {$x_mn3 - $r}] [expr {$y_m1 + 3}]
ring_tap mn3 1 -0.3 0.3 3
link [expr {$x_mn3 + $r}] $y_m1 $low(vss)

# mirror degeneration, three strips each
for {set i 0} {$i < 2 * $rs_count} {incr i} {
    set rx [expr {$i < $rs_count ? 148.0 + $i * 6.3 : 167.5 + ($i - $rs_count) * 6.3}]
    resistor rs$i 5.73 $rs_length $rx $y_m1
    res_tap rs$i 1 2
    res_tap rs$i -1 2
}
set rs_top [lindex [res_end rs0 1] 1]
set rs_bottom [lindex [res_end rs0 -1] 1]
rect m2 145.1 [expr {$rs_top - 0.6}] 163.5 [expr {$rs_top + 1.4}]
rect m2 164.5 [expr {$rs_top - 0.6}] 182.6 [expr {$rs_top + 2.8}]
rect m2 145.1 [expr {$rs_bottom - 0.6}] 182.6 [expr {$rs_bottom + 0.6}]
jog [expr {$rs_top + 1.0}] [diff_x mb1 1] 145.6
jog [expr {$rs_top + 2.4}] [diff_x mn3 1] 165.0
link 151.15 $rs_bottom $low(vss)
link 177.0 $rs_bottom $low(vss)

# cascodes on one diffusion, sources on casc; fingers pair on their drains and
# M2's pairs are spread evenly among M3's
set c_nf [expr {$m2_fingers + $m3_fingers}]
set pairs [expr {($c_nf + 1) / 2}]
set m2_pairs [expr {$m2_fingers / 2}]
set main {}
for {set k 0} {$k < $m2_pairs} {incr k} {lappend main [expr {int(($k + 0.5) * $pairs / $m2_pairs) + 1}]}
set c_x [expr {100.9 + $c_nf * 0.24 + 0.145 + $dummy_room}]
mos cascode nfet $c_x $y_cascode $cascode_width 0.15 $c_nf $dummy_room
set nets {}
for {set d 0} {$d <= $c_nf} {incr d} {
    lappend nets [expr {$d % 2 == 0 ? "casc" : (($d + 1) / 2 in $main ? "load" : "vdd")}]
}
set gnets {}
for {set f 0} {$f < $c_nf} {incr f} {
    lappend gnets [expr {($f / 2 + 1) in $main ? "vcas" : "m3gate"}]
}
straps cascode $nets {casc {-2.3 -1.0} load {-0.65 0.65} vdd {1.0 2.3}}
gates cascode $gnets {vcas 4.0 m3gate 4.8}
dummy cascode -1
dummy cascode 1
set c_ring [dict get $dev(cascode) ringx]

# cascode gate lines full length, each net's pair joined at the right end
set jx [expr {$c_x + $c_ring + 0.9}]
foreach {net d xj} [list vcas 4.0 $jx m3gate 4.8 [expr {$jx + 1.2}]] {
    foreach s {1 -1} {
        set ly [expr {$y_cascode + $s * $d}]
        rect m2 [expr {$c_x - $c_ring + 0.3}] [expr {$ly - 0.25}] [expr {$xj + 0.25}] [expr {$ly + 0.25}]
    }
    link $xj [expr {$y_cascode - $d}] [expr {$y_cascode + $d}]
    set line($net) [list [expr {$y_cascode - $d}] [expr {$y_cascode + $d}]]
}

# cascode ring to the vss riser
ring_tap cascode 1 -0.3 0.3 2
rect m2 [expr {$c_x + $c_ring}] [expr {$y_cascode - 0.3}] 232.7 [expr {$y_cascode + 0.3}]
via_at via2 232.3 $y_cascode

# M1's drain up to the cascodes' sources
for {set i 0} {$i < 8} {incr i} {
    set sx [expr {$x1 + $i * ($x2 - $x1 - 1.0) / 7}]
    via via2 $sx [expr {$y_m1 + 0.6}] [expr {$sx + 1.0}] [expr {$y_m1 + 4.2}]
    via via2 $sx [expr {$y_cascode - 2.2}] [expr {$sx + 1.0}] [expr {$y_cascode - 1.1}]
    rect m3 $sx [expr {$y_m1 + 4.2}] [expr {$sx + 1.0}] [expr {$y_cascode - 2.2}]
}

# bias cascodes and start-up device, taken to the lines around them
small mb2 nfet 185.0 $y_m1 5 0.15 1 [lindex $line(vcas) 0] $iref_line $low(nmir) $low(vss) 0
small mn4 nfet 189.0 $y_m1 5 0.15 1 [lindex $line(vcas) 0] $track(pref) $low(ncopy) $low(vss) 0
small mc2 nfet 193.0 $y_m1 2.5 0.15 1 [lindex $line(vcas) 0] [lindex $line(vcas) 0] "" $low(vss) 0
small msu nfet 197.2 $y_m1 1 0.5 1 $iref_line [expr {$y_cascode + 1.65}] [lindex $line(vcas) 0] $low(vss) 0

# replica resistor under the bias row, from MC2's source to vss
set rc_term [expr {($rc_length - 0.16) / 2 + 1.08}]
resistor rc 0.69 $rc_length [expr {193.0 + 1.29 + $rc_term}] 4.5 1
res_tap rc -1 2
res_tap rc 1 2
link [expr {193.0 + 1.29}] [expr {$y_m1 - 0.535}] 4.5
lassign [res_end rc 1] rx ry
rect m2 [expr {$rx - 0.3}] $low(vss) [expr {$rx + 0.3}] $ry

# steering switches: M3's gate to vcas through a transmission gate, or to vss
mos xmtp pfet 140.7 $y_switch $cascode_width 0.15 $mtp_fingers
mos xmtn nfet 171.6 $y_switch $cascode_width 0.15 $mtn_fingers
mos xmoff nfet 184.6 $y_switch $cascode_width 0.15 $moff_fingers
foreach {name gate drain source} {xmtp switch_low vcas m3gate xmtn switch_high vcas m3gate xmoff switch_low m3gate vss} {
    dict with dev($name) {}
    set nets {}
    for {set k 0} {$k <= $nf} {incr k} {lappend nets [expr {$k % 2 ? $drain : $source}]}
    straps $name $nets [dict create $source {-2.3 -0.3} $drain {0.3 2.3}]
    set d [expr {$ringy + 0.7}]
    gates $name [lrepeat $nf $gate] [dict create $gate $d]
    set gx [expr {$x - $ringx - 1.0}]
    foreach s {1 -1} {
        rect m2 [expr {$gx - 0.25}] [expr {$y + $s * $d - 0.25}] [finger_x $name [expr {$nf - 1}]] [expr {$y + $s * $d + 0.25}]
    }
    link $gx [expr {$y - $d}] [expr {$y + $d}] $track($gate)
}
set y_lo [expr {$y_switch - 1.3}]
set y_hi [expr {$y_switch + 1.3}]
foreach x {124.7 132.7 140.7 148.7 156.7 165.6 173.6} {link $x $y_lo [lindex $line(m3gate) 1]}
foreach x {128.7 144.7 152.7 169.6 177.6} {link $x $y_hi [lindex $line(vcas) 1]}
link 184.6 $y_hi [lindex $line(m3gate) 1]
link 135.0 $y_hi $track(vcas)

# the pfet's n-well on vcas; the nfets' rings joined and to vss with the clamp's source
set r [dict get $dev(xmtp) ringx]
ring_tap xmtp -1 0.3 2.3 2
ring_tap xmtp 1 0.3 2.3 2
rect m2 [expr {140.7 - $r}] [expr {$y_switch + 0.3}] [expr {140.7 + $r}] [expr {$y_switch + 2.3}]
rect m1 [expr {171.6 + [dict get $dev(xmtn) ringx]}] [expr {$y_switch - 2.5}] [expr {184.6 - [dict get $dev(xmoff) ringx]}] [expr {$y_switch + 2.5}]
set r [dict get $dev(xmoff) ringx]
ring_tap xmoff 1 -2.3 -0.3 3
rect m2 [expr {184.6 - $r}] [expr {$y_switch - 2.3}] [expr {184.6 + $r}] [expr {$y_switch - 0.3}]
link [expr {184.6 + $r}] $y_lo $track(vss)

# load strips, to the cascodes' load bus below and the load pin
for {set i 0} {$i < $rl_count} {incr i} {
    set rx [expr {192.5 + $i * 6.3}]
    resistor rl$i 5.73 $rl_length $rx $y_switch
    res_tap rl$i -1 2
    res_tap rl$i 1 2
    link $rx [lindex [res_end rl$i -1] 1] $y_cascode
}
set rl_bottom [lindex [res_end rl0 -1] 1]
set rl_top [lindex [res_end rl0 1] 1]
rect m2 189.6 [expr {$rl_bottom - 0.6}] $right [expr {$rl_bottom + 0.6}]
rect m2 189.6 [expr {$rl_top - 0.6}] [expr {192.5 + ($rl_count - 1) * 6.3 + 2.9}] [expr {$rl_top + 0.6}]
link 195.65 $rl_top $track(vdd)
link 208.25 $rl_top $track(vdd)

# vdd rail in m4 over the cascodes' vdd bus, down at the left to the channel
set vdd_bus [expr {$y_cascode + 1.65}]
rect m4 101.2 [expr {$vdd_bus - 0.85}] [expr {$c_x + $c_ring}] [expr {$vdd_bus + 0.85}]
rect m4 101.2 [expr {$vdd_bus - 0.85}] 103.2 [expr {$track(vdd) + 0.75}]
riser 102.2 $track(vdd)
for {set x 105.0} {$x < $c_x + $c_ring - 1.0} {set x [expr {$x + 6.0}]} {
    set clear 1
    foreach busy {136.7 189.22 192.5 197.6 198.8 205.1 211.4} {
        if {abs($x - $busy) < 1.5} {set clear 0}
    }
    if {$clear} {
        riser $x $vdd_bus
    }
}

# iref up from the bias row to the channel
link 136.7 $iref_line $track(iref)

# range logic: first two inverters by the switches, the drivers by the mirror
small mn1 nfet 107.6 $y_switch 0.65 0.15 1 $track(lowgain) $track(lowgain_inverted) - $track(vss)
small mp1 pfet 111.1 $y_switch 1 0.15 1 $track(lowgain) $track(lowgain_inverted) - $track(vdd)
small mn2 nfet 114.7 $y_switch 2 0.15 1 $track(lowgain_inverted) $track(lowgain_buffered) - $track(vss)
small mp2 pfet 118.3 $y_switch 4 0.15 1 $track(lowgain_inverted) $track(lowgain_buffered) - $track(vdd)
small mn3s nfet 202.8 $y_mirror 4 0.15 2 $track(lowgain_buffered) $track(switch_low) - $track(vss)
small mp3s pfet 207.4 $y_mirror 4 0.15 4 $track(lowgain_buffered) $track(switch_low) - $track(vdd)
small mn4s nfet 211.6 $y_mirror 4 0.15 2 $track(switch_low) $track(switch_high) - $track(vss)
small mp4s pfet 216.3 $y_mirror 4 0.15 4 $track(switch_low) $track(switch_high) - $track(vdd)

# pfet mirror, units interleaved by drain pair, dummies on vdd
set units [llength $mirror_units]
set mirror_pairs [expr {$units * $mirror_fingers / 2}]
set mirror_nf [expr {2 * $mirror_pairs + 2}]
mos mirror pfet 130.0 $y_mirror $mirror_width 0.35 $mirror_nf
set nets vdd
for {set j 1} {$j <= $mirror_pairs} {incr j} {
    lappend nets vdd [lindex $mirror_units [expr {($j - 1) % $units}]]
}
lappend nets vdd vdd
straps mirror $nets {vdd {-3.8 -2.6} pref {-2.25 -1.25} vsink {-0.9 0.1} vbuf {0.45 1.45} vcas {1.8 2.8}}
gates mirror [list {} {*}[lrepeat [expr {$mirror_nf - 2}] pref] {}] {pref 5.53}
dummy_finger mirror 0
dummy_finger mirror [expr {$mirror_nf - 1}]
set r [dict get $dev(mirror) ringx]
ring_tap mirror -1 -3.8 -2.6 2
ring_tap mirror 1 -3.8 -2.6 2
rect m2 [expr {130.0 - $r}] [expr {$y_mirror - 3.8}] [expr {130.0 + $r}] [expr {$y_mirror - 2.6}]
set gx [expr {130.0 - $r - 1.0}]
foreach s {1 -1} {
    rect m2 [expr {$gx - 0.25}] [expr {$y_mirror + $s * 5.53 - 0.25}] [finger_x mirror [expr {$mirror_nf - 1}]] [expr {$y_mirror + $s * 5.53 + 0.25}]
}
link $gx [expr {$y_mirror - 5.53}] [expr {$y_mirror + 5.53}] $track(pref)
foreach {x net y} {103.19 vdd -3.2 150.0 vdd -3.2 118.0 pref -1.75 126.0 vsink -0.4 132.0 vbuf 0.95 142.0 vcas 2.3} {
    link $x [expr {$y_mirror + $y}] $track($net)
}

# sink and follower replicas, the level resistor beside them
small ms nfet 162.0 $y_mirror 2 0.5 1 $track(vsink) $track(vsink) - $track(vss)
small mr nfet 167.0 $y_mirror 2 0.15 1 $track(vbuf) $track(vbuf) "" $track(vss) 0
set rl_term [expr {($rlevel_length - 0.16) / 2 + 1.08}]
resistor rlevel 0.69 $rlevel_length [expr {167.0 + 3.2 + $rl_term}] $y_mirror 1
res_tap rlevel -1 2
rect m2 168.29 [expr {$y_mirror - 0.97}] 170.2 [expr {$y_mirror - 0.09}]
res_tap rlevel 1 2
link [lindex [res_end rlevel 1] 0] $y_mirror $track(vss)

# decoupling field: vcas columns, then iref, vsink and vbuf, bottoms on vss
set columns {}
for {set left $cv_units} {$left > 0} {incr left -4} {lappend columns [list vcas [expr {min($left, 4)}] 30]}
lappend columns [list iref $cg_units $cg_size] {vsink 1 30} {vbuf 1 30}
set i 0
set vcas_stubs {}
foreach column $columns {
    lassign $column net units size
    set cx [expr {15.9 + $i * 33.06}]
    mim field$i $size $units $cx [expr {$y_field - 0.6 + $units * ($size + 1.6) / 2.0}]
    if {$net eq "vcas"} {
        mim_top field$i -1 64.5
        lappend vcas_stubs $cx
    } else {
        # iref drops clear of the inverters' risers
        set sx [expr {$cx - 0.73}]
        set dx [expr {$net eq "iref" ? 121.5 : $sx}]
        mim_top field$i -1 62.6
        rect m4 [expr {min($sx, $dx) - 0.26}] 62.6 [expr {max($sx, $dx) + 0.26}] 63.12
        rect m4 [expr {$dx - 0.26}] $track($net) [expr {$dx + 0.26}] 63.12
        riser $dx $track($net)
    }
    incr i
}
lassign [mim_plate field0] fx1
lassign [mim_plate field[expr {$i - 1}]] - - fx2
rect m3 $fx1 $y_field $fx2 [expr {$y_field + 28.4}]
rect m4 [expr {[lindex $vcas_stubs 0] - 1.0}] 64.5 104.4 65.3
rect m4 103.6 $track(vcas) 104.4 65.3
riser 104.0 $track(vcas)
rect m3 196.5 [expr {$track(vss) - 0.6}] 197.5 [expr {$y_field + 1.0}]
via via2 196.6 [expr {$track(vss) - 0.6}] 197.4 [expr {$track(vss) + 0.6}]

# pins
pin rfin m4 0.3 0.4 1.3 1.6
pin deg m3 [expr {($x1 + $x2) / 2 - 0.5}] 0 [expr {($x1 + $x2) / 2 + 0.5}] 1.0
pin load m2 [expr {$right - 1.0}] [expr {$rl_bottom - 0.6}] $right [expr {$rl_bottom + 0.6}]
foreach net {vdd lowgain iref vsink vbuf vss} {
    pin $net m2 [expr {$right - 1.0}] [expr {$track($net) - 0.25}] $right [expr {$track($net) + 0.25}]
}

# save
gds write build/layout/lna_core.gds
quit -noprompt
