Lichen-RX core gain at 2.45 GHz
.include ../design/lna_core.spice
.include ../design/lna_stage.spice
.include ../design/lna_steer.spice
.include ../design/lna_bias.spice
.include coils.spice
.include input_resistance.spice
.include reference.spice

* supplies, reference, enable and range
Vdd vdd 0 {vdd}
Vdd_ref vdd_ref 0 {vdd}
Ifeed ref_feed 0 200u
xref iref ref_feed vdd vdd_ref reference
Venable enable 0 {vdd}
Vlowgain lowgain 0 0

* port through the gate coil, degeneration coil to ground
Vsource source 0 dc 0 ac 1
Rsource source port 50
xlg port lgend coil l={lg}
Rseries lgend rfin {rseries}
xls deg 0 coil l={ls}
xdut rfin deg load lowgain enable standby iref vbuf vsink vdd 0 lna_core

* the buffer's input through Cc
Cbuffer load 0 50f

.control
set num_threads=1
ac lin 1 2.45g 2.45g
let gain_db = db(v(load) / v(port))
echo "gain_db = $&gain_db"
.endc
.end
