Lichen-RX stack headroom at -20 dBm
.include ../design/lna_stage.spice
.include ../design/lna_steer.spice
.include ../design/lna_bias.spice
.include ../design/lna_buffer.spice
.include coils.spice
.include input_resistance.spice
.include reference.spice

* The blocks are wired here rather than through lna_core, because the devices
* are probed by name and the extracted core is flat. This bench is schematic only.

* supplies, reference, enable and high-gain range
Vdd vdd 0 {vdd}
Vdd_ref vdd_ref 0 {vdd}
Ifeed ref_feed 0 200u
xref iref ref_feed vdd vdd_ref reference
Venable enable 0 {vdd}
Vlowgain lowgain 0 0

* -20 dBm available from 50 ohm is 63.2 mV of EMF
Vsource source 0 sin(0 63.246m 2.45g)
Rsource source port 50
xlg port lgend coil l={lg}
Rseries lgend rfin {rseries}
xls deg 0 coil l={ls}

* amplifier from its blocks, mixer gate on out
xstage rfin gate deg casc vcas load vdd 0 lna_stage
xsteer casc vcas load lowgain vdd 0 lna_steer
xbias iref gate vcas vbuf vsink enable standby vdd 0 lna_bias
xbuffer load vbuf vsink standby out vdd 0 lna_buffer
Cmix out 0 100f

.control
set num_threads=1
save v(deg) v(casc) v(load)
save @m.xstage.xm1a.msky130_fd_pr__nfet_01v8[vdsat] @m.xstage.xm2.msky130_fd_pr__nfet_01v8[vdsat]
save @m.xsteer.xm2b.msky130_fd_pr__nfet_01v8[vdsat]
tran 2p 8n 0 4p

* least margin over the last four cycles, on one of the four identical M1 rows
let m1 = v(casc) - v(deg) - @m.xstage.xm1a.msky130_fd_pr__nfet_01v8[vdsat]
let m2 = v(load) - v(casc) - @m.xstage.xm2.msky130_fd_pr__nfet_01v8[vdsat]
let m2b = v(load) - v(casc) - @m.xsteer.xm2b.msky130_fd_pr__nfet_01v8[vdsat]
meas tran m1_least min m1 from=6.3n to=8n
meas tran m2_least min m2 from=6.3n to=8n
meas tran m2b_least min m2b from=6.3n to=8n
let headroom_m1_mv = 1000 * m1_least
let headroom_m2_mv = 1000 * min(m2_least, m2b_least)
echo "headroom_m1_mv = $&headroom_m1_mv"
echo "headroom_m2_mv = $&headroom_m2_mv"

* both devices are judged against the one limit
echo "headroom_mv = $&headroom_m1_mv"
echo "headroom_mv = $&headroom_m2_mv"
.endc
.end
