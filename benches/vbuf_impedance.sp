Lichen-RX vbuf source impedance
.include ../design/lna_bias.spice
.include reference.spice

* supplies, reference and enable
Vdd vdd 0 {vdd}
Vdd_ref vdd_ref 0 {vdd}
Ifeed ref_feed 0 200u
xref iref ref_feed vdd vdd_ref reference
Venable enable 0 {vdd}

* test current into vbuf, which otherwise feeds only Rb
Itest 0 vbuf dc 0 ac 1
xbias iref gate vcas vbuf vsink enable standby vdd 0 lna_bias

.control
set num_threads=1

* resistive part where the decouplers are open
ac lin 1 1meg 1meg
let zout_vbuf_ohm = mag(v(vbuf))
echo "zout_vbuf_ohm = $&zout_vbuf_ohm"

* where Rb Cc settles
ac lin 1 50meg 50meg
let zout_vbuf_50mhz_ohm = mag(v(vbuf))
echo "zout_vbuf_50mhz_ohm = $&zout_vbuf_50mhz_ohm"
.endc
.end
