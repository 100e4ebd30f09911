* Lichen-RX gain steering
.subckt lna_steer casc vcas lowgain vdd vss

* dump cascode
* 200 fingers of 5 um, 3.3 times M2. The width ratio alone would give 12.7 dB, but
* the input sees less Miller capacitance and M1 more current in the low range,
* which takes 3 dB back, so 2.5 times gave only 8 dB at the output.
XM3 dump vcas casc vss sky130_fd_pr__nfet_01v8 l=0.15 w=1000 nf=200
+ ad={100*5*0.29} as={101*5*0.29} pd={200*(5+0.29)} ps={202*(5+0.29)}

* dump switch
* 60 fingers of 5 um drop under 0.1 V at 4.3 mA (ss_cold), so M3's drain sits above M2's.
* A larger drop is still saturated but lets DIBL pull the split back toward M2 (6.8 dB at 40 um).
XMS dump switch_gate vdd vdd sky130_fd_pr__pfet_01v8 l=0.15 w=300 nf=60
+ ad={30*5*0.29} as={31*5*0.29} pd={60*(5+0.29)} ps={62*(5+0.29)}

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

* four times again, toward the 0.36 pF gate of MS
* Fingers of 4 um keep both devices in the wide model bin, whose 3 um fingers fail at ff, -40 C.
XMN3 switch_gate lowgain_buffered vss vss sky130_fd_pr__nfet_01v8 l=0.15 w=8 nf=2
+ ad={1*4*0.29} as={2*4*0.29} pd={2*(4+0.29)} ps={4*(4+0.29)}
XMP3 switch_gate lowgain_buffered vdd vdd sky130_fd_pr__pfet_01v8 l=0.15 w=16 nf=4
+ ad={2*4*0.29} as={3*4*0.29} pd={4*(4+0.29)} ps={6*(4+0.29)}

.ends lna_steer
