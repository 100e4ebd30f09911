# Lichen-RX rows on the extracted core

Copied from the report of `signoff run signoff/lichen_rx.toml`, in which lna_core is its extracted layout (capacitance only, from `layout/lna_core.tcl`) and lna_buffer its schematic. signoff's status words say "on the schematic" for every row because the buffer is a schematic. Row model_nf has no bench yet.

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Noise figure at 2.45 GHz, high gain, 290 K source (.noise) | at most 4.5 | 3.2397 | dB | ss | 1.4227 | 3.2397 | met on the schematic |
| Voltage gain, input port to mixer gate, 2.45 GHz, high gain | at least 11 | 17.932 | dB | ss | 17.932 | 21.038 | met on the schematic |
| Low-gain range below high gain, 2.45 GHz | at least 8, at most 14 | 11.494 | dB | ss | 11.05 | 11.494 | met on the schematic |
| S11, worst from 2.40 to 2.48 GHz, both ranges | at most -7 | -11.725 | dB | ff_hot lowgain=1 | -17.213 | -11.725 | met on the schematic |
| Rollett K, least from 0.1 to 10 GHz, both ranges, 50-ohm ports | at least 1 | 171.44 |  | ff lowgain=0 | 171.44 | 2229 | met on the schematic |
| Rollett \|Delta\|, greatest from 0.1 to 10 GHz, both ranges, 50-ohm ports | at most 1 | 0.40583 |  | ss lowgain=0 | 0.30183 | 0.40583 | met on the schematic |
| Supply current at 1.8 V, 27 C, typical, either range | at most 9.5 | 8.1908 | mA | tt | 8.0608 | 8.1908 | met on the schematic |
| Model noise figure against transistor .noise, high gain, with no induced gate noise | at most 0.5 |  | dB |  |  |  | not measured |
| Transient gain of a 2.45 GHz tone, high gain, typical | at least 11 | 19.339 | dB | tt | 19.339 | 19.339 | met on the schematic |
| Transient gain step of a 2.45 GHz tone after the range pin switches | at least 8, at most 14 | 11.414 | dB | ss | 11.071 | 11.414 | met on the schematic |
| Low-gain range below high gain, mismatch samples at typical | at least 8, at most 14 | 11.493 | dB | tt sample 9 | 11.27 | 11.493 | met on the schematic |
| Voltage gain at 2.45 GHz, high gain, mismatch samples at typical | at least 11 | 19.171 | dB | tt sample 10 | 19.171 | 19.477 | met on the schematic |
| Supply current, mismatch samples at typical | at most 9.5 | 8.6442 | mA | tt sample 8 | 7.2216 | 8.6442 | met on the schematic |
| Noise figure at 2.45 GHz, high gain, typical | at most 3 | 2.3359 | dB | tt | 2.3359 | 2.3359 | met on the schematic (stretch) |
| Input 1 dB compression point, high gain, typical | at least -20 | -13.604 | dBm | tt | -13.604 | -13.604 | met on the schematic (stretch) |
| Supply current 4 us after the supply ramps from zero, high gain: the bias loop has started | at least 7, at most 9.5 | 7.8214 | mA | ss_cold | 7.8214 | 8.5459 | met on the schematic |
| Output DC level 20 ns after the range pin moves, either way, off its settled level | at most 3 | 1.0141 | mV | ss_hot_high | 0.42379 | 1.0141 | met on the schematic |
| Gain 20 ns after the range pin moves, either way, off its settled value | at most 0.5 | 0.10362 | dB | ff | 0.033302 | 0.10362 | met on the schematic |
| Largest move of vcas off its level before the first range change, within 40 ns of a change to the low range and of the change back (steering block bench) | at most 40 | 32.685 | mV | ss | 26.56 | 32.685 | met |
| On-resistance of each cascode gate switch to vcas: M3's in the low range, M2B's in the high range (steering block bench) | at most 20 | 15.341 | ohm | ss_cold | 7.7004 | 15.341 | met |
| Least Vds above Vdsat of M1 and of the main cascode at the peak of a -20 dBm tone, high gain (schematic block bench) | at least 50 | 56.277 | mV | ss | 56.277 | 508.98 | met on the schematic |

## Every value

