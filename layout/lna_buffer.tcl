# Lichen-RX buffer layout

# follower and sink, fingers of 2 um
set m5_fingers 56
set m6_fingers 40
set finger_width 2
set m5_length 0.15
set m6_length 0.2

# sink degeneration, strips in parallel under the device row
set rd_count 30
set rd_length 9
set rd_pitch 2.0

# coupling capacitor and gate bias
set cc_size 22
set rb_count 2
set rb_length 4.8
set rb_pitch 2.0

set top lna_buffer

# draw on the 5 nm grid, sizes in um
proc g {v} {format %.3f [expr {round($v * 200.0) / 200.0}]}

proc rect {layer x1 y1 x2 y2} {
    box values [g [expr {min($x1, $x2)}]]um [g [expr {min($y1, $y2)}]]um \
        [g [expr {max($x1, $x2)}]]um [g [expr {max($y1, $y2)}]]um
    paint $layer
}

# vias with their metals grown around them, x and y margins below and above
array set lower {via1 m1 via2 m2 via3 m3}
array set upper {via1 m2 via2 m3 via3 m4}
array set cut {via1 0.26 via2 0.28 via3 0.32}
array set margin {via1 {0 0.06 0 0.06} via2 {0 0.06 0.03 0.03} via3 {0.06 0 0.01 0.01}}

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
    load ${::top}_$name
    box values 0 0 0 0
    sky130::${generator}_draw [dict merge [sky130::${generator}_defaults] $params]
    load $::top
    box values 0 0 0 0
    getcell ${::top}_$name child 0 0 parent [g $x]um [g $y]um
}

# pitch, pads and ring of a MOS with a guard ring
proc shape {kind w l nf xguard} {
    set leff [expr {$nf > 1 && $l < 0.185 ? 0.185 : $l}]
    set half [expr {ceil(($leff / 2 + 0.29) * 200 - 1e-6) / 200.0}]
    set pad [expr {$w / 2.0 + ($kind eq "pfet" ? 0.32 : 0.275)}]
    dict create w $w l $l nf $nf pitch [expr {2 * $half - 0.29}] pad $pad \
        padw [expr {(max($l - 0.16, 0.17) + 0.12) / 2}] \
        ringx [expr {$nf * (2 * $half - 0.29) / 2 + 0.145 + $xguard}] ringy [expr {$pad + 0.51}]
}

