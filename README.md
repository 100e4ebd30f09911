# Lichen-RX

Lichen-RX is a 2.45 GHz low-noise amplifier IP for the receive path of a short-range radio in SKY130. It is an inductively degenerated cascode stage with a poly load, followed by an AC-coupled source follower that drives a 100 fF mixer gate. One pin selects a high-gain or a low-gain range. In the low-gain range a second cascode steers part of the signal current to the supply, so the input device and the input match stay as they are. The gate and degeneration coils are off-core lumped coils with a Q of 10.

```
            off-core   +--------------------------- lichen_rx ----------------------------+
 50 ohm port --[Lg]--- rfin --|Cb|-- gate --+-- M1 -- casc --+-- M2 -- load --|Cc|-- M5 -- out --> 100 fF
                       |                    |   |            +-- M3 -- MS -- vdd  (lna_buffer) |
                       |  lna_stage  Rfeed -+   deg          (lna_steer)                      |
                       |  lna_bias: mirror, vcas, vbuf, vsink <-- iref (100 uA)              |
                       |  lowgain ------------------------------> lna_steer                   |
                       +----------------------- deg --[Ls]-- vss ----------------------------+
```

## Results

Every figure below is from the schematic netlists (transistors with estimated wire loads, no layout yet), made by `signoff run signoff/lichen_rx.toml`. The whole table, with every corner and mismatch sample, is in `runs/signoff_schematic.md`. Worst is over the four corners (tt; ss at 1.62 V and 85 C; ss at 1.62 V and -40 C; ff at 1.98 V and -40 C) and, for the mismatch rows, over 10 samples at tt.

| Figure | tt | Worst | Limit | View |
|---|---|---|---|---|
| Gain, port to mixer gate, 2.45 GHz, high range | 17.22 dB | 15.61 dB (ss) | at least 11 dB | schematic |
| Gain step, low range below high | 9.39 dB | 9.30 to 9.52 dB | 8 to 14 dB | schematic |
| Noise figure, 2.45 GHz, high range | 2.90 dB | 4.03 dB (ss) | at most 4.5 dB (3.0 dB at tt, stretch) | schematic |
| S11, 2.40 to 2.48 GHz, worst range | -11.93 dB | -11.47 dB (ss, low range) | at most -7 dB | schematic |
| Rollett K, 0.1 to 10 GHz, least | 328 | 194 (ff) | above 1 | schematic |
| Rollett abs(Delta), 0.1 to 10 GHz, greatest | 0.31 | 0.35 (ss) | below 1 | schematic |
| Supply current, high and low range | 8.25 and 8.87 mA | 9.32 mA (mismatch) | at most 9.5 mA at tt | schematic |
| Transient gain of a -40 dBm tone, high range | 17.18 dB | | at least 11 dB at tt | schematic |
| Transient gain step after the pin switches | 9.27 dB | 9.19 dB (ss) | 8 to 14 dB | schematic |
| Input 1 dB compression, high range | -13.4 dBm | | at least -20 dBm at tt, stretch | schematic |
| Supply current after a supply ramp from zero | 8.25 mA | 8.14 to 8.37 mA | 7 to 9.5 mA (own row) | schematic |
| Model noise figure against .noise | | | within 0.5 dB | not built yet |

## Pins

| Pin | Use |
|---|---|
| rfin | RF input, after the off-core gate coil Lg (5.2 nH at Q 10) |
| deg | source of the input device, to the off-core degeneration coil Ls (0.5 nH at Q 10), whose other end is on vss |
| out | to the mixer gate (100 fF), DC near 0.55 V |
| lowgain | 0 selects the high-gain range, vdd the low-gain range |
| iref | 100 uA reference current into the IP from the supply |
| vdd, vss | 1.62 to 1.98 V |

## Set-up

You need ngspice 45, the sky130A PDK under `$PDK_ROOT`, Magic, netgen and KLayout, Python 3 with its venv module, GNU make, and `signoff`, the project's sign-off command. Only a run whose last line is `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that everything still failing is listed in `signoff/pending`. The Makefile installs numpy, scipy, scikit-rf, matplotlib and pytest into `.venv` inside the project.

```
make bench MODE=high CORNER=tt
make test
```

`make bench` runs the S-parameter, gain and noise benches through `signoff sim` at one corner (tt, ss, ss_cold or ff) and one range (MODE=high or low), on the schematic, or with `VIEW=pex` on the extracted core. `make test` runs pytest, then `signoff run` on every configuration in `signoff/`, and prints `signoff/pending`. `make layout` draws the core into `build/layout/lna_core.gds`, `make extract` writes its netlist to `build/extracted/`, and `make plot` redraws `doc/lna_core_layout.png`. The layout is described in `doc/layout_notes.rst`. `make model` and `make datasheet` are not built yet.

## Layout of the repository

| Path | Contents |
|---|---|
| design/ | one hand-written subcircuit a block, lna_core.spice that wires the drawn three, and the top cell lichen_rx.spice |
| layout/ | the Magic script that draws lna_core, and the plot script |
| benches/ | ngspice decks, the coil model and the shared bench fixture |
| lichen/ | measurements (measure.py) and the input sizing sweep (input_sizing.py) |
| signoff/ | configuration, the locked limits and the pending list |
| tests/ | pytest, test inputs in cases/, planted faults in faults/ |
| runs/ | recorded figures, each with the command that made it |
| doc/ | design notes, layout notes and the review table |
