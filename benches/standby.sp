Lichen-RX standby current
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
.include tone_step.spice

* enable low and no signal, range set by lowgain
* awake=1 holds enable high from the operating point until it falls at 10 ns, and
* tone sets the EMF of a 2.45 GHz tone (6.32 mV for -40 dBm available from 50 ohm)
.param lowgain=0 awake=0 tone=0
Vpin pin 0 {lowgain*vdd}
Venable enable_pin 0 pwl(0 {awake*vdd} 10n {awake*vdd} 11n 0)

* tone through the edge and from 10 ns before the window on
* Vstop cancels the first tone after 73 whole cycles, 29.8 ns, so the bias decays
* in coarse steps between the two with no tone.
Vsource source tone_mid sin(0 {tone} 2.45g)
Vstop tone_mid tone_late sin(0 {-tone} 2.45g {73/2.45g})
Vlate tone_late 0 sin(0 {tone} 2.45g 0.99796u)
Rsource source port 50

.control
set num_threads=1
save i(vdd) v(iref)

* keep each current, in uA into vdd, in the const plot that every run can reach
setplot const
let current_ua = vector(4)
let iref_mv = 0

* reference off, high-gain range
* The current is averaged late in a transient, so a node that the operating
* point left off its level has had 10 us to move.
alterparam ifeed=0
reset
tran 20n 10u 0 50n
meas tran idd_off_high avg i(vdd) from=8u to=10u
let current_ua[0] = -1e6*idd_off_high

* reference off, low-gain range
alterparam lowgain=1
reset
tran 20n 10u 0 50n
meas tran idd_off_low avg i(vdd) from=8u to=10u
let current_ua[1] = -1e6*idd_off_low

* reference left on at 100 uA and at 200 uA, high-gain range
alterparam lowgain=0
alterparam ifeed=100u
reset
tran 20n 10u 0 50n
meas tran idd_on_100u avg i(vdd) from=8u to=10u
let current_ua[2] = -1e6*idd_on_100u

alterparam ifeed=200u
reset
tran 20n 10u 0 50n
meas tran idd_on_200u avg i(vdd) from=8u to=10u
meas tran iref_200u avg v(iref) from=8u to=10u
let current_ua[3] = -1e6*idd_on_200u
let iref_mv = 1e3*iref_200u

* enable falling at 10 ns with the tone present, reference on, high-gain range
* The current is averaged over the ten tone cycles centred 1 us after the edge.
* tone_step.spice makes the step follow the tone's charge, about ten steps a
* cycle where the tone is applied and coarse steps between.
alterparam ifeed=200u
alterparam awake=1
alterparam tone=6.3246m
reset
tran 1n 1.015u 0 5n
meas tran idd_sleep avg i(vdd) from=1.00796u to=1.01204u
let sleep_ua = -1e6*idd_sleep
echo "sleep_ua = $&sleep_ua"

* report
let idd_off_high_ua = current_ua[0]
let idd_off_low_ua = current_ua[1]
let idd_on_100u_ua = current_ua[2]
let idd_on_200u_ua = current_ua[3]
let iref_on_100u_ua = idd_on_100u_ua - idd_off_high_ua
let iref_on_200u_ua = idd_on_200u_ua - idd_off_high_ua
let iref_200u_mv = iref_mv
echo "idd_off_high_ua = $&idd_off_high_ua"
echo "idd_off_low_ua = $&idd_off_low_ua"
echo "idd_on_100u_ua = $&idd_on_100u_ua"
echo "idd_on_200u_ua = $&idd_on_200u_ua"
echo "iref_on_100u_ua = $&iref_on_100u_ua"
echo "iref_on_200u_ua = $&iref_on_200u_ua"
echo "iref_200u_mv = $&iref_200u_mv"

* each range, and each reference level, is judged against its row
echo "idd_ua = $&idd_off_high_ua"
echo "idd_ua = $&idd_off_low_ua"
echo "iref_on_ua = $&iref_on_100u_ua"
echo "iref_on_ua = $&iref_on_200u_ua"
.endc
.end
