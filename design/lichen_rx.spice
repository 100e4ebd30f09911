* Lichen-RX top cell
.subckt lichen_rx rfin deg out lowgain enable iref vdd vss

xcore rfin deg load lowgain enable standby iref vbuf vsink vdd vss lna_core
xbuffer load vbuf vsink standby out vdd vss lna_buffer
.ends lichen_rx
