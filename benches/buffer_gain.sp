Lichen-RX buffer gain at 2.45 GHz into the mixer gate
.include ../design/lna_buffer.spice

* supply and the core's load node, about 1.6 V, as the input
Vdd vdd 0 {vdd}
Vload load 0 dc {vdd - 0.2} ac 1

* sink bias as in the core, 50 uA into a copy of MS and its source strip
Isink vdd vsink 50u
XMS vsink vsink nms 0 sky130_fd_pr__nfet_01v8 l=0.2 w=2 nf=1
+ ad={1*2*0.29} as={1*2*0.29} pd={2*(2+0.29)} ps={2*(2+0.29)}
XRMS nms 0 0 sky130_fd_pr__res_high_po_0p69 l=9
Csink vsink 0 1.8p

* vbuf from one follower finger at the follower's finger current, its source held
* at 0.55 V, so that out settles there when the fingers match
Ireplica vdd vbuf 26.8u
XMR vbuf vbuf level 0 sky130_fd_pr__nfet_01v8 l=0.15 w=2 nf=1
+ ad={1*2*0.29} as={1*2*0.29} pd={2*(2+0.29)} ps={2*(2+0.29)}
Vlevel level 0 0.55
Cvbuf vbuf 0 1.8p

Vstandby standby 0 0
xdut load vbuf vsink standby out vdd 0 lna_buffer
Cmix out 0 100f

.control
set num_threads=1
op
let out_v = v(out)
echo "out_v = $&out_v"
ac lin 1 2.45g 2.45g
let gain_db = db(v(out) / v(load))
echo "gain_db = $&gain_db"
.endc
.end
