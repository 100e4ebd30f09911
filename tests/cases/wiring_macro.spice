* Wiring of the deletion tests, flat macro
.subckt lna_core rfin deg load vdd vss
Cw0 gate rfin 4e-13
Cw1 gate vss 1e-13
.ends lna_core
.subckt lna_buffer load vbuf vsink standby out vdd vss
Cw0 fgate load 4e-14
.ends lna_buffer
.subckt lichen_rx rfin deg out lowgain enable iref vdd vss
X0 xcore_casc xcore_gate deg vss sky130_fd_pr__nfet_01v8 w=2.25 l=0.15
Cw0 xcore_gate rfin 4e-13
Cw1 xcore_gate vss 1.1e-13
Cw2 deg xcore_gate 3e-14
Cw3 xbuffer_fgate load 4e-14
Cw4 load vss 5e-15
.ends lichen_rx
