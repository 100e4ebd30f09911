* Lichen-RX top cell
.subckt lichen_rx rfin deg out lowgain iref vdd vss

xstage rfin gate deg casc vcas load vdd vss lna_stage
xsteer casc vcas load lowgain vdd vss lna_steer
xbias iref gate vcas vbuf vsink vdd vss lna_bias
xbuffer load vbuf vsink out vdd vss lna_buffer

* wire load estimates between blocks
CWTGATE gate vss 10f
CWTCASC casc vss 20f
CWTVCAS vcas vss 20f
CWTLOAD load vss 20f
CWTVBUF vbuf vss 10f
CWTVSINK vsink vss 10f
CWTOUT out vss 10f
CWTLOWGAIN lowgain vss 10f
CWTIREF iref vss 10f
.ends lichen_rx
