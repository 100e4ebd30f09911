# Lichen-RX sign-off table, schematic

Made by `signoff run signoff/lichen_rx.toml` (signoff 1.6c) on the schematic netlists at the four locked corners and 10 mismatch samples at tt. Verdict: SIGNOFF OPEN, with model_nf not built.

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Noise figure at 2.45 GHz, high gain, 290 K source (.noise) | at most 4.5 | 4.0113 | dB | ss | 1.7075 | 4.0113 | met on the schematic |
| Voltage gain, input port to mixer gate, 2.45 GHz, high gain | at least 11 | 15.418 | dB | ss | 15.418 | 18.941 | met on the schematic |
| Low-gain range below high gain, 2.45 GHz | at least 8, at most 14 | 9.4327 | dB | tt | 9.4327 | 9.5267 | met on the schematic |
| S11, worst from 2.40 to 2.48 GHz, both ranges | at most -7 | -11.252 | dB | ss lowgain=1 | -17.111 | -11.252 | met on the schematic |
| Rollett K, least from 0.1 to 10 GHz, both ranges, 50-ohm ports | at least 1 | 193.4 |  | ff lowgain=0 | 193.4 | 6246.1 | met on the schematic |
| Rollett \|Delta\|, greatest from 0.1 to 10 GHz, both ranges, 50-ohm ports | at most 1 | 0.35047 |  | ss lowgain=0 | 0.27552 | 0.35047 | met on the schematic |
| Supply current at 1.8 V, 27 C, typical, either range | at most 9.5 | 8.8699 | mA | tt | 8.2488 | 8.8699 | met on the schematic |
| Model noise figure against transistor .noise, high gain, with no induced gate noise | at most 0.5 |  | dB |  |  |  | not measured |
| Transient gain of a 2.45 GHz tone, high gain, typical | at least 11 | 17.011 | dB | tt | 17.011 | 17.011 | met on the schematic |
| Transient gain step of a 2.45 GHz tone after the range pin switches | at least 8, at most 14 | 9.2225 | dB | ss | 9.2225 | 9.522 | met on the schematic |
| Low-gain range below high gain, mismatch samples at typical | at least 8, at most 14 | 9.3471 | dB | tt sample 3 | 9.3471 | 9.5682 | met on the schematic |
| Voltage gain at 2.45 GHz, high gain, mismatch samples at typical | at least 11 | 16.888 | dB | tt sample 6 | 16.888 | 17.152 | met on the schematic |
| Supply current, mismatch samples at typical | at most 9.5 | 9.3247 | mA | tt sample 1 | 7.6457 | 9.3247 | met on the schematic |
| Noise figure at 2.45 GHz, high gain, typical | at most 3 | 2.8762 | dB | tt | 2.8762 | 2.8762 | met on the schematic (stretch) |
| Input 1 dB compression point, high gain, typical | at least -20 | -13.413 | dBm | tt | -13.413 | -13.413 | met on the schematic (stretch) |
| Supply current 4 us after the supply ramps from zero, high gain: the bias loop has started | at least 7, at most 9.5 | 8.3745 | mA | ff | 8.1352 | 8.3745 | met on the schematic |

## Every value

```
row,where,value,unit,netlist
nf,tt,2.87617,dB,schematic
nf,ss,4.01129,dB,schematic
nf,ss_cold,2.16851,dB,schematic
nf,ff,1.70754,dB,schematic
gain,tt,17.0538,dB,schematic
gain,ss,15.4176,dB,schematic
gain,ss_cold,17.9549,dB,schematic
gain,ff,18.9409,dB,schematic
gain_step,tt,9.43269,dB,schematic
gain_step,ss,9.45722,dB,schematic
gain_step,ss_cold,9.51324,dB,schematic
gain_step,ff,9.5267,dB,schematic
s11,tt lowgain=0,-14.9349,dB,schematic
s11,tt lowgain=1,-11.7202,dB,schematic
s11,ss lowgain=0,-13.2106,dB,schematic
s11,ss lowgain=1,-11.2515,dB,schematic
s11,ss_cold lowgain=0,-15.2119,dB,schematic
s11,ss_cold lowgain=1,-12.0258,dB,schematic
s11,ff lowgain=0,-17.1109,dB,schematic
s11,ff lowgain=1,-11.6556,dB,schematic
rollett_k,tt lowgain=0,326.123,,schematic
rollett_k,tt lowgain=1,4219.92,,schematic
rollett_k,ss lowgain=0,607.684,,schematic
rollett_k,ss lowgain=1,6246.12,,schematic
rollett_k,ss_cold lowgain=0,298.021,,schematic
rollett_k,ss_cold lowgain=1,3855.33,,schematic
rollett_k,ff lowgain=0,193.399,,schematic
rollett_k,ff lowgain=1,3105.88,,schematic
rollett_delta,tt lowgain=0,0.308579,,schematic
rollett_delta,tt lowgain=1,0.307999,,schematic
rollett_delta,ss lowgain=0,0.350473,,schematic
rollett_delta,ss lowgain=1,0.349872,,schematic
rollett_delta,ss_cold lowgain=0,0.315269,,schematic
rollett_delta,ss_cold lowgain=1,0.314137,,schematic
rollett_delta,ff lowgain=0,0.279458,,schematic
rollett_delta,ff lowgain=1,0.275517,,schematic
supply_current,tt,8.2488,mA,schematic
supply_current,tt,8.86993,mA,schematic
function_tt,tt,17.0114,dB,schematic
function,tt,9.31567,dB,schematic
function,ss,9.22254,dB,schematic
function,ss_cold,9.37079,dB,schematic
function,ff,9.52203,dB,schematic
gain_step_mismatch,tt sample 1,9.5682,dB,schematic
gain_step_mismatch,tt sample 2,9.49092,dB,schematic
gain_step_mismatch,tt sample 3,9.34709,dB,schematic
gain_step_mismatch,tt sample 4,9.41693,dB,schematic
gain_step_mismatch,tt sample 5,9.35458,dB,schematic
gain_step_mismatch,tt sample 6,9.35437,dB,schematic
gain_step_mismatch,tt sample 7,9.42959,dB,schematic
gain_step_mismatch,tt sample 8,9.48321,dB,schematic
gain_step_mismatch,tt sample 9,9.42608,dB,schematic
gain_step_mismatch,tt sample 10,9.48265,dB,schematic
gain_mismatch,tt sample 1,17.152,dB,schematic
gain_mismatch,tt sample 2,16.9787,dB,schematic
gain_mismatch,tt sample 3,16.9162,dB,schematic
gain_mismatch,tt sample 4,17.0015,dB,schematic
gain_mismatch,tt sample 5,17.037,dB,schematic
gain_mismatch,tt sample 6,16.888,dB,schematic
gain_mismatch,tt sample 7,17.0602,dB,schematic
gain_mismatch,tt sample 8,16.9499,dB,schematic
gain_mismatch,tt sample 9,16.8975,dB,schematic
gain_mismatch,tt sample 10,17.03,dB,schematic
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
nf_typical,tt,2.87617,dB,schematic
p1db,tt,-13.4128,dBm,schematic
startup,tt,8.24881,mA,schematic
startup,ss,8.20824,mA,schematic
startup,ss_cold,8.13525,mA,schematic
startup,ff,8.37446,mA,schematic
```
