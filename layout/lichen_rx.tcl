# Lichen-RX macro layout

# buffer origin, right of the core's pin edge across the channel
set core_right 254.0
set buffer_x 259.0
set buffer_y 9.2
set buffer_width 62.0
set right [expr {$buffer_x + $buffer_width}]
set bottom -15.0

# channel columns on m3, left edges; enable and standby share one
set column_width 0.5
array set column {vss 254.4 control 256.7 vsink 257.5 vbuf 258.3}
set vss_width 2.0

# supply straps: vdd on m4 over the buffer's top and down its right side
set vdd_riser [expr {$buffer_x + 0.5}]
set vdd_column [expr {$buffer_x + 58.4}]
set vdd_strap_width 2.6
set vdd_high {43.6 46.6}

# draw on the 5 nm grid, sizes in um
proc g {v} {format %.3f [expr {round($v * 200.0) / 200.0}]}

proc rect {layer x1 y1 x2 y2} {
    box values [g [expr {min($x1, $x2)}]]um [g [expr {min($y1, $y2)}]]um \
        [g [expr {max($x1, $x2)}]]um [g [expr {max($y1, $y2)}]]um
    paint $layer
}

# vias with their metals grown around them, x and y margins below and above
array set lower {via2 m2 via3 m3}
array set upper {via2 m3 via3 m4}
array set margin {via2 {0 0.06 0.03 0.03} via3 {0.06 0 0.01 0.01}}

proc via {type x1 y1 x2 y2} {
    lassign $::margin($type) lx ly ux uy
    rect $::lower($type) [expr {$x1 - $lx}] [expr {$y1 - $ly}] [expr {$x2 + $lx}] [expr {$y2 + $ly}]
    rect $::upper($type) [expr {$x1 - $ux}] [expr {$y1 - $uy}] [expr {$x2 + $ux}] [expr {$y2 + $uy}]
    rect $type $x1 $y1 $x2 $y2
}

# m2 stub at a pin's height from x1 to x2, dropped into an m3 column at x
proc tap {x width y x1 x2 {half 0.25}} {
    rect m2 $x1 [expr {$y - $half}] $x2 [expr {$y + $half}]
    via via2 [expr {$x + 0.03}] [expr {$y - $half + 0.06}] [expr {$x + $width - 0.03}] [expr {$y + $half - 0.06}]
}

proc column {x width y1 y2} {
    rect m3 $x $y1 [expr {$x + $width}] $y2
}

# a net's name on its wire, so that extraction keeps it
proc name {net layer x1 y1 x2 y2} {
    rect $layer $x1 $y1 $x2 $y2
    label $net c $layer
}

proc pin {net layer x1 y1 x2 y2} {
    name $net $layer $x1 $y1 $x2 $y2
    port make
}

# leaves as drawn, written back unchanged
gds readonly true
gds read build/layout/lna_core.gds
gds read build/layout/lna_buffer.gds

load lichen_rx
box values 0 0 0 0
getcell lna_core child 0 0 parent 0 0
identify xcore
box values 0 0 0 0
getcell lna_buffer child 0 0 parent [g $buffer_x]um [g $buffer_y]um
identify xbuffer

# pin heights: the core's right edge, and the buffer's left edge from its origin
array set core {enable -1.65 standby 0.15 vdd 40.95 load 42.35 lowgain 43.2 iref 47.45 vsink 50.0 vbuf 50.85 vss 54.75}
foreach {net y} {vss -12.0 vsink 1.515 vbuf 14.8 standby 16.0 vdd 3.4 out 4.6 load 31.9} {
    set buffer($net) [expr {$buffer_y + $y}]
}

# vsink and vbuf down the channel
foreach net {vsink vbuf} {
    set x $column($net)
    tap $x $column_width $core($net) $core_right [expr {$x + $column_width}]
    tap $x $column_width $buffer($net) $x $buffer_x
    column $x $column_width [expr {$buffer($net) - 0.25}] [expr {$core($net) + 0.25}]
}

# standby up and enable down the shared column
set x $column(control)
tap $x $column_width $core(standby) $core_right [expr {$x + $column_width}]
tap $x $column_width $buffer(standby) $x $buffer_x
column $x $column_width [expr {$core(standby) - 0.25}] [expr {$buffer(standby) + 0.25}]
tap $x $column_width $core(enable) $core_right [expr {$x + $column_width}]
column $x $column_width $bottom [expr {$core(enable) + 0.25}]

