# Lichen-RX sign-off table, schematic

Made by `signoff run signoff/lichen_rx.toml` (signoff 1.6c) on the schematic netlists at the four locked corners and 10 mismatch samples at tt. Verdict: SIGNOFF OPEN, with model_nf not built.

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Noise figure at 2.45 GHz, high gain, 290 K source (.noise) | at most 4.5 | 4.0334 | dB | ss | 1.7197 | 4.0334 | met on the schematic |
| Voltage gain, input port to mixer gate, 2.45 GHz, high gain | at least 11 | 15.61 | dB | ss | 15.61 | 19.092 | met on the schematic |
| Low-gain range below high gain, 2.45 GHz | at least 8, at most 14 | 9.3892 | dB | tt | 9.3892 | 9.4732 | met on the schematic |
| S11, worst from 2.40 to 2.48 GHz, both ranges | at most -7 | -11.473 | dB | ss lowgain=1 | -17.846 | -11.473 | met on the schematic |
| Rollett K, least from 0.1 to 10 GHz, both ranges, 50-ohm ports | at least 1 | 194.49 |  | ff lowgain=0 | 194.49 | 6305.3 | met on the schematic |
| Rollett \|Delta\|, greatest from 0.1 to 10 GHz, both ranges, 50-ohm ports | at most 1 | 0.35098 |  | ss lowgain=0 | 0.27589 | 0.35098 | met on the schematic |
| Supply current at 1.8 V, 27 C, typical, either range | at most 9.5 | 8.8699 | mA | tt | 8.2488 | 8.8699 | met on the schematic |
| Model noise figure against transistor .noise, high gain, with no induced gate noise | at most 0.5 |  | dB |  |  |  | not measured |
| Transient gain of a 2.45 GHz tone, high gain, typical | at least 11 | 17.181 | dB | tt | 17.181 | 17.181 | met on the schematic |
| Transient gain step of a 2.45 GHz tone after the range pin switches | at least 8, at most 14 | 9.1914 | dB | ss | 9.1914 | 9.4574 | met on the schematic |
| Low-gain range below high gain, mismatch samples at typical | at least 8, at most 14 | 9.3049 | dB | tt sample 3 | 9.3049 | 9.523 | met on the schematic |
| Voltage gain at 2.45 GHz, high gain, mismatch samples at typical | at least 11 | 17.06 | dB | tt sample 6 | 17.06 | 17.321 | met on the schematic |
| Supply current, mismatch samples at typical | at most 9.5 | 9.3247 | mA | tt sample 1 | 7.6457 | 9.3247 | met on the schematic |
| Noise figure at 2.45 GHz, high gain, typical | at most 3 | 2.8953 | dB | tt | 2.8953 | 2.8953 | met on the schematic (stretch) |
| Input 1 dB compression point, high gain, typical | at least -20 | -13.369 | dBm | tt | -13.369 | -13.369 | met on the schematic (stretch) |
| Supply current 4 us after the supply ramps from zero, high gain: the bias loop has started | at least 7, at most 9.5 | 8.3745 | mA | ff | 8.1352 | 8.3745 | met on the schematic |

## Every value

