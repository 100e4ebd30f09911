* Lichen-RX gain steering
.subckt lna_steer casc vcas load lowgain vdd vss

* switched part of the main cascode, high range
* 220 um in 88 fingers of 2.5 um beside the fixed 80 um of M2 in lna_stage, so the
* main cascode is 300 um in the high-gain range. Narrow fingers keep its gate poly
* at 4.8 ohm, below the switch's. Its gate is on vcas in the high-gain range and
* on vss in the low-gain range, where M3 takes its place.
XM2B load m2bgate casc vss sky130_fd_pr__nfet_01v8 l=0.15 w=220 nf=88
+ ad={44*2.5*0.29} as={45*2.5*0.29} pd={88*(2.5+0.29)} ps={90*(2.5+0.29)}

* dump cascode, low range
* 88 fingers of 2.5 um, the width of M2B, so casc sees the same cascode width, sits
* within 30 mV of its high-range level and holds M1's current within 2 % in both
* ranges. The load keeps 80/300 of M1's signal current, 11.5 dB by width; M3's drain
* on vdd takes a little more current than M2B's on load, and the ac step at out is
* 11.1 to 11.4 dB at the locked corners.
* The drain sits on vdd and only the gate is switched, so the idle M3 is off and
* hangs just its overlap and source junction on casc. Its gate and its switch's
* channel take about 0.6 pC from vcas when they turn on, a dip of 14 mV on vcas's
* 45 pF, and M2B's as much on the way back.
XM3 vdd m3gate casc vss sky130_fd_pr__nfet_01v8 l=0.15 w=220 nf=88
+ ad={44*2.5*0.29} as={45*2.5*0.29} pd={88*(2.5+0.29)} ps={90*(2.5+0.29)}

* gate switches to vcas
* Each switch and vcas's MIM are the RF ground of its cascode's gate. The pfet carries
* it where vcas is high and the nfet where vcas is low (fs, hot, low supply).
* The pfets' n-wells sit on vcas, so they have no body effect. The 640 um pfet holds
* each switch at 17.7 ohm at ss_cold, within the 20 ohm budget.
* M3's, on in the low range
XMTN vcas switch_high m3gate vss sky130_fd_pr__nfet_01v8 l=0.15 w=200 nf=40
+ ad={20*5*0.29} as={21*5*0.29} pd={40*(5+0.29)} ps={42*(5+0.29)}
XMTP vcas switch_low m3gate vcas sky130_fd_pr__pfet_01v8 l=0.15 w=640 nf=128
+ ad={64*5*0.29} as={65*5*0.29} pd={128*(5+0.29)} ps={130*(5+0.29)}
* M2B's, on in the high range
XMTN2 vcas switch_low m2bgate vss sky130_fd_pr__nfet_01v8 l=0.15 w=200 nf=40
+ ad={20*5*0.29} as={21*5*0.29} pd={40*(5+0.29)} ps={42*(5+0.29)}
XMTP2 vcas switch_high m2bgate vcas sky130_fd_pr__pfet_01v8 l=0.15 w=640 nf=128
+ ad={64*5*0.29} as={65*5*0.29} pd={128*(5+0.29)} ps={130*(5+0.29)}

* gate clamps to vss
* One small finger each: it empties its gate in a few ns, and draws little from vcas
* for the inverter delay in which it and its gate's switch both conduct.
* M3's, on in the high range
XMOFF m3gate switch_low vss vss sky130_fd_pr__nfet_01v8 l=0.15 w=1 nf=1
+ ad={1*0.29} as={1*0.29} pd={2*(1+0.29)} ps={2*(1+0.29)}
* M2B's, on in the low range
XMOFF2 m2bgate switch_high vss vss sky130_fd_pr__nfet_01v8 l=0.15 w=1 nf=1
+ ad={1*0.29} as={1*0.29} pd={2*(1+0.29)} ps={2*(1+0.29)}

* switch drive
* input stage sized like a small gate's input, for the buf_2 that drives lowgain
XMN1 lowgain_inverted lowgain vss vss sky130_fd_pr__nfet_01v8 l=0.15 w=0.65 nf=1
+ ad={0.65*0.29} as={0.65*0.29} pd={2*(0.65+0.29)} ps={2*(0.65+0.29)}
XMP1 lowgain_inverted lowgain vdd vdd sky130_fd_pr__pfet_01v8 l=0.15 w=1 nf=1
+ ad={1*0.29} as={1*0.29} pd={2*(1+0.29)} ps={2*(1+0.29)}

* four times the input stage
XMN2 lowgain_buffered lowgain_inverted vss vss sky130_fd_pr__nfet_01v8 l=0.15 w=2 nf=1
+ ad={2*0.29} as={2*0.29} pd={2*(2+0.29)} ps={2*(2+0.29)}
XMP2 lowgain_buffered lowgain_inverted vdd vdd sky130_fd_pr__pfet_01v8 l=0.15 w=4 nf=1
+ ad={4*0.29} as={4*0.29} pd={2*(4+0.29)} ps={2*(4+0.29)}

* switch gates, low in the low range
* Fingers of 4 um keep both devices in the wide model bin, whose 3 um fingers fail at ff, -40 C.
XMN3 switch_low lowgain_buffered vss vss sky130_fd_pr__nfet_01v8 l=0.15 w=8 nf=2
+ ad={1*4*0.29} as={2*4*0.29} pd={2*(4+0.29)} ps={4*(4+0.29)}
XMP3 switch_low lowgain_buffered vdd vdd sky130_fd_pr__pfet_01v8 l=0.15 w=16 nf=4
+ ad={2*4*0.29} as={3*4*0.29} pd={4*(4+0.29)} ps={6*(4+0.29)}

* switch gates, high in the low range
XMN4 switch_high switch_low vss vss sky130_fd_pr__nfet_01v8 l=0.15 w=8 nf=2
+ ad={1*4*0.29} as={2*4*0.29} pd={2*(4+0.29)} ps={4*(4+0.29)}
XMP4 switch_high switch_low vdd vdd sky130_fd_pr__pfet_01v8 l=0.15 w=16 nf=4
+ ad={2*4*0.29} as={3*4*0.29} pd={4*(4+0.29)} ps={6*(4+0.29)}
.ends lna_steer