# MOS with a guard ring, metal on the ring's sides only
proc mos {name kind x y w l nf {xguard 0.425}} {
    cell $name sky130_fd_pr__${kind}_01v8 \
        [list w $w l $l nf $nf guard 1 viagl 100 viagr 100 set_x_to_guard $xguard] $x $y
    set ::dev($name) [dict merge [shape $kind $w $l $nf $xguard] [dict create x $x y $y]]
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
proc gates {name nets lines} {
    dict with ::dev($name) {}
    set k 0
    foreach net $nets {
        if {[dict exists $lines $net]} {
            set fx [finger_x $name $k]
            foreach s [pad_sides $name $k] {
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
    set dx [expr {$x + $side * ($nf * $pitch / 2 + 0.79 + max(0, ($l - 0.15) / 2))}]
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

# high-resistance poly strip along y, terminals at its ends
proc resistor {name l x y} {
    cell $name sky130_fd_pr__res_high_po_0p69 [list l $l guard 0] $x $y
    set ::dev($name) [dict create x $x y $y term [expr {($l - 0.16) / 2 + 1.08}]]
}

proc res_end {name s} {
    dict with ::dev($name) {list $x [expr {$y + $s * $term}]}
}

# terminal of a resistor, 1 top and -1 bottom, up to m2
proc res_tap {name s} {
    lassign [res_end $name $s] tx ty
    via via1 [expr {$tx - 0.15}] [expr {$ty - 0.6}] [expr {$tx + 0.15}] [expr {$ty + 0.6}]
}

# m3 between m2 shapes at the listed y, vias at each
proc link {x args} {
    foreach y $args {via_at via2 $x $y}
    rect m3 [expr {$x - 0.2}] [tcl::mathfunc::min {*}$args] [expr {$x + 0.2}] [tcl::mathfunc::max {*}$args]
}

# one MIM unit; the top plate's stub runs from inside the unit, down (-1) or up (1), to a y
proc mim {name size x y} {
    cell $name sky130_fd_pr__cap_mim_m3_1 [list w $size l $size nx 1 ny 1] $x $y
    set ::dev($name) [dict create x $x y $y size $size reach [expr {($size + 1.6) / 2}]]
}

proc mim_top {name s to} {
    dict with ::dev($name) {}
    rect m4 [expr {$x - 0.99}] [expr {$y + $s * ($reach - 2.0)}] [expr {$x - 0.47}] $to
}

proc mim_plate {name} {
    dict with ::dev($name) {}
    list [expr {$x - $size / 2.0 - 0.93}] [expr {$y - $reach + 0.6}] \
        [expr {$x + $size / 2.0 + 0.93}] [expr {$y + $reach - 0.6}]
}

# small nfet routed to m2 lines at the given y: gate from a column on its left, drain
# from its right strip, source into the ring
proc small {name x y w gate_to drain_to ring_to} {
    mos $name nfet $x $y $w 0.15 1
    dict with ::dev($name) {}
    straps $name {s d} {s {-0.19 0.19} d {-0.19 0.19}}

    # gate lines joined in a column left of the ring
    set gd [expr {$ringy + 0.7}]
    set gx [expr {$x - $ringx - 1.0}]
    gates $name g [dict create g $gd]
    foreach s {1 -1} {
        rect m2 [expr {$gx - 0.25}] [expr {$y + $s * $gd - 0.25}] $x [expr {$y + $s * $gd + 0.25}]
    }
    link $gx [expr {$y - $gd}] [expr {$y + $gd}] $gate_to

    # drain, and the source tied into the ring
    link [diff_x $name 1] $y $drain_to
    ring_tap $name -1 -0.19 0.19 3
    link [expr {$x - $ringx}] $y $ring_to
    rect m2 [expr {$x - $ringx}] [expr {$y - 0.19}] [diff_x $name 0] [expr {$y + 0.19}]
}

proc pin {name layer x1 y1 x2 y2} {
    rect $layer $x1 $y1 $x2 $y2
    label $name c $layer
    port make
}

load $top

# device row, the sink left of the follower, rings 1 um apart
set y_row 4.0
# a longer dummy needs as much more room on each side
set m6_room [expr {$dummy_room + max(0, $m6_length - 0.15)}]
set m6_ring [dict get [shape nfet $finger_width $m6_length $m6_fingers $m6_room] ringx]
set m5_ring [dict get [shape nfet $finger_width $m5_length $m5_fingers $dummy_room] ringx]
set x6 [expr {$m6_ring + 1.4}]
set x5 [expr {$x6 + $m6_ring + 1.0 + $m5_ring}]
set rd_x 2.5
set right [expr {max($x5 + $m5_ring + 2.0, $rd_x + ($rd_count - 1) * $rd_pitch + 1.5)}]
set gate_line [expr {$finger_width / 2.0 + 0.275 + 0.51 + 0.7}]
set y_fgate [expr {$y_row + 4.0}]

# sink between dummies on their own diffusion, sources outermost on nsink
mos m6 nfet $x6 $y_row $finger_width $m6_length $m6_fingers $m6_room
set nets {}
for {set k 0} {$k <= $m6_fingers} {incr k} {lappend nets [expr {$k % 2 ? "out" : "nsink"}]}
straps m6 $nets {out {0.3 0.9} nsink {-0.9 -0.3}}
gates m6 [lrepeat $m6_fingers vsink] [dict create vsink $gate_line]
dummy m6 -1
dummy m6 1

# sink gate column on the left
set gx [expr {$x6 - $m6_ring - 1.0}]
foreach s {1 -1} {
    rect m2 [expr {$gx - 0.25}] [expr {$y_row + $s * $gate_line - 0.25}] \
        [finger_x m6 [expr {$m6_fingers - 1}]] [expr {$y_row + $s * $gate_line + 0.25}]
}
link $gx [expr {$y_row - $gate_line}] [expr {$y_row + $gate_line}]

# degeneration strips below the row, nsink on top and vss at the bottom
set y_nsink -1.0
for {set i 0} {$i < $rd_count} {incr i} {
    resistor rd$i $rd_length [expr {$rd_x + $i * $rd_pitch}] [expr {$y_nsink - ($rd_length - 0.16) / 2 - 1.08}]
    res_tap rd$i -1
    res_tap rd$i 1
}
set y_vss [lindex [res_end rd0 -1] 1]
set rd_end [expr {$rd_x + ($rd_count - 1) * $rd_pitch}]
rect m2 [expr {$rd_x - 0.3}] [expr {$y_nsink - 0.3}] [expr {$rd_end + 0.3}] [expr {$y_nsink + 0.3}]
rect m2 0 [expr {$y_vss - 0.3}] [expr {$rd_end + 0.3}] [expr {$y_vss + 0.3}]

# nsink bus down to the strips between fingers, clear of MOD's column to vss
set x_mod 21.0
set mod_column [expr {$x_mod - [dict get [shape nfet 1 0.15 1 0.425] ringx]}]
for {set k 1} {$k < $m6_fingers} {incr k 4} {
    set lx [finger_x m6 $k]
    if {abs($lx - $mod_column) > 0.8} {link $lx [expr {$y_row - 0.6}] $y_nsink}
}

# rings down to vss on the left
ring_tap m6 -1 -0.9 -0.3 2
link [expr {$x6 - $m6_ring}] [expr {$y_row - 0.6}] $y_vss

# follower between dummies on their own diffusion, drains outermost
mos m5 nfet $x5 $y_row $finger_width $m5_length $m5_fingers $dummy_room
set nets {}
for {set k 0} {$k <= $m5_fingers} {incr k} {lappend nets [expr {$k % 2 ? "out" : "vdd"}]}
straps m5 $nets {out {0.3 0.9} vdd {-0.9 -0.3}}
gates m5 [lrepeat $m5_fingers fgate] [dict create fgate $gate_line]
dummy m5 -1
dummy m5 1

# follower gate column on the right, up to the fgate line
set fx [expr {$x5 + $m5_ring + 1.0}]
foreach s {1 -1} {
    rect m2 [finger_x m5 0] [expr {$y_row + $s * $gate_line - 0.25}] \
        [expr {$fx + 0.25}] [expr {$y_row + $s * $gate_line + 0.25}]
}
link $fx [expr {$y_row - $gate_line}] [expr {$y_row + $gate_line}] $y_fgate

# rings joined, out joined across the gap and carried to the right edge
rect m1 [expr {$x6 + $m6_ring}] [expr {$y_row - 1.0}] [expr {$x5 - $m5_ring}] [expr {$y_row + 1.0}]
rect m2 [diff_x m6 1] [expr {$y_row + 0.3}] $right [expr {$y_row + 0.9}]
rect m2 [diff_x m5 $m5_fingers] [expr {$y_row - 0.9}] $right [expr {$y_row - 0.3}]

# gate bias strips, fgate at the bottom and vbuf at the top
set rb_x 28.0
for {set i 0} {$i < $rb_count} {incr i} {
    resistor rb$i $rb_length [expr {$rb_x + $i * $rb_pitch}] [expr {$y_fgate + ($rb_length - 0.16) / 2 + 1.08}]
    res_tap rb$i -1
    res_tap rb$i 1
}
set y_vbuf [lindex [res_end rb0 1] 1]
set rb_end [expr {$rb_x + ($rb_count - 1) * $rb_pitch}]
rect m2 [expr {$rb_x - 0.3}] [expr {$y_fgate - 0.25}] [expr {$fx + 0.25}] [expr {$y_fgate + 0.25}]

# coupling capacitor over the follower, top plate down to the fgate line
set cc_x 46.0
set cc_y [expr {$y_fgate + 1.5 + ($cc_size + 1.6) / 2 - 0.6}]
mim cc $cc_size $cc_x $cc_y
mim_top cc -1 $y_fgate
riser [expr {$cc_x - 0.73}] $y_fgate
set cc_top [lindex [mim_plate cc] 3]

# standby clamps between the fgate and vbuf lines, fgate's line carried left to MFG
set y_clamp 11.4
set y_standby 16.0
small mod $x_mod $y_clamp 1 $y_standby [expr {$y_row + 0.6}] $y_vss
small mfg 25.0 $y_clamp 1 $y_standby $y_fgate $y_vss
rect m2 [expr {[diff_x mfg 1] - 0.25}] [expr {$y_fgate - 0.25}] [expr {$rb_x - 0.3}] [expr {$y_fgate + 0.25}]
set standby_end [expr {25.0 - [dict get $dev(mfg) ringx] - 0.8}]

# pins
pin vss m2 0 [expr {$y_vss - 0.3}] 1.0 [expr {$y_vss + 0.3}]
pin vsink m2 0 [expr {$y_row - $gate_line - 0.25}] [expr {$gx + 0.2}] [expr {$y_row - $gate_line + 0.25}]
pin vbuf m2 0 [expr {$y_vbuf - 0.25}] [expr {$rb_end + 0.15}] [expr {$y_vbuf + 0.25}]
pin out m2 [expr {$right - 1.0}] [expr {$y_row + 0.3}] $right [expr {$y_row + 0.9}]
pin vdd m2 [expr {$right - 1.0}] [expr {$y_row - 0.9}] $right [expr {$y_row - 0.3}]
pin standby m2 0 [expr {$y_standby - 0.25}] $standby_end [expr {$y_standby + 0.25}]
pin load m3 [expr {$cc_x - 1.0}] [expr {$cc_top - 0.5}] [expr {$cc_x + 1.0}] [expr {$cc_top + 0.5}]

# save
gds write build/layout/lna_buffer.gds
quit -noprompt
