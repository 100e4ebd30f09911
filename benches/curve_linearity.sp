Lichen-RX gain against input level in either range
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

* range from the lowgain parameter, as in ac.sp
.param lowgain=0
Vpin pin 0 {lowgain*vdd}
Venable enable_pin 0 {vdd}
Vsource source 0 sin(0 6.3246m 2.45g)
Rsource source port 50

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(out) v(port)

* step the available power up to 0 dBm, because the low range compresses
* about 5 dB above the high range
foreach level 40 30 24 20 16 14 12 10 8 6 4 2 0
  let emf = sqrt(8*50*1e-3*10^(-$level/10))
  alter @vsource[sin] = [ 0 $&emf 2.45g ]
  tran 2p 12n 0 4p
  wrdata level_m{$level}.txt v(out) v(port)
end
.endc
.end
