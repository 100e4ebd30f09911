Lichen-RX steering split at 2.45 GHz, switch resistance and vcas at a range change
.include ../design/lna_stage.spice
.include ../design/lna_steer.spice
.include ../design/lna_bias.spice
.include coils.spice
.include input_resistance.spice
.include reference.spice

* lowgain selects the range of the operating point and the ac runs; hop=1 moves the pin
* to the other range at 10 ns and back at 50 ns in the transient run
.param lowgain=0 hop=0

* supplies, reference, enable and range
Vdd vdd 0 {vdd}
Vdd_ref vdd_ref 0 {vdd}
Ifeed ref_feed 0 200u
xref iref ref_feed vdd vdd_ref reference
Venable enable 0 {vdd}
Vlowgain lowgain 0 pwl(0 {lowgain*vdd} 10n {lowgain*vdd} 10.1n {abs(lowgain-hop)*vdd}
+ 50n {abs(lowgain-hop)*vdd} 50.1n {lowgain*vdd})

* Feed each block's vdd pin through its own 0 V sense. The stage's pin reaches only the load
* strips, so its current is the load's, that of M2 and M2B. The steer's pin carries M3's.
* The buffer's input (about 50 fF through Cc) is left off the load node for that reason.
Vsense_load vdd vdd_load 0
Vsense_steer vdd vdd_steer 0

* input through the gate coil, and senses on the degeneration and the gate feed
Vsource source 0 dc 0 ac 1
Rsource source port 50
xlg port lgend coil l={lg}
Rseries lgend rfin {rseries}
xls deg deg_sense coil l={ls}
Vsense_deg deg_sense 0 0
Vsense_feed gate_feed gate 0

xstage rfin gate deg casc vcas load vdd_load 0 lna_stage
xsteer casc vcas load lowgain vdd_steer 0 lna_steer
xbias iref gate_feed vcas vbuf vsink enable standby vdd 0 lna_bias

.control
set num_threads=1

* keep results in the const plot, which every later analysis can reach
setplot const
let share_range = vector(2)
let casc_range = vector(2)
let m3_range = vector(2)
let ron_range = vector(2)
let range = 0

* range 0 is high gain, range 1 low gain
while range < 2
  alterparam lowgain=$&range
  reset
  op
  let casc_range[range] = v(casc)
  let m3_range[range] = i(vsense_steer)

  * M1's drain current is its source current less its gate current, which comes
  * through the coil from the source and through the feed from the bias.
  ac lin 1 2.45g 2.45g
  let drain_m1 = i(vsense_deg) + i(vsource) - i(vsense_feed)
  let share_range[range] = mag(i(vsense_load)) / mag(drain_m1)

  * the gate switch that is on, M2B's in the high range and M3's in the low range:
  * its resistance is that of its two channels in parallel at Vds = 0, from the
  * operating point, so this bench needs the schematic of lna_steer
  if range = 0
    let ron_range[range] = 1 / (@m.xsteer.xmtn2.msky130_fd_pr__nfet_01v8[gds] + @m.xsteer.xmtp2.msky130_fd_pr__pfet_01v8[gds])
  else
    let ron_range[range] = 1 / (@m.xsteer.xmtn.msky130_fd_pr__nfet_01v8[gds] + @m.xsteer.xmtp.msky130_fd_pr__pfet_01v8[gds])
  end
  let range = range + 1
end

* report of the split: the load's share of M1's signal current, through M2 and M2B
let share_m2_high = share_range[0]
let share_m2_low = share_range[1]
let step_db = db(share_m2_high / share_m2_low)
let casc_high = casc_range[0]
let casc_low = casc_range[1]
let m3_ma_low = 1e3 * m3_range[1]
let ron_m2b_ohm = ron_range[0]
let ron_m3_ohm = ron_range[1]
echo "casc_high = $&casc_high"
echo "casc_low = $&casc_low"
echo "m3_ma_low = $&m3_ma_low"
echo "share_m2_high = $&share_m2_high"
echo "share_m2_low = $&share_m2_low"
echo "step_db = $&step_db"
echo "ron_m3_ohm = $&ron_m3_ohm"
echo "ron_m2b_ohm = $&ron_m2b_ohm"

* each switch that is on is judged against the limit
echo "switch_ohm = $&ron_m3_ohm"
echo "switch_ohm = $&ron_m2b_ohm"

* vcas and casc at a range change, from the high range to the low and back
alterparam lowgain=0
alterparam hop=1
reset
save v(vcas) v(casc)
tran 10p 90n
meas tran vcas_start find v(vcas) at=9n
meas tran vcas_low_min min v(vcas) from=10n to=50n
meas tran vcas_low_max max v(vcas) from=10n to=50n
meas tran vcas_high_min min v(vcas) from=50n to=90n
meas tran vcas_high_max max v(vcas) from=50n to=90n
meas tran vcas_low_20n find v(vcas) at=30n
meas tran vcas_high_20n find v(vcas) at=70n
meas tran casc_low_min min v(casc) from=10n to=50n
meas tran casc_high_min min v(casc) from=50n to=90n

* largest excursion from the level before the first change, in mV, after each change
let vcas_dip_to_low_mv = 1e3 * max(vcas_start - vcas_low_min, vcas_low_max - vcas_start)
let vcas_dip_to_high_mv = 1e3 * max(vcas_start - vcas_high_min, vcas_high_max - vcas_start)
let vcas_dip_mv = max(vcas_dip_to_low_mv, vcas_dip_to_high_mv)
let vcas_settle_to_low_mv = 1e3 * (vcas_low_20n - vcas_start)
let vcas_settle_to_high_mv = 1e3 * (vcas_high_20n - vcas_start)
echo "vcas_dip_to_low_mv = $&vcas_dip_to_low_mv"
echo "vcas_dip_to_high_mv = $&vcas_dip_to_high_mv"
echo "vcas_dip_mv = $&vcas_dip_mv"
echo "vcas_settle_to_low_mv = $&vcas_settle_to_low_mv"
echo "vcas_settle_to_high_mv = $&vcas_settle_to_high_mv"
.endc

.end
