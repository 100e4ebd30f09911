* Cells of the noise split test deck
.subckt lna_core rfin deg load iref vdd vss
* input device, the second finger with drain and source swapped
X0 casc gate deg vss sky130_fd_pr__nfet_01v8 w=2.25 l=0.15
X1 deg gate casc vss sky130_fd_pr__nfet_01v8
+ w=2.25 l=0.15
* dummy finger with its gate on gate, one of the rest
X2 vss gate vss vss sky130_fd_pr__nfet_01v8 w=2.25 l=0.15
X3 gate rfin sky130_fd_pr__cap_mim_m3_1 w=28.5 l=28.5
* cascode finger and a gate switch finger
X4 load vcas casc vss sky130_fd_pr__nfet_01v8 w=2.5 l=0.15
X5 vcas xsteer_switch_low xsteer_m3gate vcas sky130_fd_pr__pfet_01v8 w=5 l=0.15
X6 vdd load vss sky130_fd_pr__res_high_po_5p73 l=6
xbias iref gate vss lna_bias
Cw0 casc gate 1f
.ends lna_core

* a block inside the leaf, as on the schematic
.subckt lna_bias iref gate vss
XRFEED iref gate vss sky130_fd_pr__res_high_po_0p69 l=52
XMB1 nmir iref nsrc vss sky130_fd_pr__nfet_01v8 w=9 l=0.15
.ends lna_bias

.subckt lna_buffer load vbuf vsink out vdd vss
X0 vdd net_12 out vss sky130_fd_pr__nfet_01v8 w=2 l=0.15
X1 out vsink vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.5
X2 vbuf fgate vss sky130_fd_pr__res_high_po_0p69 l=4.8
X3 fgate load sky130_fd_pr__cap_mim_m3_1 w=22 l=22
.ends lna_buffer
