* Input loop series resistance
* The kit's MOS models have no gate resistance and extraction is capacitance
* only, so the benches carry M1's gate and source resistance as one resistor
* in series with Lg. Every term is the drawn geometry of layout/lna_core.tcl
* (doc/layout_notes.rst), with each cut counted as drawn.

* sheet and contact resistances, ohm and ohm a cut (Magic's sky130A extraction rules)
.param poly_sheet=48.2 li_sheet=12.8 m1_sheet=0.125 m2_sheet=0.125 m3_sheet=0.047
.param m4_sheet=0.047 m5_sheet=0.029
.param poly_contact=152 diff_contact=185 mcon=9.3 via1=4.5 via2=3.41 via3=3.41
.param via4=0.38 mim_contact=4.5

* M1: four rows of 60 fingers, finger width and length, um
.param m1_rows=4 m1_fingers=240 m1_finger=2.25 m1_length=0.15

* gate finger
* distributed poly over the channel, contacted at one end only (L under 0.26 um)
.param finger_poly={poly_sheet*m1_finger/(3*m1_length)}
* 0.11 um of the finger between the diffusion edge and its contact pad
.param finger_neck={poly_sheet*0.11/m1_length}
* one licon, mcon and via1 cut a finger; licon and mcon are stacked, so no li in between
.param finger_stack={poly_contact + mcon + via1}
* 0.2 um of the 0.29 um m1 pad from the mcon to the via1
.param finger_m1={m1_sheet*0.2/0.29}
.param rg_fingers={(finger_poly + finger_neck + finger_stack + finger_m1)/m1_fingers}

* gate lines
* five lines, 28.82 um of 2 um m3 each fed at its middle; the m2 under it is left out
.param line_length=28.82 line_width=2.0 line_via2=144 spine_via3=36
* the three lines between rows carry a quarter of the current each, the two outer an eighth
.param line_share={3/16 + 2/64}
.param rg_lines={line_share*(m3_sheet*line_length/(12*line_width) + via2/line_via2 + via3/spine_via3)}

* spine
* 3.9 um of m4 from the via4 in each row to the straps 2.41 um either side
.param spine_width=3.9 spine_reach=2.41
.param rg_spine={(3/16/2 + 2/64)*m4_sheet*spine_reach/spine_width}
* four via4 cuts a row, each row's group carrying a quarter of the current
.param spine_via4=4
.param rg_via4={via4/spine_via4/m1_rows}
* 4.14 um of m5 over the spine from the top of the feed up past rows a, b, c and d,
* each taking a quarter of the current
.param rg_spine_m5={m5_sheet/4.14*(1.1 + 4.82*(9/16 + 1/4 + 1/16))}

* feed from Cb
* m5 12.6 um tall from each column's via4 to the edge of M1's rows, then 6 um tall
* under the rows to the spine; a third, two thirds and all of the current over
* 31.56, 31.56 and 23.93 + 16.5 um
.param feed_height=12.6 feed_narrow=6.0
.param rg_feed={m5_sheet*((31.56/9 + 4*31.56/9 + 23.93)/feed_height + 16.5/feed_narrow)}
* each column: 51 via4 cuts, 58.6 um of plate fed down its 28.1 um width, the 8.5 um
* extension below it and 9800 top-plate contacts; three columns in parallel
.param cb_column={via4/51 + m4_sheet*58.6/(3*28.1) + m4_sheet*8.5/28.1 + mim_contact/9800}
.param rg_cb={cb_column/3}

.param rg={rg_fingers + rg_lines + rg_spine + rg_via4 + rg_spine_m5 + rg_feed + rg_cb}

* source strips
* each source strip feeds two fingers through six licon and six mcon, 0.1 um of li
* between each pair, half the 0.23 um m1 strip and two via1 cuts
.param strip_contacts=6 strip_via1=2
.param source_strip={(diff_contact + li_sheet*0.1/0.17 + mcon)/strip_contacts + m1_sheet*(m1_finger/4)/0.23 + via1/strip_via1}
.param rsrc_strips={source_strip/(m1_fingers/2)}
* 0.96 um m2 bus, cut by the taps into spans of at most 5.9 um along a 29.06 um row
.param rsrc_bus={m2_sheet/0.96*5.9*5.9/(12*29.06)/m1_rows}
* eight taps a row, four via2 and four via3 cuts each
.param rsrc_taps={(via2/4 + via3/4)/8/m1_rows}
* eight 1 um m4 columns, picking up a quarter of their current at each row going down
.param rsrc_columns={m4_sheet*(4.82*(1/16 + 1/4 + 9/16) + 3.22)/8}
* 2.9 um m4 collector from the columns at 2.95, 5.95, 8.95 and 11.95 um either side
* of the deg pin at its middle
.param rsrc_collector={m4_sheet/2.9*2*(3*(1 + 4 + 9)/64 + 2.95*16/64)}
.param rsrc={rsrc_strips + rsrc_bus + rsrc_taps + rsrc_columns + rsrc_collector}

* the resistor in series with Lg
.param rseries={rg + rsrc}
