Lichen-RX supply current through bond wires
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

* The fixture's circuit with the IP's vdd and vss pins bonded out. The fixture ties
* the IP to vdd and ground directly, so this deck repeats it with the wires between.

* supplies, the IP's through a bond wire of 1 nH and 0.2 ohm on each of vdd and vss
Vdd vdd 0 {vdd}
Lbond_vdd vdd vdd_wire 1n
Rbond_vdd vdd_wire vdd_pin 0.2
Lbond_vss vss_pin vss_wire 1n
Rbond_vss vss_wire 0 0.2
Vdd_iref vdd_iref 0 {vdd}
Vdd_ref vdd_ref 0 {vdd}
Vdrive vdrive 0 {vdd}

* reference current from a pfet mirror
.param ifeed=200u
Ifeed ref_feed 0 {ifeed}
xref iref ref_feed vdd_iref vdd_ref reference

* range and enable pins from kit buffers on their own supply
xpin pin 0 0 vdrive vdrive lowgain sky130_fd_sc_hd__buf_2
xenable enable_pin 0 0 vdrive vdrive enable sky130_fd_sc_hd__buf_2
Vpin pin 0 0
Venable enable_pin 0 {vdd}

* amplifier between its coils, no signal
* Ls is off-core and returns to the board, and the mixer gate is on the die.
Rsource port 0 50
xlg port lgend coil l={lg}
Rseries lgend rfin {rseries}
xls deg 0 coil l={ls}
xdut rfin deg out lowgain enable iref vdd_pin vss_pin lichen_rx
Cmix out vss_pin 100f

.control
set num_threads=1
save i(vdd)

* idle current late in a transient from the operating point
tran 1n 2u
meas tran idd_awake avg i(vdd) from=1.5u to=2u
let idd_ma = -1000*idd_awake
echo "idd_ma = $&idd_ma"
.endc
.end
