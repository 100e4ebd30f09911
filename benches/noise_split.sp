Lichen-RX noise contributions at 2.45 GHz
.include $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice
.include ../design/lna_core.spice
.include ../design/lna_stage.spice
.include ../design/lna_steer.spice
.include ../design/lna_bias.spice
.include ../design/lna_buffer.spice
.include ../design/lichen_rx.spice
.include coils.spice
.include input_resistance.spice
.include reference.spice
.include fixture.spice

* noiseless source and high-gain range, as in the noise bench
.param lowgain=0
Vpin pin 0 {lowgain*vdd}
Venable enable_pin 0 {vdd}
Vsource source 0 dc 0 ac 1
Rsource source port 50 noisy=0

.control
set num_threads=1
set sqrnoise
set wr_singlescale
set wr_vecnames

* one point a summary, so every device's own density is kept
noise v(out) Vsource lin 1 2.45g 2.45g 1
setplot noise1
wrdata noise.txt inoise_spectrum onoise_spectrum
set filetype=ascii
write contributions.raw
.endc
.end
