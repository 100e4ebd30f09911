* Bench reference current
* The radio's bias block: a pfet mirror on vdd, so iref can never rise above
* the supply. The feed side draws from its own source (vdd_ref, at vdd), so vdd
* carries only the 100 uA that enters iref. Long fingers for output resistance.
.subckt reference iref feed vdd vdd_ref
XMD feed feed vdd_ref vdd_ref sky130_fd_pr__pfet_01v8 l=1 w=40 nf=4
+ ad={2*10*0.29} as={3*10*0.29} pd={4*(10+0.29)} ps={6*(10+0.29)}
XMO iref feed vdd vdd sky130_fd_pr__pfet_01v8 l=1 w=40 nf=4
+ ad={2*10*0.29} as={3*10*0.29} pd={4*(10+0.29)} ps={6*(10+0.29)}
.ends reference