# vss down the channel to the bottom edge; the core's tap spans the channel above
# the other columns for cuts enough for its current, and the buffer's bus is 1.32 um high
set x $column(vss)
set vss_top_right [expr {$column(vbuf) + $column_width}]
tap $x [expr {$vss_top_right - $x}] $core(vss) $core_right $vss_top_right 0.75
tap $x $vss_width $buffer(vss) $x $buffer_x 0.66
column $x $vss_width $bottom [expr {$core(vss) + 0.75}]

# load on m2 over the channel, along the buffer's top to its m3 pin
set load_x [expr {$buffer_x + 46.0}]
rect m2 $core_right [expr {$core(load) - 0.25}] [expr {$load_x + 0.5}] [expr {$core(load) + 0.25}]
rect m3 [expr {$load_x - 0.5}] [expr {$buffer(load) - 0.4}] [expr {$load_x + 0.5}] [expr {$core(load) + 0.25}]
via via2 [expr {$load_x - 0.4}] [expr {$core(load) - 0.19}] [expr {$load_x + 0.4}] [expr {$core(load) + 0.19}]

# vdd: the core's track widened over the channel, up to m4 clear of the buffer's
# MIM, across above the buffer and down its right side to the buffer's own pin
lassign $vdd_high vdd_low vdd_top
set vdd_bottom [expr {$core(vdd) + 0.75 - 2.9}]
set riser_right [expr {$vdd_riser + 3.0}]
rect m2 $core_right $vdd_bottom $riser_right [expr {$core(vdd) + 0.75}]
via via2 $vdd_riser [expr {$vdd_bottom + 0.06}] $riser_right [expr {$core(vdd) + 0.69}]
via via3 [expr {$vdd_riser + 0.06}] $vdd_bottom [expr {$riser_right - 0.06}] [expr {$core(vdd) + 0.75}]
rect m4 $vdd_riser $vdd_bottom $riser_right $vdd_top
rect m4 $vdd_riser $vdd_low $right $vdd_top
set column_right [expr {$vdd_column + $vdd_strap_width}]
rect m4 $vdd_column [expr {$buffer(vdd) - 0.3}] $column_right $vdd_top
via via2 $vdd_column [expr {$buffer(vdd) - 0.14}] $column_right [expr {$buffer(vdd) + 0.14}]
via via3 [expr {$vdd_column + 0.06}] [expr {$buffer(vdd) - 0.16}] [expr {$column_right - 0.06}] [expr {$buffer(vdd) + 0.16}]

# lowgain and iref straight out to the right edge
foreach net {lowgain iref} {
    rect m2 $core_right [expr {$core($net) - 0.25}] $right [expr {$core($net) + 0.25}]
}

# inner nets named in the channel
name load m2 [expr {$column(vbuf) + 0.5}] [expr {$core(load) - 0.25}] $buffer_x [expr {$core(load) + 0.25}]
foreach net {vsink vbuf} {
    name $net m3 $column($net) [expr {$buffer($net) + 1.0}] [expr {$column($net) + $column_width}] [expr {$buffer($net) + 2.0}]
}
name standby m3 $column(control) [expr {$core(standby) + 2.0}] [expr {$column(control) + $column_width}] [expr {$core(standby) + 3.0}]

# ports in the schematic's order, each on the boundary
pin rfin m3 0.62 2.8 1.62 3.8
pin deg m4 118.0 -15.0 119.0 -14.0
pin out m2 [expr {$right - 1.0}] [expr {$buffer(out) - 0.3}] $right [expr {$buffer(out) + 0.3}]
pin lowgain m2 [expr {$right - 1.0}] [expr {$core(lowgain) - 0.25}] $right [expr {$core(lowgain) + 0.25}]
pin enable m3 $column(control) $bottom [expr {$column(control) + $column_width}] [expr {$bottom + 1.0}]
pin iref m2 [expr {$right - 1.0}] [expr {$core(iref) - 0.25}] $right [expr {$core(iref) + 0.25}]
pin vdd m4 [expr {$right - 2.0}] $vdd_low $right $vdd_top
port use power
pin vss m3 $column(vss) $bottom [expr {$column(vss) + $vss_width}] [expr {$bottom + 1.0}]
port use ground

# save, and the abstract: pins as labelled, the rest of the metal as obstruction
gds write build/layout/lichen_rx.gds
lef write build/lef/lichen_rx.lef -pinonly
quit -noprompt
