# Lichen-RX core layout

# input stage: M1 in rows of fingers, MB1 and MN3 on M1's finger
set m1_rows 4
set m1_fingers 60
set m1_width 2.25
set mb1_fingers 8
set mn3_fingers 4
set cb_units 6
set cb_size 28.5
set rfeed_length 52

# cascodes on one diffusion, fingers of 2.5 um: M2 and M2B to load, M3 to vdd
set m2_fingers 32
set m2b_fingers 88
set m3_fingers 88
set cascode_width 2.5
set rl_count 4
set rl_length 6.0

# gate switches, both pairs in one nfet and one pfet diffusion, fingers of 5 um
set switch_n_fingers 40
set switch_p_fingers 128
set switch_width 5
set clamp_width 1

# bias
set mb1_strips 6
set mn3_strips 3
set rs_length 0.83
set rc_length 13.0
set rlevel_length 30.8
set rms_length 9
set rshift_length 150
set rshift_segments 3
set mirror_width 8
set mirror_fingers 16
set mirror_units {pref vsink pref vreplica vcas vbuf vbuf vbuf vbuf vbuf vbuf}
set follower_fingers 160
set follower_width 4
set cv_units 25
set cg_units 2
set cg_size 28.2
set cshift_units 3
set field_height 5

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

# m3 from an m2 shape at y up to an m4 one at a target y, over other m2 without touching it
proc rise {x y to} {
    via_at via2 $x $y
    rect m3 [expr {$x - 0.25}] [expr {min($y, $to) - 0.2}] [expr {$x + 0.25}] [expr {max($y, $to) + 0.25}]
    via_at via3 $x $to
}

