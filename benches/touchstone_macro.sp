Lichen-RX macro as a three-port from 0.1 to 10 GHz
.include $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice
.include ../design/lna_core.spice
.include ../design/lna_stage.spice
.include ../design/lna_steer.spice
.include ../design/lna_bias.spice
.include ../design/lna_buffer.spice
.include ../design/lichen_rx.spice
.include coils.spice
.include reference.spice

* supplies, reference and pin drivers as in fixture.spice
Vdd vdd 0 {vdd}
Vdd_iref vdd_iref 0 {vdd}
Vdd_ref vdd_ref 0 {vdd}
Vdrive vdrive 0 {vdd}
.param ifeed=200u
Ifeed ref_feed 0 {ifeed}
xref iref ref_feed vdd_iref vdd_ref reference
xpin pin 0 0 vdrive vdrive lowgain sky130_fd_sc_hd__buf_2
xenable enable_pin 0 0 vdrive vdrive enable sky130_fd_sc_hd__buf_2

.param lowgain=0
Vpin pin 0 {lowgain*vdd}
Venable enable_pin 0 {vdd}

* the bare macro, with no coils, no Rseries and no mixer gate
xdut rfin deg out lowgain enable iref vdd 0 lichen_rx

* bias tees
* rfin and deg go to ground at DC, as Lg and Ls take them, and out only through
* its DC block, so that the port's 50 ohm does not bias the follower.
Lrfin rfin 0 1m
Crfin port1 rfin 1u
Cdeg port2 deg 1u
Cout port3 out 1u

* Ls's loss resistor of coils.spice is kept in deg's DC path, because its 0.85 ohm
* under M1's source moves the supply current by about 0.45 mA.
Ldeg deg deg_dc 1m
Rdeg deg_dc 0 {2*3.14159265*2.45g*ls/10}

V1 port1 0 dc 0 ac 1 portnum 1 z0 50
V2 port2 0 dc 0 ac 1 portnum 2 z0 50
V3 port3 0 dc 0 ac 1 portnum 3 z0 50

.control
set num_threads=1
set wr_singlescale
set wr_vecnames

op
let idd_ma = -1000*(i(vdd) + i(vdd_iref))
echo "idd_ma = $&idd_ma"
let deg_mv = 1000*v(deg)
echo "deg_mv = $&deg_mv"
let rdeg_ohm = @rdeg[resistance]
echo "rdeg_ohm = $&rdeg_ohm"

* 50 MHz steps, so 2.45 GHz is a point
sp lin 199 0.1g 10g
wrdata sparameters.txt S_1_1 S_1_2 S_1_3 S_2_1 S_2_2 S_2_3 S_3_1 S_3_2 S_3_3
.endc
.end