```
row,where,value,unit,netlist
nf,tt,2.89526,dB,schematic
nf,ss,4.03342,dB,schematic
nf,ss_cold,2.18281,dB,schematic
nf,ff,1.71975,dB,schematic
gain,tt,17.2241,dB,schematic
gain,ss,15.6098,dB,schematic
gain,ss_cold,18.1241,dB,schematic
gain,ff,19.0924,dB,schematic
gain_step,tt,9.38922,dB,schematic
gain_step,ss,9.42663,dB,schematic
gain_step,ss_cold,9.47317,dB,schematic
gain_step,ff,9.46368,dB,schematic
s11,tt lowgain=0,-15.258,dB,schematic
s11,tt lowgain=1,-11.9332,dB,schematic
s11,ss lowgain=0,-13.4782,dB,schematic
s11,ss lowgain=1,-11.4727,dB,schematic
s11,ss_cold lowgain=0,-15.7224,dB,schematic
s11,ss_cold lowgain=1,-12.3328,dB,schematic
s11,ff lowgain=0,-17.846,dB,schematic
s11,ff lowgain=1,-11.9821,dB,schematic
rollett_k,tt lowgain=0,328.239,,schematic
rollett_k,tt lowgain=1,4260.24,,schematic
rollett_k,ss lowgain=0,612.04,,schematic
rollett_k,ss lowgain=1,6305.32,,schematic
rollett_k,ss_cold lowgain=0,299.747,,schematic
rollett_k,ss_cold lowgain=1,3887.73,,schematic
rollett_k,ff lowgain=0,194.489,,schematic
rollett_k,ff lowgain=1,3137.73,,schematic
rollett_delta,tt lowgain=0,0.309035,,schematic
rollett_delta,tt lowgain=1,0.308442,,schematic
rollett_delta,ss lowgain=0,0.350985,,schematic
rollett_delta,ss lowgain=1,0.3504,,schematic
rollett_delta,ss_cold lowgain=0,0.315751,,schematic
rollett_delta,ss_cold lowgain=1,0.314604,,schematic
rollett_delta,ff lowgain=0,0.279888,,schematic
rollett_delta,ff lowgain=1,0.275888,,schematic
supply_current,tt,8.2488,mA,schematic
supply_current,tt,8.86993,mA,schematic
function_tt,tt,17.1813,dB,schematic
function,tt,9.27139,dB,schematic
function,ss,9.19138,dB,schematic
function,ss_cold,9.32985,dB,schematic
function,ff,9.45742,dB,schematic
gain_step_mismatch,tt sample 1,9.52297,dB,schematic
gain_step_mismatch,tt sample 2,9.44878,dB,schematic
gain_step_mismatch,tt sample 3,9.30492,dB,schematic
gain_step_mismatch,tt sample 4,9.37372,dB,schematic
gain_step_mismatch,tt sample 5,9.31158,dB,schematic
gain_step_mismatch,tt sample 6,9.31342,dB,schematic
gain_step_mismatch,tt sample 7,9.38603,dB,schematic
gain_step_mismatch,tt sample 8,9.44105,dB,schematic
gain_step_mismatch,tt sample 9,9.38445,dB,schematic
gain_step_mismatch,tt sample 10,9.43968,dB,schematic
gain_mismatch,tt sample 1,17.3211,dB,schematic
gain_mismatch,tt sample 2,17.1501,dB,schematic
gain_mismatch,tt sample 3,17.087,dB,schematic
gain_mismatch,tt sample 4,17.1716,dB,schematic
gain_mismatch,tt sample 5,17.2079,dB,schematic
gain_mismatch,tt sample 6,17.0603,dB,schematic
gain_mismatch,tt sample 7,17.2304,dB,schematic
gain_mismatch,tt sample 8,17.121,dB,schematic
gain_mismatch,tt sample 9,17.069,dB,schematic
gain_mismatch,tt sample 10,17.2007,dB,schematic
supply_current_mismatch,tt sample 1,8.65478,mA,schematic
supply_current_mismatch,tt sample 1,9.32473,mA,schematic
supply_current_mismatch,tt sample 2,8.02732,mA,schematic
supply_current_mismatch,tt sample 2,8.62101,mA,schematic
supply_current_mismatch,tt sample 3,7.69935,mA,schematic
supply_current_mismatch,tt sample 3,8.30042,mA,schematic
supply_current_mismatch,tt sample 4,7.9337,mA,schematic
supply_current_mismatch,tt sample 4,8.55894,mA,schematic
supply_current_mismatch,tt sample 5,8.31906,mA,schematic
supply_current_mismatch,tt sample 5,8.9166,mA,schematic
supply_current_mismatch,tt sample 6,7.6457,mA,schematic
supply_current_mismatch,tt sample 6,8.21006,mA,schematic
supply_current_mismatch,tt sample 7,8.17674,mA,schematic
supply_current_mismatch,tt sample 7,8.80398,mA,schematic
supply_current_mismatch,tt sample 8,7.86287,mA,schematic
supply_current_mismatch,tt sample 8,8.46553,mA,schematic
supply_current_mismatch,tt sample 9,7.71709,mA,schematic
supply_current_mismatch,tt sample 9,8.28455,mA,schematic
supply_current_mismatch,tt sample 10,8.12194,mA,schematic
supply_current_mismatch,tt sample 10,8.73559,mA,schematic
nf_typical,tt,2.89526,dB,schematic
p1db,tt,-13.3694,dBm,schematic
startup,tt,8.24881,mA,schematic
startup,ss,8.20824,mA,schematic
startup,ss_cold,8.13525,mA,schematic
startup,ff,8.37446,mA,schematic
```
