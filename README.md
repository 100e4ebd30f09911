# Lichen-RX

Lichen-RX is a 2.45 GHz low-noise amplifier IP for the receive path of a short-range radio in SKY130. It is an inductively degenerated cascode stage with a poly load, followed by an AC-coupled source follower that drives a 100 fF mixer gate. One pin selects a high-gain or a low-gain range. In the low-gain range a switched part of the cascode hands its share of the signal current to a dump cascode on the supply, so the input device and the input match stay as they are. The gate and degeneration coils are off-core lumped coils with a Q of 10.

```
            off-core   +------------------------------ lichen_rx -------------------------------+
 50 ohm port --[Lg]--- rfin --|Cb|-- gate --+-- M1 -- casc --+-- M2 (16 fingers) -- load --|Cc|-- M5 -- out --> 100 fF
                       |                    |   |            +-- M2B (44, high range) -- load     (lna_buffer)
                       |  lna_stage  Rfeed -+   deg          +-- M3 (44, low range) -- vdd        |
                       |  lna_bias: mirror, vcas, vbuf driver, vsink <-- iref (100 uA)           |
                       |  lowgain --> lna_steer: M2B's and M3's gates to vcas or vss             |
                       |  lna_core = lna_stage + lna_steer + lna_bias, one drawn cell            |
                       +----------------------- deg --[Ls]-- vss -------------------------------+
```

In the high-gain range M2 and M2B carry the whole signal current to the load. In the low-gain range M2B's gate is held at vss and M3's gate is tied to vcas, so M3 takes 44 of the 60 cascode fingers' share to the supply. casc sees the same cascode width in both ranges, so M1's current and the input match hold.

## Results

The extracted column is from `make record VIEW=pex`, in which lna_core is its extracted layout (capacitance only) and lna_buffer its schematic (`runs/signoff_extracted.md`). The schematic column is from `make record VIEW=sch` (`runs/signoff_schematic.md`). Worst is over the six corners of `signoff/lichen_rx.toml`: the four locked ones (tt; ss at 1.62 V and 85 C; ss at 1.62 V and -40 C; ff at 1.98 V and -40 C), ff at 1.98 V and 85 C, and ss at 1.62 V and 85 C with high resistors. Mismatch rows are over 10 samples at tt.

| Figure | Schematic, tt | Extracted, tt | Extracted, worst | Limit |
|---|---|---|---|---|
| Gain, port to mixer gate, 2.45 GHz, high range | 18.67 dB | 19.39 dB | 17.93 dB (ss) | at least 11 dB |
| Gain step, low range below high | 11.61 dB | 11.37 dB | 11.05 to 11.49 dB | 8 to 14 dB |
| Noise figure, 2.45 GHz, high range | 2.18 dB | 2.34 dB | 3.24 dB (ss) | at most 4.5 dB (3.0 dB at tt, stretch) |
| S11, 2.40 to 2.48 GHz, worse range | -12.08 dB | -12.73 dB | -11.73 dB (ff at 85 C, low range) | at most -7 dB |
| Rollett K, 0.1 to 10 GHz, least | 315 | 294 | 171 (ff) | above 1 |
| Rollett abs(Delta), 0.1 to 10 GHz, greatest | 0.34 | 0.36 | 0.41 (ss) | below 1 |
| Supply current, high and low range | 8.06 and 8.19 mA | 8.06 and 8.19 mA | 8.64 mA (mismatch) | at most 9.5 mA at tt |
| Transient gain of a -40 dBm tone, high range | 18.65 dB | 19.34 dB | | at least 11 dB at tt |
| Transient gain step after the pin switches | 11.60 dB | 11.34 dB | 11.07 dB | 8 to 14 dB |
| Input 1 dB compression, high range | -13.9 dBm | -13.6 dBm | | at least -20 dBm at tt, stretch |
| Output level 20 ns after a range change | | | 1.01 mV (ss, high resistors) | at most 3 mV (own row) |
| Gain 20 ns after a range change | | | 0.10 dB (ff) | at most 0.5 dB (own row) |
| Supply current after a supply ramp from zero | | | 7.82 to 8.55 mA | 7 to 9.5 mA (own row) |
| Model noise figure against .noise, high range | 0.09 dB | 0.03 dB | 0.05 dB (ff) | within 0.5 dB |

Over 60 mismatch samples at tt on the schematic, the supply current has a mean plus three sigma of 9.27 mA in the high range and 9.43 mA in the low range (`make mismatch`, `runs/mismatch_60.md`). The drawn core is 245 by 236 um (0.058 mm2) and passes DRC and LVS (`signoff run signoff/lna_core.toml`). Its layout and the block benches that run only on the schematic (switch resistance, vcas dip, stack headroom) are described in `doc/layout_notes.rst` and `doc/design_notes.rst`, and the crossing corners are recorded in `runs/crossings.md`.

