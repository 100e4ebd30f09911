* Lichen-RX bias
.subckt lna_bias iref gate vcas vbuf vsink enable standby vdd vss

* input mirror
* eight of M1's 2.25 um fingers at 200 uA, M1's own density, so M1 carries
* 30 x iref. The kit's width bins give a narrow finger up to 45 % less current
* than a wide one, so MB1 copies M1's finger and not its total width.
XMB1 nmir iref nsrc vss sky130_fd_pr__nfet_01v8 l=0.15 w=18 nf=8
+ ad={4*2.25*0.29} as={5*2.25*0.29} pd={8*(2.25+0.29)} ps={10*(2.25+0.29)}
* 20 uA/um like M2, so MB1 sees the same Vds as M1; two fingers of 5 um,
* because one finger of 10 um is taller than the layout's bias row
XMB2 iref vcas nmir vss sky130_fd_pr__nfet_01v8 l=0.15 w=10 nf=2
+ ad={1*5*0.29} as={2*5*0.29} pd={2*(5+0.29)} ps={4*(5+0.29)}

* mirror degeneration
* Six 120 ohm strips give 20 ohm, 4 mV at 200 uA as the 40 ohm gave at 100 uA.
* This stands in for the coil's 1 ohm under M1 and the offset of its layout.
XRS1 nsrc vss vss sky130_fd_pr__res_high_po_5p73 l=0.83
XRS2 nsrc vss vss sky130_fd_pr__res_high_po_5p73 l=0.83
XRS3 nsrc vss vss sky130_fd_pr__res_high_po_5p73 l=0.83
XRS4 nsrc vss vss sky130_fd_pr__res_high_po_5p73 l=0.83
XRS5 nsrc vss vss sky130_fd_pr__res_high_po_5p73 l=0.83
XRS6 nsrc vss vss sky130_fd_pr__res_high_po_5p73 l=0.83

* gate feed
* 3.2 pF, so the mirror's noise is shorted at 2.45 GHz
* two units of 28.2 x 28.2 um
XCG1 iref vss sky130_fd_pr__cap_mim_m3_1 w=28.2 l=28.2
XCG2 iref vss sky130_fd_pr__cap_mim_m3_1 w=28.2 l=28.2
* 25 kohm, far above the gate's RF impedance, so it adds under 0.02 dB of NF
XRFEED iref gate vss sky130_fd_pr__res_high_po_0p69 l=52

* pfet reference
* Half a copy of MB1, so pref keeps 100 uA and each pfet unit 50 uA. MN3 sets
* every unit from MB1's gate, so MB1 takes only iref: a pfet copy into MB1
* would close a positive loop through pref.
XMN3 ncopy iref ncs vss sky130_fd_pr__nfet_01v8 l=0.15 w=9 nf=4
+ ad={2*2.25*0.29} as={3*2.25*0.29} pd={4*(2.25+0.29)} ps={6*(2.25+0.29)}
* 40 ohm, twice the mirror's for half its current
XRS7 ncs vss vss sky130_fd_pr__res_high_po_5p73 l=0.83
XRS8 ncs vss vss sky130_fd_pr__res_high_po_5p73 l=0.83
XRS9 ncs vss vss sky130_fd_pr__res_high_po_5p73 l=0.83
* half of MB2, so MN3 sits at MB1's Vds
XMN4 pref vcas ncopy vss sky130_fd_pr__nfet_01v8 l=0.15 w=5 nf=1
+ ad={1*5*0.29} as={1*5*0.29} pd={2*(5+0.29)} ps={2*(5+0.29)}

* pfet mirror
* Each unit is 128 um for a low Vsg, which keeps MN4 saturated at ss_cold.
* L is 0.35 on purpose: the vbuf unit loses current as vbuf nears vdd,
* which holds it clear of the rail at ss_cold.
* two units take MN3's 100 uA
XMP0A pref pref vdd vdd sky130_fd_pr__pfet_01v8 l=0.35 w=128 nf=16
+ ad={8*8*0.29} as={9*8*0.29} pd={16*(8+0.29)} ps={18*(8+0.29)}
XMP0B pref pref vdd vdd sky130_fd_pr__pfet_01v8 l=0.35 w=128 nf=16
+ ad={8*8*0.29} as={9*8*0.29} pd={16*(8+0.29)} ps={18*(8+0.29)}
* one unit, 50 uA for the sink finger
XMP1 vsink pref vdd vdd sky130_fd_pr__pfet_01v8 l=0.35 w=128 nf=16
+ ad={8*8*0.29} as={9*8*0.29} pd={16*(8+0.29)} ps={18*(8+0.29)}
* one unit, 50 uA for the follower replica
XMP2 vreplica pref vdd vdd sky130_fd_pr__pfet_01v8 l=0.35 w=128 nf=16
+ ad={8*8*0.29} as={9*8*0.29} pd={16*(8+0.29)} ps={18*(8+0.29)}
* one unit, 50 uA for the cascode bias
XMP3 vcas pref vdd vdd sky130_fd_pr__pfet_01v8 l=0.35 w=128 nf=16
+ ad={8*8*0.29} as={9*8*0.29} pd={16*(8+0.29)} ps={18*(8+0.29)}

