Lichen-RX steering split at 2.45 GHz

.include ../design/lna_stage.spice
.include ../design/lna_steer.spice

* vcas_bias puts casc near 0.3 V. Per corner: ss_cold 1.22, ss 1.17, tt 1.14, ff 1.10.
.param vcas_bias=1.15
.param lowgain_on=0

* supplies and controls
Vdd vdd 0 {vdd}
Vvcas vcas 0 {vcas_bias}
Vlowgain lowgain 0 {lowgain_on*vdd}

* Feed each block's vdd pin through its own 0 V sense. The stage's pin reaches only the load
* strips, so its current is M2's drain current, and the steer's pin carries M3's through MS.
Vsense_load vdd vdd_load 0
Vsense_steer vdd vdd_steer 0

* input drive and gate bias
Vin source 0 dc 0 ac 1
Rsource source rfin 50
Vgate gate_bias 0 0.6
Rbias gate_bias gate_feed 25k
Vsense_bias gate_feed gate 0

* degeneration stand-in
Rdeg deg deg_sense 1
Vsense_deg deg_sense 0 0

Xstage rfin gate deg casc vcas load vdd_load 0 lna_stage
Xsteer casc vcas lowgain vdd_steer 0 lna_steer

.control
set num_threads=1

* keep results in the const plot, which every later analysis can reach
setplot const
let id_target = 6.0e-3
let vg_low = 0
let vg_high = 0
let vg_next = 0
let range = 0
let share_range = vector(2)
let casc_range = vector(2)
let id_m1_range = vector(2)
let id_m3_range = vector(2)
let share_m2_high = 0
let share_m2_low = 0
let step_db = 0
let casc_high = 0
let casc_low = 0
let id_m1_ma_high = 0
let id_m1_ma_low = 0
let id_m3_ma_low = 0

* range 0 is high gain, range 1 low gain
while range < 2
  if range = 1
    echo "switching to the low-gain range"
    alterparam lowgain_on=1
    reset
  end

  * bisect the gate source until M1 carries 6.0 mA
  let vg_low = 0.3
  let vg_high = 1.2
  repeat 20
    let vg_next = (vg_low + vg_high) / 2
    alter vgate = vg_next
    op
    if i(vsense_deg) > id_target
      let vg_high = vg_next
    else
      let vg_low = vg_next
    end
  end
  alter vgate = (vg_low + vg_high) / 2
  op

  let casc_range[range] = v(casc)
  let id_m1_range[range] = i(vsense_deg)
  let id_m3_range[range] = i(vsense_steer)

  * M1's drain current is its source current less its gate current, and the gate current is
  * the drive current plus what arrives through the bias resistor.
  ac lin 1 2.45e9 2.45e9
  let i_m1 = i(vsense_deg) + i(vin) - i(vsense_bias)
  let share_range[range] = mag(i(vsense_load)) / mag(i_m1)

  let range = range + 1
end

* report
let share_m2_high = share_range[0]
let share_m2_low = share_range[1]
let step_db = db(share_m2_high / share_m2_low)
let casc_high = casc_range[0]
let casc_low = casc_range[1]
let id_m1_ma_high = 1e3 * id_m1_range[0]
let id_m1_ma_low = 1e3 * id_m1_range[1]
let id_m3_ma_low = 1e3 * id_m3_range[1]
echo "casc_high = $&casc_high"
echo "casc_low = $&casc_low"
echo "id_m1_ma_high = $&id_m1_ma_high"
echo "id_m1_ma_low = $&id_m1_ma_low"
echo "id_m3_ma_low = $&id_m3_ma_low"
echo "share_m2_high = $&share_m2_high"
echo "share_m2_low = $&share_m2_low"
echo "step_db = $&step_db"
.endc

.end
