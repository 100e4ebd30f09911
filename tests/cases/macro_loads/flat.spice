* Macro load test netlist, flat macro
.subckt lna_core rfin deg load lowgain enable standby iref vbuf vsink vdd vss
X0 casc gate deg vss sky130_fd_pr__nfet_01v8 w=2.25 l=0.15
Cw0 casc load 6e-14
Cw1 load vdd 2e-14
Cw2 vbuf vss 5e-15
.ends lna_core
.subckt lna_buffer load vbuf vsink standby out vdd vss
Cw0 fgate load 4e-14
Cw1 out vss 1.5e-14
.ends lna_buffer
.subckt lichen_rx rfin deg out lowgain enable iref vdd vss
X0 xcore_casc xcore_gate deg vss sky130_fd_pr__nfet_01v8 w=2.25 l=0.15
Cw0 xcore_casc load 6e-14
Cw1 load vdd 2.3e-14
Cw2 vbuf vss 1.1e-14
Cw3 xbuffer_fgate load 4e-14
Cw4 out vss 1.5e-14
Cw5 load vss 1.2e-14
Cw6 vsink standby 2e-15
Cw7 iref lowgain 1e-15
Cw8 enable vss 3e-15
.ends lichen_rx
