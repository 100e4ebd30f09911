* Lichen-RX gain steering
.subckt lna_steer casc vcas lowgain vdd vss

* dump cascode
* 200 fingers of 5 um, 3.3 times M2. The width ratio alone would give 12.7 dB, but
* the input sees less Miller capacitance and M1 more current in the low range,
* which takes 3 dB back.
* The drain sits on vdd and only the gate is switched, so the idle M3 is off and
* hangs just its overlap and source junction on casc.
XM3 vdd m3gate casc vss sky130_fd_pr__nfet_01v8 l=0.15 w=1000 nf=200
+ ad={100*5*0.29} as={101*5*0.29} pd={200*(5+0.29)} ps={202*(5+0.29)}

* gate switch to vcas, low range
* The switch and vcas's MIM are the RF ground of M3's gate. The pfet carries it
* where vcas is high and the nfet where vcas is low (fs, hot, low supply).
* The pfet's n-well sits on vcas, so it has no body effect.
XMTN vcas switch_high m3gate vss sky130_fd_pr__nfet_01v8 l=0.15 w=200 nf=40
+ ad={20*5*0.29} as={21*5*0.29} pd={40*(5+0.29)} ps={42*(5+0.29)}
XMTP vcas switch_low m3gate vcas sky130_fd_pr__pfet_01v8 l=0.15 w=400 nf=80
+ ad={40*5*0.29} as={41*5*0.29} pd={80*(5+0.29)} ps={82*(5+0.29)}

* gate clamp to vss, high range
XMOFF m3gate switch_low vss vss sky130_fd_pr__nfet_01v8 l=0.15 w=20 nf=4
+ ad={2*5*0.29} as={3*5*0.29} pd={4*(5+0.29)} ps={6*(5+0.29)}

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

* pfet and clamp gates, low in the low range
* Fingers of 4 um keep both devices in the wide model bin, whose 3 um fingers fail at ff, -40 C.
XMN3 switch_low lowgain_buffered vss vss sky130_fd_pr__nfet_01v8 l=0.15 w=8 nf=2
+ ad={1*4*0.29} as={2*4*0.29} pd={2*(4+0.29)} ps={4*(4+0.29)}
XMP3 switch_low lowgain_buffered vdd vdd sky130_fd_pr__pfet_01v8 l=0.15 w=16 nf=4
+ ad={2*4*0.29} as={3*4*0.29} pd={4*(4+0.29)} ps={6*(4+0.29)}

* nfet gate, high in the low range
XMN4 switch_high switch_low vss vss sky130_fd_pr__nfet_01v8 l=0.15 w=8 nf=2
+ ad={1*4*0.29} as={2*4*0.29} pd={2*(4+0.29)} ps={4*(4+0.29)}
XMP4 switch_high switch_low vdd vdd sky130_fd_pr__pfet_01v8 l=0.15 w=16 nf=4
+ ad={2*4*0.29} as={3*4*0.29} pd={4*(4+0.29)} ps={6*(4+0.29)}
.ends lna_steer
