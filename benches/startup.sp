Lichen-RX start-up from a supply ramp
.include $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice
.include ../design/lna_core.spice
.include ../design/lna_stage.spice
.include ../design/lna_steer.spice
.include ../design/lna_bias.spice
.include ../design/lna_buffer.spice
.include ../design/lichen_rx.spice
.include coils.spice

* supply and reference ramp up together from zero in 1 us
* The bias loop through vcas also has a zero-current state, so the run
* starts from zero with uic instead of from an operating point.
Vdd vdd 0 pwl(0 0 1u {vdd})
Vdrive vdrive 0 pwl(0 0 1u {vdd})
Iref vdd iref pwl(0 0 1u 100u)
xpin pin 0 0 vdrive vdrive lowgain sky130_fd_sc_hd__buf_2
Vpin pin 0 0

* amplifier between its coils, no signal
Rsource port 0 50
xlg port rfin coil l={lg}
xls deg 0 coil l={ls}
xdut rfin deg out lowgain iref vdd 0 lichen_rx
Cmix out 0 100f

.control
set num_threads=1
tran 1n 5u 0 5n uic

* current after the ramp, iref included
meas tran idd_start avg i(vdd) from=4.5u to=5u
let idd_ma = -1000*idd_start
echo "idd_ma = $&idd_ma"
.endc
.end