```
row,where,value,unit,netlist
nf,tt,2.33591,dB,schematic
nf,ss,3.23965,dB,schematic
nf,ss_cold,1.72237,dB,schematic
nf,ff,1.42274,dB,schematic
nf,ff_hot,2.75787,dB,schematic
nf,ss_hot_high,2.82737,dB,schematic
gain,tt,19.39,dB,schematic
gain,ss,17.9316,dB,schematic
gain,ss_cold,20.2369,dB,schematic
gain,ff,21.0377,dB,schematic
gain,ff_hot,19.2849,dB,schematic
gain,ss_hot_high,19.8786,dB,schematic
gain_step,tt,11.3714,dB,schematic
gain_step,ss,11.4944,dB,schematic
gain_step,ss_cold,11.3642,dB,schematic
gain_step,ff,11.2042,dB,schematic
gain_step,ff_hot,11.0502,dB,schematic
gain_step,ss_hot_high,11.2792,dB,schematic
s11,tt lowgain=0,-14.0056,dB,schematic
s11,tt lowgain=1,-12.734,dB,schematic
s11,ss lowgain=0,-12.9119,dB,schematic
s11,ss lowgain=1,-12.3179,dB,schematic
s11,ss_cold lowgain=0,-15.7045,dB,schematic
s11,ss_cold lowgain=1,-14.0597,dB,schematic
s11,ff lowgain=0,-17.2126,dB,schematic
s11,ff lowgain=1,-13.6143,dB,schematic
s11,ff_hot lowgain=0,-13.1883,dB,schematic
s11,ff_hot lowgain=1,-11.7247,dB,schematic
s11,ss_hot_high lowgain=0,-13.9038,dB,schematic
s11,ss_hot_high lowgain=1,-12.7373,dB,schematic
rollett_k,tt lowgain=0,294.408,,schematic
rollett_k,tt lowgain=1,1845.5,,schematic
rollett_k,ss lowgain=0,425.475,,schematic
rollett_k,ss lowgain=1,2228.96,,schematic
rollett_k,ss_cold lowgain=0,281.03,,schematic
rollett_k,ss_cold lowgain=1,1851.25,,schematic
rollett_k,ff lowgain=0,171.442,,schematic
rollett_k,ff lowgain=1,1639.72,,schematic
rollett_k,ff_hot lowgain=0,240.765,,schematic
rollett_k,ff_hot lowgain=1,1671.28,,schematic
rollett_k,ss_hot_high lowgain=0,339.642,,schematic
rollett_k,ss_hot_high lowgain=1,1988.42,,schematic
rollett_delta,tt lowgain=0,0.35594,,schematic
rollett_delta,tt lowgain=1,0.353672,,schematic
rollett_delta,ss lowgain=0,0.405829,,schematic
rollett_delta,ss lowgain=1,0.404025,,schematic
rollett_delta,ss_cold lowgain=0,0.361448,,schematic
rollett_delta,ss_cold lowgain=1,0.359108,,schematic
rollett_delta,ff lowgain=0,0.304803,,schematic
rollett_delta,ff lowgain=1,0.301834,,schematic
rollett_delta,ff_hot lowgain=0,0.340805,,schematic
rollett_delta,ff_hot lowgain=1,0.338582,,schematic
rollett_delta,ss_hot_high lowgain=0,0.40568,,schematic
rollett_delta,ss_hot_high lowgain=1,0.403923,,schematic
supply_current,tt,8.06084,mA,schematic
supply_current,tt,8.19079,mA,schematic
function_tt,tt,19.3394,dB,schematic
function,tt,11.3369,dB,schematic
function,ss,11.4143,dB,schematic
function,ss_cold,11.3289,dB,schematic
function,ff,11.2595,dB,schematic
function,ff_hot,11.0712,dB,schematic
function,ss_hot_high,11.2707,dB,schematic
gain_step_mismatch,tt sample 1,11.4259,dB,schematic
gain_step_mismatch,tt sample 2,11.3845,dB,schematic
gain_step_mismatch,tt sample 3,11.3748,dB,schematic
gain_step_mismatch,tt sample 4,11.2891,dB,schematic
gain_step_mismatch,tt sample 5,11.3678,dB,schematic
gain_step_mismatch,tt sample 6,11.3811,dB,schematic
gain_step_mismatch,tt sample 7,11.2704,dB,schematic
gain_step_mismatch,tt sample 8,11.3823,dB,schematic
gain_step_mismatch,tt sample 9,11.4934,dB,schematic
gain_step_mismatch,tt sample 10,11.3412,dB,schematic
gain_mismatch,tt sample 1,19.4316,dB,schematic
gain_mismatch,tt sample 2,19.4375,dB,schematic
gain_mismatch,tt sample 3,19.4142,dB,schematic
gain_mismatch,tt sample 4,19.4771,dB,schematic
gain_mismatch,tt sample 5,19.4682,dB,schematic
gain_mismatch,tt sample 6,19.2716,dB,schematic
gain_mismatch,tt sample 7,19.4553,dB,schematic
gain_mismatch,tt sample 8,19.4513,dB,schematic
gain_mismatch,tt sample 9,19.4172,dB,schematic
gain_mismatch,tt sample 10,19.171,dB,schematic
supply_current_mismatch,tt sample 1,8.37642,mA,schematic
supply_current_mismatch,tt sample 1,8.51374,mA,schematic
supply_current_mismatch,tt sample 2,8.23704,mA,schematic
supply_current_mismatch,tt sample 2,8.36588,mA,schematic
supply_current_mismatch,tt sample 3,8.13679,mA,schematic
supply_current_mismatch,tt sample 3,8.27472,mA,schematic
supply_current_mismatch,tt sample 4,8.3314,mA,schematic
supply_current_mismatch,tt sample 4,8.47408,mA,schematic
supply_current_mismatch,tt sample 5,8.43286,mA,schematic
supply_current_mismatch,tt sample 5,8.57069,mA,schematic
supply_current_mismatch,tt sample 6,7.60963,mA,schematic
supply_current_mismatch,tt sample 6,7.72083,mA,schematic
supply_current_mismatch,tt sample 7,8.47992,mA,schematic
supply_current_mismatch,tt sample 7,8.62077,mA,schematic
supply_current_mismatch,tt sample 8,8.50652,mA,schematic
supply_current_mismatch,tt sample 8,8.64424,mA,schematic
supply_current_mismatch,tt sample 9,8.31676,mA,schematic
supply_current_mismatch,tt sample 9,8.45121,mA,schematic
supply_current_mismatch,tt sample 10,7.22162,mA,schematic
supply_current_mismatch,tt sample 10,7.33807,mA,schematic
nf_typical,tt,2.33591,dB,schematic
p1db,tt,-13.604,dBm,schematic
startup,tt,8.06103,mA,schematic
startup,ss,7.91327,mA,schematic
startup,ss_cold,7.82142,mA,schematic
startup,ff,8.35687,mA,schematic
startup,ff_hot,8.54587,mA,schematic
startup,ss_hot_high,7.9815,mA,schematic
range_settling_out,tt,0.49242,mV,schematic
range_settling_out,ss,0.423786,mV,schematic
range_settling_out,ss_cold,0.693288,mV,schematic
range_settling_out,ff,0.833098,mV,schematic
range_settling_out,ff_hot,0.744631,mV,schematic
range_settling_out,ss_hot_high,1.01411,mV,schematic
range_settling_gain,tt,0.049736,dB,schematic
range_settling_gain,ss,0.0875178,dB,schematic
range_settling_gain,ss_cold,0.0333021,dB,schematic
range_settling_gain,ff,0.103622,dB,schematic
range_settling_gain,ff_hot,0.0503171,dB,schematic
range_settling_gain,ss_hot_high,0.0473702,dB,schematic
vcas_dip,tt,29.953,mV,configured
vcas_dip,ss,32.685,mV,configured
vcas_dip,ss_cold,28.072,mV,configured
vcas_dip,ff,26.56,mV,configured
vcas_dip,ff_hot,28.585,mV,configured
vcas_dip,ss_hot_high,28.044,mV,configured
gate_switch,tt,11.2575,ohm,configured
gate_switch,ss,12.4095,ohm,configured
gate_switch,ss_cold,15.3413,ohm,configured
gate_switch,ff,10.5005,ohm,configured
gate_switch,ff_hot,7.70038,ohm,configured
gate_switch,ss_hot_high,10.1496,ohm,configured
stack_headroom,tt,129.793,mV,schematic
stack_headroom,tt,418.274,mV,schematic
stack_headroom,ss,56.2774,mV,schematic
stack_headroom,ss,393.638,mV,schematic
stack_headroom,ss_cold,114.414,mV,schematic
stack_headroom,ss_cold,151.023,mV,schematic
stack_headroom,ff,239.267,mV,schematic
stack_headroom,ff,418.426,mV,schematic
stack_headroom,ff_hot,192.378,mV,schematic
stack_headroom,ff_hot,508.983,mV,schematic
stack_headroom,ss_hot_high,121.262,mV,schematic
stack_headroom,ss_hot_high,61.7679,mV,schematic
```