# to an m2 line at a y, or {m4 y} for an m4 rail
proc route {x y to} {
    if {[llength $to] == 2} {rise $x $y [lindex $to 1]} else {link $x $y $to}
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
    route [diff_x $name [expr {$nf % 2 ? $nf : $nf - 1}]] $dy $drain_to

    # ring, with the source tied into it or taken out on the right
    ring_tap $name -1 [lindex $sband 0] [lindex $sband 1] 3
    link [expr {$x - $ringx}] $sy $ring_to
    set sx [diff_x $name 0]
    if {$tie} {
        rect m2 [expr {$x - $ringx}] [expr {$y + [lindex $sband 0]}] $sx [expr {$y + [lindex $sband 1]}]
    } else {
        set ox [expr {$x + $ringx + 0.5}]
        rect m2 $sx [expr {$y + [lindex $sband 0]}] [expr {$ox + 0.2}] [expr {$y + [lindex $sband 1]}]
        if {$source_to ne ""} {route $ox $sy $source_to}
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

# rows, the right edge and the vss riser beside it
set y_bias 9.5
set y_cascode 22.5
set y_switch 34.5
set y_mirror 61.7
set y_follower 71.6
set y_field 79.0
set right 254.0
set riser [expr {$right - 1.0}]

# routing channel above the switch row
set left_end 96.6
rect m2 $left_end 40.2 $right 41.7
set track(vdd) 40.95
set y 42.1
foreach net {load lowgain lowgain_inverted lowgain_buffered switch_low switch_high iref pref vcas vsink vbuf vreplica vshift nlevel} {
    rect m2 $left_end $y $right [expr {$y + 0.5}]
    set track($net) [expr {$y + 0.25}]
    set y [expr {$y + 0.85}]
}
rect m2 $left_end $y $right [expr {$y + 1.5}]
set track(vss) [expr {$y + 0.75}]

# tracks under the bias row, and the vss riser
rect m2 134.5 0.8 200.0 1.3
rect m2 134.5 1.7 200.0 2.2
rect m2 134.5 2.7 $right 3.7
array set low {nmir 1.05 ncopy 1.95 vss 3.2}
rect m3 [expr {$riser - 0.4}] 2.7 [expr {$riser + 0.4}] [expr {$track(vss) + 0.75}]
via_at via2 $riser $low(vss)
via_at via2 $riser $track(vss)

# standby, enabled and enable lines below them, over the standby row
rect m2 190.7 -0.1 $right 0.4
rect m2 186.9 -1.0 232.5 -0.5
rect m2 217.9 -1.9 $right -1.4
array set low {standby 0.15 enabled -0.75 enable -1.65 vdd -8.8}
set y_standby -5.2

# input DC block, three columns by the rfin pin; bottom plates joined in m3 on rfin
set cb_columns 3
set cb_pitch [expr {$cb_size + 3.06}]
for {set i 0} {$i < $cb_columns} {incr i} {
    mim cb$i $cb_size [expr {$cb_units / $cb_columns}] [expr {15.7 + $i * $cb_pitch}] 32.2
}
lassign [mim_plate cb0] cbx1 cby1
lassign [mim_plate cb[expr {$cb_columns - 1}]] - - cbx2 cby2
rect m3 $cbx1 $cby1 $cbx2 $cby2

# top plates run down past the bottom plates and up through via4 to the m5 feed
# to M1's spine; a via4 can't sit on the plate, which is all via3
set feed_bottom -8.6
set feed_top -2.6
set feed_height 12.6
for {set i 0} {$i < $cb_columns} {incr i} {
    set cx [expr {15.7 + $i * $cb_pitch}]
    rect m4 [expr {$cx - 14.785}] $feed_bottom [expr {$cx + 13.325}] 2.5
    via via4 [expr {$cx - 14.6}] [expr {$feed_bottom + 0.2}] [expr {$cx + 13.1}] [expr {$feed_top - 0.2}]
}

# input device: rows on one pitch, each row's gate lines shared with its neighbours
set x_m1 118.5
set row_pitch 4.82
set y_rows {}
set gate_lines {}
for {set i 0} {$i < $m1_rows} {incr i} {
    lappend y_rows [expr {-1.5 + $i * $row_pitch}]
    lappend gate_lines [expr {-1.5 + ($i - 0.5) * $row_pitch}]
}
lappend gate_lines [expr {-1.5 + ($m1_rows - 0.5) * $row_pitch}]
set bands {deg {-1.06 -0.1} casc {0.1 1.06}}
set nets {}
for {set k 0} {$k <= $m1_fingers} {incr k} {lappend nets [expr {$k % 2 ? "casc" : "deg"}]}
set i 0
foreach y $y_rows {
    set row m1[lindex {a b c d e f} $i]
    mos $row nfet $x_m1 $y $m1_width 0.15 $m1_fingers $dummy_room
    straps $row $nets $bands
    gates $row [lrepeat $m1_fingers gate] {gate 1.95}
    dummy $row -1
    dummy $row 1
    incr i
}
set m1_ring [dict get $dev(m1a) ringx]

# gate lines 2 um wide in m2, strapped in m3 through via2 along their length
set line_x1 [expr {[finger_x m1a 0] - 0.25}]
set line_x2 [expr {[finger_x m1a [expr {$m1_fingers - 1}]] + 0.25}]
foreach ly $gate_lines {
    rect m2 $line_x1 [expr {$ly - 0.7}] $line_x2 [expr {$ly + 0.7}]
    rect m3 $line_x1 [expr {$ly - 1.0}] $line_x2 [expr {$ly + 1.0}]
    via via2 $line_x1 [expr {$ly - 0.45}] $line_x2 [expr {$ly + 0.45}]
}

# spine in m4 at the middle, via3 into every strap and via4 from the m5 feed between them
set spine 1.95
rect m4 [expr {$x_m1 - $spine}] [expr {[lindex $gate_lines 0] - 0.92}] \
    [expr {$x_m1 + $spine}] [expr {[lindex $gate_lines end] + 0.92}]
foreach ly $gate_lines {
    via via3 [expr {$x_m1 - $spine + 0.05}] [expr {$ly - 0.9}] [expr {$x_m1 + $spine - 0.05}] [expr {$ly + 0.9}]
}
foreach y $y_rows {
    via via4 [expr {$x_m1 - $spine}] [expr {$y - 1.4}] [expr {$x_m1 + $spine}] [expr {$y + 1.4}]
}

# feed narrows past the left deg column, which it has to cross
set feed_step 99.6
rect m5 [expr {$cbx1 + 0.4}] $feed_bottom $feed_step [expr {$feed_bottom + $feed_height}]
rect m5 $feed_step $feed_bottom [expr {$x_m1 + $spine + 0.12}] $feed_top
rect m5 [expr {$x_m1 - $spine - 0.12}] $feed_bottom [expr {$x_m1 + $spine + 0.12}] [expr {[lindex $y_rows end] + 1.52}]

# source and drain columns in m4 at the ends of the rows, clear of the gate straps;
# deg at both ends, casc at the left end only, each tapped on every row's bus
set y_low [lindex $y_rows 0]
set y_high [lindex $y_rows end]
set end_left [expr {[diff_x m1a 0] - 0.13}]
set end_right [expr {[diff_x m1a $m1_fingers] + 0.13}]
set deg_bars [list [expr {$x_m1 - 16.9}] [expr {$x_m1 + 15.25}]]
set deg_halves {1.2 0.7}
set deg_taps {1.1 0.6}
set casc_bars [list [expr {$x_m1 - 15.2}]]
foreach y $y_rows {
    lassign [dict get $bands deg] b1 b2
    foreach bx $deg_bars h $deg_taps {
        set tx [expr {$bx - 0.1}]
        via via2 [expr {$tx - $h}] [expr {$y + $b1 + 0.06}] [expr {$tx + $h}] [expr {$y + $b2 - 0.06}]
        via via3 [expr {$tx - $h}] [expr {$y + $b1 + 0.06}] [expr {$tx + $h}] [expr {$y + $b2 - 0.06}]
    }
    rect m2 [expr {[lindex $deg_bars 0] - 1.2}] [expr {$y + $b1}] $end_left [expr {$y + $b2}]
    rect m2 $end_right [expr {$y + $b1}] [expr {[lindex $deg_bars 1] + 0.5}] [expr {$y + $b2}]
    lassign [dict get $bands casc] b1 b2
    set bx [lindex $casc_bars 0]
    via via2 [expr {$bx - 0.16}] [expr {$y + $b1 + 0.06}] [expr {$bx + 0.16}] [expr {$y + $b2 - 0.06}]
    via via3 [expr {$bx - 0.16}] [expr {$y + $b1 + 0.06}] [expr {$bx + 0.16}] [expr {$y + $b2 - 0.06}]
    rect m2 [expr {$bx - 0.16}] [expr {$y + $b1}] [expr {[diff_x m1a 1] + 0.13}] [expr {$y + $b2}]
}

# deg columns down to a collector below the feed, which carries the deg pin
set collector {-15.0 -9.0}
foreach bx $deg_bars h $deg_halves {
    rect m4 [expr {$bx - $h}] [lindex $collector 0] [expr {$bx + $h}] [expr {$y_high - 0.09}]
}
rect m4 [expr {[lindex $deg_bars 0] - [lindex $deg_halves 0]}] [lindex $collector 0] \
    [expr {[lindex $deg_bars 1] + [lindex $deg_halves 1]}] [lindex $collector 1]

# gate feed from iref, beside the DC block, down onto the m5 feed
resistor rfeed 0.69 $rfeed_length 96.5 32.0
res_tap rfeed -1 3
res_tap rfeed 1 2
lassign [res_end rfeed 1] fx fy
rect m2 $fx [expr {$fy - 0.3}] 101.4 [expr {$fy + 0.3}]
link 101.2 $fy $track(iref)

# drop the bottom end onto the feed, so that no gate m3 crosses the left deg column
lassign [res_end rfeed -1] fx fy
set drop [expr {$feed_bottom + $feed_height - 1.0}]
rect m3 [expr {$fx - 0.3}] [expr {$drop - 0.3}] [expr {$fx + 0.3}] $fy
via_at via3 $fx $drop
via_at via4 $fx $drop

# bias mirror device in row c and its copy in row d, each between dummies beside M1
set iref_line [lindex $gate_lines end]
set iref_ys {}
foreach {name row fingers drain source} [list mb1 2 $mb1_fingers nmir nsrc mn3 3 $mn3_fingers ncopy ncs] {
    set y [lindex $y_rows $row]
    set x [expr {$x_m1 + $m1_ring + 1.0 + $fingers * 0.24 + 0.145 + $dummy_room}]
    mos $name nfet $x $y $m1_width 0.15 $fingers $dummy_room
    set ref_nets {}
    for {set k 0} {$k <= $fingers} {incr k} {lappend ref_nets [expr {$k % 2 ? $drain : $source}]}
    straps $name $ref_nets [dict create $drain [dict get $bands deg] $source [dict get $bands casc]]
    gates $name [lrepeat $fingers iref] {iref 1.6}
    dummy $name -1
    dummy $name 1
    foreach s {-1 1} {
        set ly [expr {$y + $s * 1.6}]
        rect m2 134.65 [expr {$ly - 0.25}] [finger_x $name 1] [expr {$ly + 0.25}]
        lappend iref_ys $ly
    }
    # sources out on the right in m2
    rect m2 [diff_x $name $fingers] [expr {$y + 0.1}] [expr {$name eq "mb1" ? 144.0 : 145.6}] [expr {$y + 1.06}]
}
rect m2 134.65 [expr {$iref_line - 0.25}] 203.5 [expr {$iref_line + 0.25}]
link 134.9 {*}$iref_ys $iref_line

# drains down to their tracks, sources over to the degeneration strips
set yc [lindex $y_rows 2]
set yd [lindex $y_rows 3]
link [diff_x mb1 [expr {$mb1_fingers - 1}]] [expr {$yc - 0.58}] $low(nmir)
rect m2 135.7 [expr {$yd - 1.06}] [diff_x mn3 1] [expr {$yd - 0.1}]
link 135.9 [expr {$yd - 0.58}] $low(ncopy)

# rings joined on m1: M1's rows at their sides, each reference device to M1 in its
# row; vss comes in on MB1's right side
foreach x [list [expr {$x_m1 - $m1_ring}] [expr {$x_m1 + $m1_ring}]] {
    rect m1 [expr {$x - 0.115}] [expr {$y_low - 1.885}] [expr {$x + 0.115}] [expr {$y_high + 1.885}]
}
foreach {name y} [list mb1 $yc mn3 $yd] {
    set left [expr {[dict get $dev($name) x] - [dict get $dev($name) ringx]}]
    rect m1 [expr {$x_m1 + $m1_ring}] [expr {$y - 0.3}] $left [expr {$y + 0.3}]
}
ring_tap mb1 1 -0.9 -0.3 3
link [expr {[dict get $dev(mb1) x] + [dict get $dev(mb1) ringx]}] [expr {$yc - 0.6}] $low(vss)

# copy degeneration in the bias row, its bar reaching up to MN3's source
for {set i 0} {$i < $mn3_strips} {incr i} {
    resistor rs$i 5.73 $rs_length [expr {148.0 + $i * 6.3}] $y_bias
    res_tap rs$i 1 2
    res_tap rs$i -1 2
}
set rs_top [lindex [res_end rs0 1] 1]
set rs_bottom [lindex [res_end rs0 -1] 1]
rect m2 145.1 [expr {$rs_top - 0.6}] 163.5 [expr {$rs_top + 2.8}]
rect m2 145.1 [expr {$rs_bottom - 0.6}] 163.5 [expr {$rs_bottom + 0.6}]

# mirror degeneration in the empty strip under the bias row, MB1's source
# dropped to it in m3 past its ring
set y_strips -4.0
for {set i 0} {$i < $mb1_strips} {incr i} {
    set name rs[expr {$mn3_strips + $i}]
    resistor $name 5.73 $rs_length [expr {146.0 + $i * 6.3}] $y_strips
    res_tap $name 1 2
    res_tap $name -1 2
}
set strips_top [lindex [res_end rs$mn3_strips 1] 1]
set strips_bottom [lindex [res_end rs$mn3_strips -1] 1]
set strips_right [expr {146.0 + ($mb1_strips - 1) * 6.3 + 2.9}]
rect m2 143.3 [expr {$strips_top - 0.6}] $strips_right [expr {$strips_top + 1.4}]
rect m2 145.1 [expr {$strips_bottom - 0.6}] $strips_right [expr {$strips_bottom + 0.6}]
link 143.7 [expr {$yc + 0.58}] [expr {$strips_top + 0.4}]

# both bottom bars to the vss track
link 151.15 $strips_bottom $low(vss) $rs_bottom
link 174.0 $strips_bottom $low(vss)

# cascodes on one diffusion, sources on casc; fingers pair on their drains and the
# pairs of M2, M2B and M3 are interleaved in proportion, an odd M3 finger last
set full [list m2 [expr {$m2_fingers / 2}] m2b [expr {$m2b_fingers / 2}] m3 [expr {$m3_fingers / 2}]]
set pairs [tcl::mathop::+ {*}[dict values $full]]
set owners {}
array set given {m2 0 m2b 0 m3 0}
for {set j 1} {$j <= $pairs} {incr j} {
    set most -1e9
    dict for {d n} $full {
        set due [expr {$j * double($n) / $pairs - $given($d)}]
        if {$due > $most} {set most $due; set best $d}
    }
    incr given($best)
    lappend owners $best
}
if {$m3_fingers % 2} {lappend owners m3}
set c_nf [expr {$m2_fingers + $m2b_fingers + $m3_fingers}]
set c_x [expr {100.9 + $c_nf * 0.24 + 0.145 + $dummy_room}]
mos cascode nfet $c_x $y_cascode $cascode_width 0.15 $c_nf $dummy_room
set nets {}
for {set d 0} {$d <= $c_nf} {incr d} {
    lappend nets [expr {$d % 2 == 0 ? "casc" : ([lindex $owners [expr {$d / 2}]] eq "m3" ? "vdd" : "load")}]
}
set gnets {}
for {set f 0} {$f < $c_nf} {incr f} {
    lappend gnets [dict get {m2 vcas m2b m2bgate m3 m3gate} [lindex $owners [expr {$f / 2}]]]
}
straps cascode $nets {casc {-1.2 -0.45} load {-0.27 0.27} vdd {0.45 1.2}}
gates cascode $gnets {vcas 2.75 m2bgate 3.55 m3gate 4.35}
dummy cascode -1
dummy cascode 1
set c_ring [dict get $dev(cascode) ringx]

# cascode gate lines full length, each net's pair joined at the right end, the
# joins placed between the clamps' columns that rise past them
foreach {net d jx} {vcas 2.75 204.6 m2bgate 3.55 206.45 m3gate 4.35 208.2} {
    foreach s {1 -1} {
        set ly [expr {$y_cascode + $s * $d}]
        rect m2 [expr {$c_x - $c_ring + 0.3}] [expr {$ly - 0.25}] [expr {$jx + 0.25}] [expr {$ly + 0.25}]
    }
    link $jx [expr {$y_cascode - $d}] [expr {$y_cascode + $d}]
    set line($net) [expr {$y_cascode + $d}]
}

# cascode ring to the input device's ring on m1
set cl [expr {$c_x - $c_ring}]
rect m1 [expr {$cl - 0.1}] [expr {$yc - 0.3}] [expr {$x_m1 - $m1_ring}] [expr {$yc + 0.3}]
rect m1 [expr {$cl - 0.1}] [expr {$yc - 0.3}] [expr {$cl + 0.1}] $y_cascode

# M1's drain columns up to the cascodes' sources
set casc_bus [expr {$y_cascode - 0.825}]
foreach bx $casc_bars {
    rect m4 [expr {$bx - 0.2}] [expr {$y_low + 0.09}] [expr {$bx + 0.2}] [expr {$casc_bus + 0.6}]
    via via2 [expr {$bx - 0.45}] [expr {$casc_bus - 0.25}] [expr {$bx + 0.45}] [expr {$casc_bus + 0.25}]
    via via3 [expr {$bx - 0.45}] [expr {$casc_bus - 0.25}] [expr {$bx + 0.45}] [expr {$casc_bus + 0.25}]
}

# vdd rail in m4 over the cascodes' vdd bus, down at the left to the channel; the
# rail is shifted up to clear the tops of M1's drain columns
set vdd_bus [expr {$y_cascode + 0.825}]
set vdd_rail [list m4 $vdd_bus]
rect m4 101.2 [expr {$vdd_bus - 0.5}] [expr {$right - 2.0}] [expr {$vdd_bus + 1.2}]
rect m4 101.2 [expr {$vdd_bus - 0.5}] 103.2 [expr {$track(vdd) + 0.75}]
riser 102.2 $track(vdd)
for {set x 105.0} {$x < $c_x + $c_ring - 1.0} {set x [expr {$x + 5.0}]} {riser $x $vdd_bus}

# vcas along the top of the bias row, up to the nfet switches
set vcas_low [expr {$y_bias + 4.9}]
rect m2 167.5 [expr {$vcas_low - 0.25}] 220.1 [expr {$vcas_low + 0.25}]

# bias cascodes, taken to the lines around them
small mb2 nfet 170.0 $y_bias 5 0.15 2 $vcas_low $iref_line $low(nmir) $low(vss) 0
small mn4 nfet 189.0 $y_bias 5 0.15 1 $vcas_low $track(pref) $low(ncopy) $low(vss) 0
small mc2 nfet 193.0 $y_bias 2.5 0.15 1 $vcas_low $vcas_low "" $low(vss) 0

# pull iref down in standby
small msi nfet 201.4 $y_bias 2 0.15 2 $low(standby) $iref_line - $low(vss)

# start-up device in two fingers past the clamps, iref carried out to it
rect m2 203.0 [expr {$iref_line - 0.25}] 215.9 [expr {$iref_line + 0.25}]
small msu nfet 218.0 $y_bias 5 0.5 2 $iref_line $vdd_rail $vcas_low $low(vss) 0

# replica resistor under the bias row, from MC2's source to MCS's drain
set rc_term [expr {($rc_length - 0.16) / 2 + 1.08}]
resistor rc 0.69 $rc_length [expr {193.0 + 1.29 + $rc_term}] 4.5 1
res_tap rc -1 2
res_tap rc 1 2
link [expr {193.0 + 1.29}] [expr {$y_bias - 0.535}] 4.5
lassign [res_end rc 1] rx ry

# open the replica leg in standby, RC's end carried over to the drain
small mcs nfet 212.8 $y_bias 5 0.15 2 $low(enabled) $ry - $low(vss)
rect m2 [expr {$rx - 0.3}] [expr {$ry - 0.25}] [expr {[diff_x mcs 1] + 0.2}] [expr {$ry + 0.25}]

# load strips right of the pfet switches, tops straight up into the vdd rail;
# bottoms on an m2 bar between the cascode and switch rows, dropped to the load bus.
# The strips sit 0.45 um above the bar because their contact heads reach 1 um past
# the tap, down to the nfet switches' gate pads.
set load_bar [expr {$y_cascode + 5.975}]
set rl_x 229.5
for {set i 0} {$i < $rl_count} {incr i} {
    set rx [expr {$rl_x + $i * 6.3}]
    resistor rl$i 5.73 $rl_length $rx [expr {$load_bar + 0.45 + ($rl_length - 0.16) / 2 + 1.08}]
    res_tap rl$i -1 2
    res_tap rl$i 1 2
    rect m2 [expr {$rx - 2.465}] [lindex [res_end rl$i 1] 1] [expr {$rx + 2.465}] 40.5
}
rect m2 107.5 [expr {$load_bar - 0.725}] [expr {$rx + 2.465}] [expr {$load_bar + 0.725}]
foreach x {108.0 132.0 178.0 194.0} {link $x $y_cascode $load_bar}
link 158.1 $y_cascode $load_bar $track(load)
link 136.7 $iref_line $track(iref)

# gate switches of M3 and M2B to vcas: nfets in the cascode row, pfets above on an
# n-well of their own on vcas; sources alternate between the two gates; a switch
# without tracks gets its gate lines from the other one
proc switches {name kind x y nf nearer farther {tracks 1}} {
    mos $name $kind $x $y $::switch_width 0.15 $nf
    set nets {}
    for {set d 0} {$d <= $nf} {incr d} {
        lappend nets [expr {$d % 2 == 0 ? "vcas" : (($d - 1) / 2 % 2 ? "m2bgate" : "m3gate")}]
    }
    set gnets {}
    for {set f 0} {$f < $nf} {incr f} {
        lappend gnets [expr {[lindex $nets [expr {$f | 1}]] eq "m3gate" ? $nearer : $farther}]
    }
    straps $name $nets {m3gate {-2.3 -1.35} m2bgate {-1.05 -0.1} vcas {0.3 2.3}}
    dict with ::dev($name) {}
    set d [expr {$ringy + 0.7}]
    gates $name $gnets [dict create $nearer $d $farther [expr {$d + 0.8}]]
    foreach net [list $nearer $farther] gd [list $d [expr {$d + 0.8}]] gx [list [expr {$x - $ringx - 1.0}] [expr {$x - $ringx - 2.0}]] {
        foreach s {1 -1} {
            rect m2 [expr {$gx - 0.25}] [expr {$y + $s * $gd - 0.25}] [finger_x $name [expr {$nf - 1}]] [expr {$y + $s * $gd + 0.25}]
        }
        set ys [list [expr {$y - $gd}] [expr {$y + $gd}]]
        if {$tracks} {lappend ys $::track($net)}
        link $gx {*}$ys
    }
}
array set bus [list m3gate [expr {$y_cascode - 1.825}] m2bgate [expr {$y_cascode - 0.575}] vcas [expr {$y_cascode + 1.3}]]
array set top_bus [list m3gate [expr {$y_switch - 1.825}] m2bgate [expr {$y_switch - 0.575}] vcas [expr {$y_switch + 1.3}]]
set swn_x 231.72
switches swn nfet $swn_x $y_cascode [expr {2 * $switch_n_fingers}] switch_high switch_low 0
switches swp pfet 163.5 $y_switch [expr {2 * $switch_p_fingers}] switch_low switch_high

# tie the nfets' gate lines up to the pfets'; the range logic's columns come down
# from the follower row left of the nfets, so they can't run to the channel there
set dn [expr {[dict get $dev(swn) ringy] + 0.7}]
set dp [expr {[dict get $dev(swp) ringy] + 0.7}]
link 216.7 [expr {$y_cascode + $dn + 0.8}] [expr {$y_switch - $dp}]
link 218.5 [expr {$y_cascode + $dn}] [expr {$y_switch - $dp - 0.8}]
foreach {net xs} {m3gate {106.0 118.0 130.0 142.0} m2bgate {110.0 122.0 134.0 146.0} vcas {114.0 126.0 138.0 150.0}} {
    foreach x $xs {link $x $top_bus($net) $line($net)}
}
foreach {net xs} {m3gate {213.5 222.0} m2bgate {215.0 223.5} vcas {220.5}} {
    foreach x $xs {link $x $bus($net) $top_bus($net)}
}
link 191.0 $vcas_low $top_bus(vcas)

# the nfets' gate buses carried left over the cascode joins to the clamps' drains
set sl [expr {$swn_x - [dict get $dev(swn) ringx]}]
rect m2 205.3 [expr {$bus(m3gate) - 0.475}] [expr {$sl + 2.5}] [expr {$bus(m3gate) + 0.475}]
rect m2 208.8 [expr {$bus(m2bgate) - 0.475}] [expr {$sl + 2.5}] [expr {$bus(m2bgate) + 0.475}]
link 135.0 $top_bus(vcas) $track(vcas)

# the pfets' ring on vcas, the nfets' ring to vss
set r [dict get $dev(swp) ringx]
ring_tap swp -1 0.3 2.3 2
ring_tap swp 1 0.3 2.3 2
rect m2 [expr {163.5 - $r}] [expr {$y_switch + 0.3}] [expr {163.5 + $r}] [expr {$y_switch + 2.3}]
set r [dict get $dev(swn) ringx]
ring_tap swn 1 -0.3 0.3 3
link [expr {$swn_x + $r}] $y_cascode $low(vss)

# gate clamps to vss, in the bias row under the nfet switches
small moff nfet 205.5 $y_bias $clamp_width 0.15 1 $track(switch_low) $bus(m3gate) - $low(vss)
small moff2 nfet 209.0 $y_bias $clamp_width 0.15 1 $track(switch_high) $bus(m2bgate) - $low(vss)

# range logic: nfets at the end of the bias row, pfets at the end of the follower row
small mn1 nfet 229.5 $y_bias 0.65 0.15 1 $track(lowgain) $track(lowgain_inverted) - $low(vss)
small mn2 nfet 233.5 $y_bias 2 0.15 1 $track(lowgain_inverted) $track(lowgain_buffered) - $low(vss)
small mn3s nfet 237.7 $y_bias 4 0.15 2 $track(lowgain_buffered) $track(switch_low) - $low(vss)
small mn4s nfet 241.9 $y_bias 4 0.15 2 $track(switch_low) $track(switch_high) - $low(vss)
small mp1 pfet 211.5 $y_follower 1 0.15 1 $track(lowgain) $track(lowgain_inverted) - $track(vdd)
small mp2 pfet 215.5 $y_follower 4 0.15 1 $track(lowgain_inverted) $track(lowgain_buffered) - $track(vdd)
small mp3s pfet 220.5 $y_follower 4 0.15 4 $track(lowgain_buffered) $track(switch_low) - $track(vdd)
small mp4s pfet 226.0 $y_follower 4 0.15 4 $track(switch_low) $track(switch_high) - $track(vdd)

# pull vsink down in standby, past the range logic
small mvs nfet 246.5 $y_bias 1 0.15 1 $low(standby) $track(vsink) - $low(vss)

# standby row: the enable chain, the pref pull-up under MN4 and the vcas hold under
# MC2, whose drain straps they reach from below
set drain_strap [expr {$y_bias + 0.545}]
small mpu pfet 189.0 $y_standby 2 0.15 1 $low(enabled) $drain_strap - $low(vdd)
# MHV's drain is taken up to vcas and its source down to vdd, clear of RC's tap above
small mhv nfet 193.0 $y_standby 1 0.15 1 $low(standby) $drain_strap $low(vdd) $low(vss) 0
small men1 nfet 220.0 $y_standby 0.65 0.15 1 $low(enable) $low(standby) - $low(vss)
small mep1 pfet 224.0 $y_standby 1 0.15 1 $low(enable) $low(standby) - $low(vdd)
small men2 nfet 228.0 $y_standby 1 0.15 1 $low(standby) $low(enabled) - $low(vss)
small mep2 pfet 232.0 $y_standby 2 0.15 1 $low(standby) $low(enabled) - $low(vdd)

# vdd line under the row, fed from the rail in m4
rect m2 187.9 [expr {$low(vdd) - 0.25}] 236.3 [expr {$low(vdd) + 0.25}]
riser 236.0 $low(vdd)
rect m4 235.5 [expr {$low(vdd) - 0.25}] 236.5 $vdd_bus

# sink, follower and shift replicas at the left of the mirror row
set y_nms [expr {$y_mirror + 4.2}]
set y_ms_vss [expr {$y_nms + 1.0}]
small ms nfet 104.5 $y_mirror 2 0.2 1 $track(vsink) $track(vsink) $y_nms $track(vss) 0
small mr nfet 108.7 $y_mirror 2 0.15 2 $track(vreplica) $track(vreplica) $track(nlevel) $track(vss) 0

# lay MS's source strip along x over the DC block, nms at its right end and vss
# at its left end, taken back to MS's ring over the nms line
resistor rms 0.69 $rms_length 87.5 $y_nms 1
res_tap rms -1 2
res_tap rms 1 2
lassign [res_end rms 1] ex ey
rect m2 [expr {$ex - 0.6}] [expr {$ey - 0.2}] [expr {104.5 + [dict get $dev(ms) ringx] + 0.7}] [expr {$ey + 0.2}]
lassign [res_end rms -1] ex ey
set ms_ring [expr {104.5 - [dict get $dev(ms) ringx]}]
rect m2 [expr {$ex - 0.2}] [expr {$ey - 0.2}] [expr {$ex + 0.2}] [expr {$y_ms_vss + 0.2}]
rect m2 [expr {$ex - 0.2}] [expr {$y_ms_vss - 0.2}] [expr {$ms_ring + 0.2}] [expr {$y_ms_vss + 0.2}]
link $ms_ring [expr {$y_mirror - 0.53}] $y_ms_vss
small xpr pfet 114.6 $y_mirror 4 0.35 4 $track(vshift) $track(vshift) - $track(vreplica)

# pfet mirror, units interleaved by drain pair, dummies on vdd
set units [llength $mirror_units]
set mirror_pairs [expr {$units * $mirror_fingers / 2}]
set mirror_nf [expr {2 * $mirror_pairs + 2}]
set x_mirror [expr {118.0 + $mirror_nf * 0.32 + 0.57 + 0.27}]
mos mirror pfet $x_mirror $y_mirror $mirror_width 0.35 $mirror_nf
set nets vdd
for {set j 1} {$j <= $mirror_pairs} {incr j} {
    lappend nets vdd [lindex $mirror_units [expr {($j - 1) % $units}]]
}
lappend nets vdd vdd
straps mirror $nets {vdd {-3.75 -2.85} pref {-2.55 -1.65} vsink {-1.35 -0.45} vreplica {-0.15 0.75} vcas {1.05 1.95} vbuf {2.25 3.15}}
gates mirror [list {} {*}[lrepeat [expr {$mirror_nf - 2}] pref] {}] {pref 5.53}
dummy_finger mirror 0
dummy_finger mirror [expr {$mirror_nf - 1}]
set r [dict get $dev(mirror) ringx]
ring_tap mirror -1 -3.75 -2.85 2
ring_tap mirror 1 -3.75 -2.85 2
rect m2 [expr {$x_mirror - $r}] [expr {$y_mirror - 3.75}] [expr {$x_mirror + $r}] [expr {$y_mirror - 2.85}]
set gx [expr {$x_mirror - $r - 1.0}]
foreach s {1 -1} {
    rect m2 [expr {$gx - 0.25}] [expr {$y_mirror + $s * 5.53 - 0.25}] [finger_x mirror 2] [expr {$y_mirror + $s * 5.53 + 0.25}]
}
link $gx [expr {$y_mirror - 5.53}] [expr {$y_mirror + 5.53}] $track(pref)
foreach {x net y} {125.0 vdd -3.3 167.0 vdd -3.3 130.0 pref -2.1 140.0 vsink -0.9 145.0 vreplica 0.3 150.0 vcas 1.5 155.0 vbuf 2.7 175.0 vbuf 2.7} {
    link $x [expr {$y_mirror + $y}] $track($net)
}

# vbuf follower on an n-well of its own on vbuf, gate column on its right
mos xmf pfet [expr {101.6 + $follower_fingers * 0.32 + 0.84}] $y_follower $follower_width 0.35 $follower_fingers
dict with dev(xmf) {}
set nets {}
for {set k 0} {$k <= $nf} {incr k} {lappend nets [expr {$k % 2 ? "vss" : "vbuf"}]}
straps xmf $nets {vbuf {-1.9 -0.2} vss {0.2 1.9}}
gates xmf [lrepeat $nf vshift] [dict create vshift [expr {$ringy + 0.7}]]
set gx [expr {$x + $ringx + 1.0}]
foreach s {1 -1} {
    rect m2 [finger_x xmf 0] [expr {$y + $s * ($ringy + 0.7) - 0.25}] [expr {$gx + 0.25}] [expr {$y + $s * ($ringy + 0.7) + 0.25}]
}
link $gx [expr {$y - $ringy - 0.7}] [expr {$y + $ringy + 0.7}] $track(vshift)
ring_tap xmf -1 -1.9 -0.2 2
ring_tap xmf 1 -1.9 -0.2 2
rect m2 [expr {$x - $ringx}] [expr {$y - 1.9}] [expr {$x + $ringx}] [expr {$y - 0.2}]
foreach {lx net ly} {135.0 vss 1.05 195.0 vss 1.05 185.0 vbuf -1.05 120.0 vbuf -1.05} {
    link $lx [expr {$y_follower + $ly}] $track($net)
}

# shift and level resistors over the DC block, in segments along x
set seg [expr {$rshift_length / $rshift_segments}]
for {set i 0} {$i < $rshift_segments} {incr i} {
    resistor rshift$i 0.69 $seg 30.0 [expr {64.0 + 2.5 * $i}] 1
    res_tap rshift$i -1 2
    res_tap rshift$i 1 2
    if {$i > 0} {
        set s [expr {$i % 2 ? 1 : -1}]
        lassign [res_end rshift$i $s] ex ey
        rect m2 [expr {$ex - 0.19}] [expr {$ey - 2.5}] [expr {$ex + 0.19}] $ey
    }
}
# keep its left end under the first shift segment's
resistor rlevel 0.69 $rlevel_length [expr {30.0 - ($seg - $rlevel_length) / 2}] [expr {64.0 + 2.5 * $rshift_segments}] 1
res_tap rlevel -1 2
res_tap rlevel 1 2
lassign [res_end rshift0 -1] vx vy
lassign [res_end rlevel -1] - ly
link $vx $vy $ly
rect m3 [expr {$vx - 0.2}] $ly [expr {$vx + 0.2}] [expr {$y_field + 0.5}]
lassign [res_end rshift[expr {$rshift_segments - 1}] [expr {$rshift_segments % 2 ? 1 : -1}]] ex ey
rect m2 $ex [expr {$ey - 0.2}] 98.4 [expr {$ey + 0.2}]
link 98.2 $ey $track(vshift)
lassign [res_end rlevel 1] ex ey
rect m2 $ex [expr {$ey - 0.2}] 97.2 [expr {$ey + 0.2}]
link 97.0 $ey $track(nlevel)

# decoupling field: columns of units bottoms on vss; a cell at a column's foot reaches
# its track in m4, one stacked above it goes down in m5
set cells {}
for {set left $cv_units} {$left > 0} {incr left -$field_height} {
    lappend cells [list vcas [expr {min($left, $field_height)}] 30]
}
lappend cells [list vshift $cshift_units 30] {vsink 1 30} [list iref $cg_units $cg_size] {vbuf 1 30}
set column -1
set used $field_height
set vcas_feet {}
foreach c $cells {
    lassign $c net units size
    if {$used + $units > $field_height} {
        incr column
        set used 0
        set plate $y_field
    }
    set cx [expr {16.0 + $column * 33.06}]
    set name field$column$used
    mim $name $size $units $cx [expr {$plate - 0.6 + $units * ($size + 1.6) / 2.0}]
    set sx [expr {$cx - 0.73}]
    if {$used == 0 && $net eq "vcas"} {
        mim_top $name -1 77.0
        lappend vcas_feet $sx
    } elseif {$used == 0} {
        # iref drops clear of the inverters' columns
        set dx [expr {$net eq "iref" ? 216.8 : $sx}]
        mim_top $name -1 76.0
        rect m4 [expr {min($sx, $dx) - 0.26}] 76.0 [expr {max($sx, $dx) + 0.26}] 76.52
        rect m4 [expr {$dx - 0.26}] $track($net) [expr {$dx + 0.26}] 76.52
        riser $dx $track($net)
    } else {
        rect m3 [expr {$cx - $size / 2.0 - 0.93}] [expr {$plate - 2.6}] [expr {$cx + $size / 2.0 + 0.93}] [expr {$plate + 0.2}]
        # out of the top of the cell, down in m5, then m4 to the track
        set dx [expr {$net eq "vbuf" ? $right - 11.0 : $cx + 8.0}]
        set vy [expr {$plate + $size + 2.7}]
        mim_top $name 1 [expr {$vy + 0.6}]
        rect m4 [expr {$sx - 0.6}] [expr {$vy - 0.6}] [expr {$sx + 0.6}] [expr {$vy + 0.6}]
        via_at via4 $sx $vy
        rect m5 [expr {$sx - 0.8}] [expr {$vy + 0.8}] [expr {$dx + 0.8}] [expr {$vy - 0.8}]
        rect m5 [expr {$dx - 0.8}] 75.7 [expr {$dx + 0.8}] $vy
        via_at via4 $dx 76.5
        rect m4 [expr {$dx - 0.3}] $track($net) [expr {$dx + 0.3}] 76.5
        riser $dx $track($net)
    }
    set plate [expr {$plate + $units * ($size + 1.6) + 1.2}]
    incr used $units
}

# bottom plates joined along the field's foot, the vcas bar and trunk, the vss drop
rect m3 0.07 $y_field [expr {$right - 5.0}] [expr {$y_field + 28.4}]
rect m4 [expr {[lindex $vcas_feet 0] - 0.26}] 77.0 [expr {max(104.4, [lindex $vcas_feet end] + 0.26)}] 77.8
rect m4 103.6 $track(vcas) 104.4 77.8
riser 104.0 $track(vcas)
rect m3 [expr {$right - 6.0}] [expr {$track(vss) - 0.6}] [expr {$right - 5.0}] [expr {$y_field + 1.0}]
via via2 [expr {$right - 5.9}] [expr {$track(vss) - 0.6}] [expr {$right - 5.1}] [expr {$track(vss) + 0.6}]

# pins
pin rfin m3 [expr {$cbx1 + 0.1}] [expr {$cby1 + 0.1}] [expr {$cbx1 + 1.1}] [expr {$cby1 + 1.1}]
pin deg m4 [expr {$x_m1 - 0.5}] [lindex $collector 0] [expr {$x_m1 + 0.5}] [expr {[lindex $collector 0] + 1.0}]
foreach net {load vdd lowgain iref vsink vbuf vss} {
    pin $net m2 [expr {$right - 1.0}] [expr {$track($net) - 0.25}] $right [expr {$track($net) + 0.25}]
}
foreach net {enable standby} {
    pin $net m2 [expr {$right - 1.0}] [expr {$low($net) - 0.25}] $right [expr {$low($net) + 0.25}]
}

# save
gds write build/layout/lna_core.gds
quit -noprompt