* cascode bias
* 20 uA/um like M2, so it tracks M2's Vgs
XMC2 vcas vcas nrep vss sky130_fd_pr__nfet_01v8 l=0.15 w=2.5 nf=1
+ ad={1*2.5*0.29} as={1*2.5*0.29} pd={2*(2.5+0.29)} ps={2*(2.5+0.29)}
* 6.7 kohm at 50 uA puts casc near 0.32 V, which splits the stack's headroom
* between M1 (tightest at ss, low resistors) and M2 (at ss with high resistors)
XRC nrep nleg vss sky130_fd_pr__res_high_po_0p69 l=13.0
* opens the leg in standby, when vcas is held high; about 40 ohm, 2 mV at 50 uA
XMCS nleg enabled vss vss sky130_fd_pr__nfet_01v8 l=0.15 w=10 nf=2
+ ad={1*5*0.29} as={2*5*0.29} pd={2*(5+0.29)} ps={4*(5+0.29)}
* 45.5 pF in 25 units of 30 x 30 um (40.2 pF with low MIM), the RF ground of
* M2, M2B and M3. At each range change the cascode gate that turns on takes its
* charge from here, and this generator restores vcas only over hundreds of ns,
* so the dip is that charge over this capacitance: about 14 mV a change.
XCV1 vcas vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XCV2 vcas vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XCV3 vcas vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XCV4 vcas vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XCV5 vcas vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XCV6 vcas vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XCV7 vcas vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XCV8 vcas vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XCV9 vcas vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XCV10 vcas vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XCV11 vcas vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XCV12 vcas vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XCV13 vcas vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XCV14 vcas vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XCV15 vcas vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XCV16 vcas vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XCV17 vcas vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XCV18 vcas vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XCV19 vcas vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XCV20 vcas vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XCV21 vcas vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XCV22 vcas vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XCV23 vcas vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XCV24 vcas vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XCV25 vcas vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30

* start-up
* The reference loop through vcas has a zero-current state. If vcas is
* low, iref rises and this device pulls vcas up, and it is off otherwise.
* 10 um, because iref stops at vdd during a ramp and a 1 um device started
* the loop only after 4 us at fs, 1.62 V, -40 C. Long L for low leakage.
* Two fingers of 5 um, because one finger of 10 um is taller than the
* layout's bias row.
XMSU vdd iref vcas vss sky130_fd_pr__nfet_01v8 l=0.5 w=10 nf=2
+ ad={1*5*0.29} as={2*5*0.29} pd={2*(5+0.29)} ps={4*(5+0.29)}

* sink bias
* 50 uA, so M6 carries 30 times it. L 0.2 like M6. The width is trimmed to
* 2 um for M6's 1.43 mA at tt, because M6 sits at a lower Vds than MS.
XMS vsink vsink nms vss sky130_fd_pr__nfet_01v8 l=0.2 w=2 nf=1
+ ad={1*2*0.29} as={1*2*0.29} pd={2*(2+0.29)} ps={2*(2+0.29)}
* one of M6's 30 degeneration strips, so MS drops what M6 drops
XRMS nms vss vss sky130_fd_pr__res_high_po_0p69 l=9
* one unit of 30 x 30 um, 1.8 pF
XCS vsink vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30

* follower replica
* two M5 fingers, at about M5's finger current, so out settles at nlevel
XMR vreplica vreplica nlevel vss sky130_fd_pr__nfet_01v8 l=0.15 w=4 nf=2
+ ad={1*2*0.29} as={2*2*0.29} pd={2*(2+0.29)} ps={4*(2+0.29)}
* sets out at 0.55 V at tt, which leaves vbuf 0.18 V below vdd at ss_cold
XRL nlevel vss vss sky130_fd_pr__res_high_po_0p69 l=30.8

