* Wiring of the deletion tests
.subckt lna_core rfin deg load vdd vss
X0 casc gate deg vss sky130_fd_pr__nfet_01v8 w=2.25 l=0.15
Cw0 gate rfin 4e-13
Cw1 gate vss 1e-13
Cw2 deg gate 3e-14
Cw3 casc load 6e-14
Cw4 load vdd 2e-14
.ends lna_core
.subckt lna_buffer load vbuf vsink standby out vdd vss
Cw0 fgate load 4e-14
Cw1 out vss 1.5e-14
.ends lna_buffer
* outside the leaves, so never wiring
.subckt lichen_rx rfin deg out
xcore rfin deg load vdd vss lna_core
xbuffer load vbuf vsink standby out vdd vss lna_buffer
CWTLOAD load vss 20f
.ends lichen_rx
