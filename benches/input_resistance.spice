* Input loop series resistance
* The kit's MOS models have no gate resistance and extraction is capacitance
* only, so the benches carry M1's gate and source resistance as one resistor
* in series with Lg, computed here from the drawn geometry (doc/layout_notes.rst).

* sheet and contact resistances, ohm (Magic's sky130A extraction rules)
.param poly_sheet=48.2 li_sheet=12.8 m2_sheet=0.125 m3_sheet=0.047
.param poly_contact=152 diff_contact=185 mcon=9.3 via1=4.5 via2=3.41

* M1: fingers, finger width and length, um
.param m1_fingers=240 m1_finger=2.25 m1_length=0.15

* gate poly contacted at one end of each finger, then li, mcon and via1 up to m2
.param rg_fingers={(poly_sheet*m1_finger/(3*m1_length) + poly_contact + li_sheet + mcon + via1)/m1_fingers}

* m2 gate lines, two a row, each fed at its middle through a via2 array
.param m1_rows=4 line_length=28.8 line_width=0.5 line_vias=4
.param rg_lines={(m2_sheet*line_length/line_width/12 + via2/line_vias)/(2*m1_rows)}

* m3 strap and route from Cb's plate to the rows
.param route_squares=8
.param rg_route={m3_sheet*route_squares}

* sources: diffusion contacts of each source strip, then li and mcon to the deg route
.param source_strips={m1_fingers/2 + m1_rows} strip_contacts=6
.param rsrc={(diff_contact/strip_contacts + li_sheet + mcon)/source_strips + 0.05}

* the resistor in series with Lg
.param rseries={rg_fingers + rg_lines + rg_route + rsrc}
