* Macro load test netlist, leaves instantiated
.subckt lna_core rfin deg load lowgain enable standby iref vbuf vsink vdd vss
Cw0 casc load 6e-14
.ends lna_core
.subckt lna_buffer load vbuf vsink standby out vdd vss
Cw0 fgate load 4e-14
.ends lna_buffer
.subckt lichen_rx rfin deg out lowgain enable iref vdd vss
xcore rfin deg load lowgain enable standby iref vbuf vsink vdd vss lna_core
xbuffer load vbuf vsink standby out vdd vss lna_buffer
CWTLOAD load vss 20f
.ends lichen_rx
