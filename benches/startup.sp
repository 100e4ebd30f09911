Lichen-RX start-up from a supply ramp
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

* supply and reference ramp up together from zero in 1 us, and the reference's
* pfet mirror holds iref below vdd throughout
* The bias loop through vcas also has a zero-current state, so the run
* starts from zero with uic instead of from an operating point.
Vdd vdd 0 pwl(0 0 1u {vdd})
Vdrive vdrive 0 pwl(0 0 1u {vdd})
Vdd_ref vdd_ref 0 pwl(0 0 1u {vdd})
Ifeed ref_feed 0 pwl(0 0 1u 200u)
xref iref ref_feed vdd vdd_ref reference
xpin pin 0 0 vdrive vdrive lowgain sky130_fd_sc_hd__buf_2
Vpin pin 0 0
* enable tied to the pin supply, so it rises with the ramp
xenable vdrive 0 0 vdrive vdrive enable sky130_fd_sc_hd__buf_2

* amplifier between its coils, no signal
Rsource port 0 50
xlg port lgend coil l={lg}
Rseries lgend rfin {rseries}
xls deg 0 coil l={ls}
xdut rfin deg out lowgain enable iref vdd 0 lichen_rx
Cmix out 0 100f

.control
set num_threads=1
tran 1n 5u 0 5n uic

* current after the ramp, iref included
meas tran idd_start avg i(vdd) from=4.5u to=5u
let idd_ma = -1000*idd_start
echo "idd_ma = $&idd_ma"

* current 2 us after the ramp, which shows how fast the loop regenerates
meas tran idd_early avg i(vdd) from=2.9u to=3u
let idd_3us_ma = -1000*idd_early
echo "idd_3us_ma = $&idd_3us_ma"

* highest iref over the supply, which the mirror reference keeps negative
let iref_over = v(iref) - v(vdd)
meas tran iref_over_peak max iref_over
let iref_over_vdd_mv = 1000*iref_over_peak
echo "iref_over_vdd_mv = $&iref_over_vdd_mv"
.endc
.end
