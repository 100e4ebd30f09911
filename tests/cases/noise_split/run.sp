Noise split test deck
.include cells.spice

.subckt lichen_rx rfin deg out iref vdd vss
xcore rfin deg load iref vdd vss lna_core
xbuffer load vbuf vsink out vdd vss lna_buffer
.ends lichen_rx

.subckt coil a b l=1n
L1 a mid {l}
R1 mid b 3
.ends coil

.subckt reference iref vdd
XMO iref feed vdd vdd sky130_fd_pr__pfet_01v8 l=1 w=40
.ends reference

Vdd vdd 0 1.8
xref iref vdd reference
xlg port lgend coil l=4.8n
Rseries lgend rfin 2.87
xls deg 0 coil l=0.55n
xdut rfin deg out iref vdd 0 lichen_rx
Cmix out 0 100f
Vsource source 0 dc 0 ac 1
Rsource source port 50 noisy=0

.control
noise v(out) Vsource lin 1 2.45g 2.45g 1
.endc
.end
