Lichen-RX amplifier as benched, a two-port from 0.1 to 10 GHz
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

.param lowgain=0
Vpin pin 0 {lowgain*vdd}
Venable enable_pin 0 {vdd}

* ports as in sp.sp, port 2 on out through a bench DC block
V1 port 0 dc 0 ac 1 portnum 1 z0 50
V2 port2 0 dc 0 ac 1 portnum 2 z0 50
Cblock port2 out 100n

.control
set num_threads=1
set wr_singlescale
set wr_vecnames

op
let idd_ma = -1000*(i(vdd) + i(vdd_iref))
echo "idd_ma = $&idd_ma"
let deg_mv = 1000*v(deg)
echo "deg_mv = $&deg_mv"
let rseries_ohm = @rseries[resistance]
echo "rseries_ohm = $&rseries_ohm"

* 50 MHz steps, so 2.45 GHz is a point
sp lin 199 0.1g 10g
wrdata sparameters.txt S_1_1 S_1_2 S_2_1 S_2_2
.endc
.end
