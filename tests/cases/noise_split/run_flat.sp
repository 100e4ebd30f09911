Noise split test deck, flat macro
.include cells.spice

* the macro extracted flat, its leaves' nets under their instance names
.subckt lichen_rx rfin deg out iref vdd vss
X0 xcore_casc xcore_gate deg vss sky130_fd_pr__nfet_01v8 w=2.25 l=0.15
X1 deg xcore_gate xcore_casc vss sky130_fd_pr__nfet_01v8 w=2.25 l=0.15
X2 load xcore_vcas xcore_casc vss sky130_fd_pr__nfet_01v8 w=2.5 l=0.15
X3 vdd load vss sky130_fd_pr__res_high_po_5p73 l=6
X4 iref xcore_gate vss sky130_fd_pr__res_high_po_0p69 l=52
X5 vdd xbuffer_fgate out vss sky130_fd_pr__nfet_01v8 w=2 l=0.15
X6 out vsink xbuffer_nsink vss sky130_fd_pr__nfet_01v8 w=2 l=0.2
X7 vbuf xbuffer_fgate vss sky130_fd_pr__res_high_po_0p69 l=4.8
X8 vbuf vsink vss sky130_fd_pr__res_high_po_0p69 l=4.8
X9 xcore_gate xbuffer_fgate vss sky130_fd_pr__res_high_po_0p69 l=1
Cw0 xcore_casc xcore_gate 1f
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
