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
* 0.55 um of the 0.29 um m1 pad from the mcon to the via1
.param finger_m1={m1_sheet*0.55/0.29}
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
* m5 12.6 um tall from each column's via4 to the step before the left deg column,
* then 6 um tall to the spine; a third, two thirds and all of the current over
* 31.56, 31.56 and 21.53 + 18.9 um
.param feed_height=12.6 feed_narrow=6.0
.param rg_feed={m5_sheet*((31.56/9 + 4*31.56/9 + 21.53)/feed_height + 18.9/feed_narrow)}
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
* each row's 0.96 um m2 bus takes the strips' current along 29.06 um to a tap at either
* end; a share deg_left of it flows left, as the bus and the two ends divide it
.param bus_row={m2_sheet*29.06/0.96}
* left end: 1.37 um of bus past the last strip, ten via2 and ten via3 cuts
.param end_left={m2_sheet*1.37/0.96 + via2/10 + via3/10}
* right end: six via2 and six via3 cuts
.param end_right={via2/6 + via3/6}
.param deg_left={(bus_row/2 + end_right)/(bus_row + end_left + end_right)}
.param bus_loss={bus_row*(1/3 - deg_left + deg_left**2)}
.param end_loss={end_left*deg_left**2 + end_right*(1 - deg_left)**2}
.param rsrc_bus={(bus_loss + end_loss)/m1_rows}
* 2.4 um m4 column on the left and 1.4 um on the right, picking up a quarter of their
* share at each row going down, then 7.5 um below row a to the collector
.param column_path={4.82*(1 + 4 + 9)/16 + 7.5}
.param rsrc_columns={m4_sheet*column_path*(deg_left**2/2.4 + (1 - deg_left)**2/1.4)}
* 6 um m4 collector from the columns, 16.9 um left and 15.25 um right of the deg pin
.param rsrc_collector={m4_sheet/6*(16.9*deg_left**2 + 15.25*(1 - deg_left)**2)}
.param rsrc={rsrc_strips + rsrc_bus + rsrc_columns + rsrc_collector}

* the resistor in series with Lg
.param rseries={rg + rsrc}