## Pins

| Pin | Use |
|---|---|
| rfin | RF input, after the off-core gate coil Lg (5.2 nH at Q 10) |
| deg | source of the input device, to the off-core degeneration coil Ls (0.5 nH at Q 10), whose other end is on vss |
| out | to the mixer gate (100 fF), DC near 0.55 V at tt (0.46 to 0.64 V over corners) |
| lowgain | 0 selects the high-gain range, vdd the low-gain range |
| iref | 100 uA reference current into the IP from the supply |
| vdd, vss | 1.62 to 1.98 V |

## Set-up

You need ngspice 45, the sky130A PDK under `$PDK_ROOT`, Magic, netgen and KLayout, Python 3 with its venv module, GNU make, and `signoff`, the project's sign-off command. Only a run whose last line is `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that everything still failing is listed in `signoff/pending`. The Makefile installs numpy, scipy, scikit-rf, matplotlib and pytest into `.venv` inside the project.

```
make bench MODE=high CORNER=tt
make test
```

`make bench` runs the S-parameter, gain and noise benches through `signoff sim` at one corner (tt, ss, ss_cold or ff) and one range (MODE=high or low), on the schematic, or with `VIEW=pex` on the extracted core. `make test` runs pytest, then `signoff run` on every configuration in `signoff/`, and prints `signoff/pending`. `make layout` draws the core into `build/layout/lna_core.gds`, `make extract` writes its netlist to `build/extracted/`, and `make plot` redraws `doc/lna_core_layout.png`. The noise bench prints the low-range noise figure too (nf_low_db), as a figure with no limit. Outside CI, `make record VIEW=sch` (or `VIEW=pex`) records every row, `make mismatch` the 60-sample spread, and `make crossings` the block benches at the crossing corners, each into `runs/`. The layout is described in `doc/layout_notes.rst`. `make curves VIEW=pex` records the S11, gain and noise figure from 1.5 to 3.5 GHz at tt and ss, and the output level and gain of a tone through a range change at tt, on the extracted core (`runs/curves_extracted_<corner>.txt`, `runs/range_change_extracted_tt.txt`). `make datasheet` builds `doc/datasheet.md` and its plots from the records in `runs/` alone, runs no simulation, and stops with an error if a record is missing or cannot be read. It reads the model records `runs/model_<corner>.txt` too.

```
make extract
make bench VIEW=pex MODE=low CORNER=ss
```

## Noise model

`lichen/model.py` is a model of the amplifier's noise written as its equations: the loss of Lg and of Ls, M1's drain noise through the input network, and the cascode, the load, the follower and Rfeed, each referred to the port, with every thermal term scaled by T/290. Its figures are fitted at each corner by the model bench of `signoff/lichen_rx.toml` (`lichen/fit.py`) from block runs of lna_core and lna_buffer, and the bench compares the model with the whole amplifier's transistor .noise (row model_nf, within 0.5 dB). The kit's transistor models have no induced gate noise, so the two are compared without it, and you can add it to the model with `--chi` and `--correlation`. `doc/design_notes.rst` gives the equations and the fit.

```
make model
python -m lichen.model nf --corner ff --q 3
python -m lichen.model corners
make datasheet
```

`make model` runs the fit on the extracted core at the six corners of the configuration and records each in `runs/model_<corner>.txt`. `python -m lichen.model nf` prints the noise factor and the noise-optimal Q of one corner's fit, at its own Q or, with `--q`, at another Q by the hand equation F = 1 + T/290 (Q/Qc + (A/Q)(1 - 2|c| chi_d + chi_d^2 (Q^2 + 1))) plus the fitted terms after M1. `python -m lichen.model corners` prints the model against .noise at every corner. Both stop with an error for an unknown corner or a missing, garbled or incomplete record. Run them with the project's `.venv/bin/python`, or activate `.venv` first. `make datasheet` then builds `doc/datasheet.md`.

## Layout of the repository

| Path | Contents |
|---|---|
| design/ | one hand-written subcircuit a block, lna_core.spice that wires the drawn three, and the top cell lichen_rx.spice |
| layout/ | the Magic script that draws lna_core, and the plot script |
| benches/ | ngspice decks, the coil model and the shared bench fixture |
| lichen/ | measurements (measure.py), the noise model (model.py) and its fit (fit.py), the mismatch spread (spread.py), the input sizing sweep (input_sizing.py), the datasheet curves (curves.py) and the datasheet (datasheet.py) |
| signoff/ | configuration, the locked limits and the pending list |
| tests/ | pytest, test inputs in cases/, planted faults in faults/ |
| runs/ | recorded figures, each with the command that made it |
| doc/ | the datasheet (generated), design notes, layout notes and the review table |
