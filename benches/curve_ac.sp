Lichen-RX gain and noise figure from 1.5 to 3.5 GHz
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

* noiseless source, as in noise.sp, so only the amplifier is referred to the input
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

* high-gain range, gain and noise
ac lin 81 1.5g 3.5g
wrdata gain_high.txt v(out) v(port)
noise v(out) Vsource lin 81 1.5g 3.5g 1
setplot noise1
wrdata noise_high.txt inoise_spectrum onoise_spectrum

* low-gain range, gain and noise
alterparam lowgain=1
reset
ac lin 81 1.5g 3.5g
wrdata gain_low.txt v(out) v(port)
* Drop the high range's plots, so that noise1 is this range's spectrum.
destroy all
noise v(out) Vsource lin 81 1.5g 3.5g 1
setplot noise1
wrdata noise_low.txt inoise_spectrum onoise_spectrum
let points = length(frequency)
echo "points = $&points"
.endc
.end