* vbuf follower replica
* One 40th of the vbuf follower, so vshift sits one follower Vsg below vreplica.
* Its 5 uA comes out of the replica column, and the level resistor is trimmed for it.
XPR vshift vshift vreplica vreplica sky130_fd_pr__pfet_01v8 l=0.35 w=16 nf=4
+ ad={2*4*0.29} as={3*4*0.29} pd={4*(4+0.29)} ps={6*(4+0.29)}
* about 85 kohm, 5 uA from vshift at tt
XRSHIFT vshift vss vss sky130_fd_pr__res_high_po_0p69 l=150
* three 30 x 30 um units, 5.4 pF, about seven times the follower's Cgs, so that
* vshift holds while vbuf takes a range change
XCSHIFT1 vshift vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XCSHIFT2 vshift vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XCSHIFT3 vshift vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30

* vbuf follower
* 40 times the replica finger. Its 1/gm of 300 ohm or less takes the 0.4 pC that each
* range change pushes through Rb.
XMF vss vshift vbuf vbuf sky130_fd_pr__pfet_01v8 l=0.35 w=640 nf=160
+ ad={80*4*0.29} as={81*4*0.29} pd={160*(4+0.29)} ps={162*(4+0.29)}
* six mirror units, 300 uA
XMPF vbuf pref vdd vdd sky130_fd_pr__pfet_01v8 l=0.35 w=768 nf=96
+ ad={48*8*0.29} as={49*8*0.29} pd={96*(8+0.29)} ps={98*(8+0.29)}
* one unit of 30 x 30 um, 1.8 pF
XCB vbuf vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30

* enable chain
* input stage sized like the range pin's, for the buf_2 that drives enable
XMEN1 standby enable vss vss sky130_fd_pr__nfet_01v8 l=0.15 w=0.65 nf=1
+ ad={0.65*0.29} as={0.65*0.29} pd={2*(0.65+0.29)} ps={2*(0.65+0.29)}
XMEP1 standby enable vdd vdd sky130_fd_pr__pfet_01v8 l=0.15 w=1 nf=1
+ ad={1*0.29} as={1*0.29} pd={2*(1+0.29)} ps={2*(1+0.29)}
XMEN2 enabled standby vss vss sky130_fd_pr__nfet_01v8 l=0.15 w=1 nf=1
+ ad={1*0.29} as={1*0.29} pd={2*(1+0.29)} ps={2*(1+0.29)}
XMEP2 enabled standby vdd vdd sky130_fd_pr__pfet_01v8 l=0.15 w=2 nf=1
+ ad={2*0.29} as={2*0.29} pd={2*(2+0.29)} ps={2*(2+0.29)}

* standby switches
* iref to vss, and M1's gate with it through Rfeed. It also sinks a reference
* left on in standby: 200 uA holds iref near 40 mV at tt, far below the 0.43 V
* at which MN3 starts to draw from vdd through the pref pull-up and MN4.
XMSI iref standby vss vss sky130_fd_pr__nfet_01v8 l=0.15 w=4 nf=2
+ ad={1*2*0.29} as={2*2*0.29} pd={2*(2+0.29)} ps={4*(2+0.29)}
* pref to vdd, so every pfet unit is off
XMPU pref enabled vdd vdd sky130_fd_pr__pfet_01v8 l=0.15 w=2 nf=1
+ ad={2*0.29} as={2*0.29} pd={2*(2+0.29)} ps={2*(2+0.29)}
* vcas up to a threshold below vdd, so MB2 conducts the moment iref returns
* and the reference loop never rests in its zero-current state. MC2's leg is
* opened by XMCS. A pfet to vdd held the switch pfets of lna_steer at a Vsg of
* zero and leaked 54 nA at tt from vcas into the clamped cascode gate.
XMHV vdd standby vcas vss sky130_fd_pr__nfet_01v8 l=0.15 w=1 nf=1
+ ad={1*0.29} as={1*0.29} pd={2*(1+0.29)} ps={2*(1+0.29)}
* vsink to vss
XMVS vsink standby vss vss sky130_fd_pr__nfet_01v8 l=0.15 w=1 nf=1
+ ad={1*0.29} as={1*0.29} pd={2*(1+0.29)} ps={2*(1+0.29)}
.ends lna_bias
