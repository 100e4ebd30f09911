* Lichen-RX output buffer
.subckt lna_buffer load vbuf vsink standby out vdd vss

* coupling capacitor
* one 22 x 22 um MIM unit, 0.98 pF, about 20 times the follower's gate load
* The top plate comes first, so the bottom plate and its substrate
* capacitance sit on load, the low-impedance side.
XCC fgate load sky130_fd_pr__cap_mim_m3_1 w=22 l=22

* gate bias
* Two 3 kohm strips give 1.5 kohm. One 2.1 kohm strip left out 3.8 mV off 20 ns
* after a range change on the extracted core at ss with high resistors, where
* the time constant with Cc, the follower's gate and vbuf's source was 3.5 ns.
* Every range change moves about 0.4 pC through Rb into vbuf, so out settles
* within that time constant only if vbuf is driven from 300 ohm or less.
XRB1 vbuf fgate vss sky130_fd_pr__res_high_po_0p69 l=4.8
XRB2 vbuf fgate vss sky130_fd_pr__res_high_po_0p69 l=4.8

* follower
* 56 fingers of 2 um, each a copy of a bias replica finger of MR. 40 fingers left
* the follower 0.33 of F - 1 at ss, and 56 bring it to 0.32 and the sink's share
* referred through 1/gm5 down with it, for 0.2 dB of gain at ss. The 29 outer and
* even strips are drains on vdd, so out has only the 28 inner strips.
XM5 vdd fgate out vss sky130_fd_pr__nfet_01v8 l=0.15 w=112 nf=56
+ ad={29*2*0.29} as={28*2*0.29} pd={58*(2+0.29)} ps={56*(2+0.29)}

* current sink
* 40 fingers of 2 um mirror MS to 1.5 mA. L 0.2 lowers Vdsat, and the headroom
* it frees goes into the source resistor. The drains on out are the 20 inner
* strips, and the end fingers drawn beside them are dummies on vss.
XM6 out vsink nsink vss sky130_fd_pr__nfet_01v8 l=0.2 w=80 nf=40
+ ad={20*2*0.29} as={21*2*0.29} pd={40*(2+0.29)} ps={42*(2+0.29)}

* sink degeneration
* 30 strips in parallel, each a copy of MS's source strip, so the mirror ratio
* holds in resistance as in width. About 140 ohm at ss, which cuts M6's share
* of F - 1 to about a third and leaves about 75 mV above Vdsat with out at
* 0.45 V at ss.
XRD1 nsink vss vss sky130_fd_pr__res_high_po_0p69 l=9
XRD2 nsink vss vss sky130_fd_pr__res_high_po_0p69 l=9
XRD3 nsink vss vss sky130_fd_pr__res_high_po_0p69 l=9
XRD4 nsink vss vss sky130_fd_pr__res_high_po_0p69 l=9
XRD5 nsink vss vss sky130_fd_pr__res_high_po_0p69 l=9
XRD6 nsink vss vss sky130_fd_pr__res_high_po_0p69 l=9
XRD7 nsink vss vss sky130_fd_pr__res_high_po_0p69 l=9
XRD8 nsink vss vss sky130_fd_pr__res_high_po_0p69 l=9
XRD9 nsink vss vss sky130_fd_pr__res_high_po_0p69 l=9
XRD10 nsink vss vss sky130_fd_pr__res_high_po_0p69 l=9
XRD11 nsink vss vss sky130_fd_pr__res_high_po_0p69 l=9
XRD12 nsink vss vss sky130_fd_pr__res_high_po_0p69 l=9
XRD13 nsink vss vss sky130_fd_pr__res_high_po_0p69 l=9
XRD14 nsink vss vss sky130_fd_pr__res_high_po_0p69 l=9
XRD15 nsink vss vss sky130_fd_pr__res_high_po_0p69 l=9
XRD16 nsink vss vss sky130_fd_pr__res_high_po_0p69 l=9
XRD17 nsink vss vss sky130_fd_pr__res_high_po_0p69 l=9
XRD18 nsink vss vss sky130_fd_pr__res_high_po_0p69 l=9
XRD19 nsink vss vss sky130_fd_pr__res_high_po_0p69 l=9
XRD20 nsink vss vss sky130_fd_pr__res_high_po_0p69 l=9
XRD21 nsink vss vss sky130_fd_pr__res_high_po_0p69 l=9
XRD22 nsink vss vss sky130_fd_pr__res_high_po_0p69 l=9
XRD23 nsink vss vss sky130_fd_pr__res_high_po_0p69 l=9
XRD24 nsink vss vss sky130_fd_pr__res_high_po_0p69 l=9
XRD25 nsink vss vss sky130_fd_pr__res_high_po_0p69 l=9
XRD26 nsink vss vss sky130_fd_pr__res_high_po_0p69 l=9
XRD27 nsink vss vss sky130_fd_pr__res_high_po_0p69 l=9
XRD28 nsink vss vss sky130_fd_pr__res_high_po_0p69 l=9
XRD29 nsink vss vss sky130_fd_pr__res_high_po_0p69 l=9
XRD30 nsink vss vss sky130_fd_pr__res_high_po_0p69 l=9

* standby clamps
* The follower's gate and out to vss, so that neither floats while vbuf and
* vsink are off. One small finger each keeps their capacitance near 1 fF.
XMFG fgate standby vss vss sky130_fd_pr__nfet_01v8 l=0.15 w=1 nf=1
+ ad={1*0.29} as={1*0.29} pd={2*(1+0.29)} ps={2*(1+0.29)}
XMOD out standby vss vss sky130_fd_pr__nfet_01v8 l=0.15 w=1 nf=1
+ ad={1*0.29} as={1*0.29} pd={2*(1+0.29)} ps={2*(1+0.29)}
.ends lna_buffer
