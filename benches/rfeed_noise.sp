Lichen-RX gate feed noise at 2.45 GHz
.include $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice
.include ../design/lna_stage.spice
.include ../design/lna_steer.spice
.include ../design/lna_bias.spice
.include ../design/lna_buffer.spice
.include coils.spice
.include input_resistance.spice
.include reference.spice

* The blocks are wired here rather than through lna_core, because the feed resistor
* is probed by name and the extracted core is flat. This bench is schematic only.

* supplies, reference, enable and high-gain range
Vdd vdd 0 {vdd}
Vdd_ref vdd_ref 0 {vdd}
Ifeed ref_feed 0 200u
xref iref ref_feed vdd vdd_ref reference
Venable enable 0 {vdd}
Vlowgain lowgain 0 0

* noiseless source between the coils
Vsource source 0 dc 0 ac 1
Rsource source port 50 noisy=0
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
set sqrnoise
set wr_singlescale
set wr_vecnames

noise v(out) Vsource lin 1 2.45g 2.45g 1
setplot noise1
* the kit's res_high_po_0p69 wraps its head and body resistors in an inner x0
let onoise_rfeed = onoise_r.xbias.xrfeed.x0.rbody + onoise_r.xbias.xrfeed.x0.rhead
wrdata rfeed.txt inoise_spectrum onoise_spectrum onoise_rfeed
.endc
.end
