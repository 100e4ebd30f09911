Lichen-RX steering split at 2.45 GHz
.include ../design/lna_stage.spice
.include ../design/lna_steer.spice
.include ../design/lna_bias.spice
.include coils.spice

.param lowgain=0

* supplies, reference and range
Vdd vdd 0 {vdd}
Iref vdd iref 100u
Vlowgain lowgain 0 {lowgain*vdd}

* Feed each block's vdd pin through its own 0 V sense. The stage's pin reaches only the load
* strips, so its current is M2's drain current, and the steer's pin carries M3's through MS.
* The buffer's input (about 50 fF through Cc) is left off the load node for that reason.
Vsense_load vdd vdd_load 0
Vsense_steer vdd vdd_steer 0

* input through the gate coil, and senses on the degeneration and the gate feed
Vsource source 0 dc 0 ac 1
Rsource source port 50
xlg port rfin coil l={lg}
xls deg deg_sense coil l={ls}
Vsense_deg deg_sense 0 0
Vsense_feed feed gate 0

xstage rfin gate deg casc vcas load vdd_load 0 lna_stage
xsteer casc vcas lowgain vdd_steer 0 lna_steer
xbias iref feed vcas vbuf vsink vdd 0 lna_bias

.control
set num_threads=1

* keep results in the const plot, which every later analysis can reach
setplot const
let share_range = vector(2)
let casc_range = vector(2)
let m3_range = vector(2)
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
  let range = range + 1
end

* report
let share_m2_high = share_range[0]
let share_m2_low = share_range[1]
let step_db = db(share_m2_high / share_m2_low)
let casc_high = casc_range[0]
let casc_low = casc_range[1]
let m3_ma_low = 1e3 * m3_range[1]
echo "casc_high = $&casc_high"
echo "casc_low = $&casc_low"
echo "m3_ma_low = $&m3_ma_low"
echo "share_m2_high = $&share_m2_high"
echo "share_m2_low = $&share_m2_low"
echo "step_db = $&step_db"
.endc

.end
