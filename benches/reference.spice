* Bench reference current
* The radio's bias block: a pfet mirror on vdd, so iref can never rise above
* the supply. The feed side draws from its own source (vdd_ref, at vdd), so vdd
* carries only the 200 uA that enters iref. Long fingers for output resistance,
* eight of them at 25 uA each, so the output stays saturated at ss, 1.62 V, -40 C.
.subckt reference iref feed vdd vdd_ref
XMD feed feed vdd_ref vdd_ref sky130_fd_pr__pfet_01v8 l=1 w=80 nf=8
+ ad={4*10*0.29} as={5*10*0.29} pd={8*(10+0.29)} ps={10*(10+0.29)}
XMO iref feed vdd vdd sky130_fd_pr__pfet_01v8 l=1 w=80 nf=8
+ ad={4*10*0.29} as={5*10*0.29} pd={8*(10+0.29)} ps={10*(10+0.29)}
.ends reference
