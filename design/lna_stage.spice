* Lichen-RX input stage
.subckt lna_stage rfin gate deg casc vcas load vdd vss

* input DC block
* 9.9 pF, 12 times Cin, so it shifts the match little
* six units of 28.5 x 28.5 um, top plate on the gate so that the bottom
* plate's substrate capacitance hangs on rfin, off the noise-critical node
XCB1 gate rfin sky130_fd_pr__cap_mim_m3_1 w=28.5 l=28.5
XCB2 gate rfin sky130_fd_pr__cap_mim_m3_1 w=28.5 l=28.5
XCB3 gate rfin sky130_fd_pr__cap_mim_m3_1 w=28.5 l=28.5
XCB4 gate rfin sky130_fd_pr__cap_mim_m3_1 w=28.5 l=28.5
XCB5 gate rfin sky130_fd_pr__cap_mim_m3_1 w=28.5 l=28.5
XCB6 gate rfin sky130_fd_pr__cap_mim_m3_1 w=28.5 l=28.5

* input device
* 240 fingers of 2.25 um in four rows of 60, each finger the size of one MB1
* finger, so 200 uA of iref sets 6.0 mA. Narrow fingers keep the gate's poly
* and contacts near 1.6 ohm, where 60 fingers of 9 um had 18.6 ohm.
XM1A casc gate deg vss sky130_fd_pr__nfet_01v8 l=0.15 w=135 nf=60
+ ad={30*2.25*0.29} as={31*2.25*0.29} pd={60*(2.25+0.29)} ps={62*(2.25+0.29)}
XM1B casc gate deg vss sky130_fd_pr__nfet_01v8 l=0.15 w=135 nf=60
+ ad={30*2.25*0.29} as={31*2.25*0.29} pd={60*(2.25+0.29)} ps={62*(2.25+0.29)}
XM1C casc gate deg vss sky130_fd_pr__nfet_01v8 l=0.15 w=135 nf=60
+ ad={30*2.25*0.29} as={31*2.25*0.29} pd={60*(2.25+0.29)} ps={62*(2.25+0.29)}
XM1D casc gate deg vss sky130_fd_pr__nfet_01v8 l=0.15 w=135 nf=60
+ ad={30*2.25*0.29} as={31*2.25*0.29} pd={60*(2.25+0.29)} ps={62*(2.25+0.29)}

* main cascode, fixed part
* 80 um in 32 fingers of 2.5 um. With the switched part M2B of lna_steer (220 um)
* the main cascode is 300 um, 20 uA/um like MB2, in the high-gain range. In the
* low-gain range M2B is off and M3 (also 220 um) takes its place, so casc sees the
* same width in both ranges and the load keeps 80/300 of the signal current.
* Fingers of 5 um put 43 ohm of gate poly behind vcas and moved K by 0.7 to
* 1.9 dB (runs/cascode_gates.md); at 2.5 um it is 13 ohm.
XM2 load vcas casc vss sky130_fd_pr__nfet_01v8 l=0.15 w=80 nf=32
+ ad={16*2.5*0.29} as={17*2.5*0.29} pd={32*(2.5+0.29)} ps={34*(2.5+0.29)}

* load
* four 400 ohm strips in parallel give 100 ohm, for 19 dB of gain
* 120 ohm left M2 in triode at the peak of a -20 dBm tone at ss, 1.62 V, 85 C with
* high resistors, where RL and Vdsat are both largest.
XRL1 vdd load vss sky130_fd_pr__res_high_po_5p73 l=6.0
XRL2 vdd load vss sky130_fd_pr__res_high_po_5p73 l=6.0
XRL3 vdd load vss sky130_fd_pr__res_high_po_5p73 l=6.0
XRL4 vdd load vss sky130_fd_pr__res_high_po_5p73 l=6.0
.ends lna_stage
