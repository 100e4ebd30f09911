# Lichen-RX

Lichen-RX is a 2.45 GHz low-noise amplifier IP for the receive path of a short-range radio in SKY130. It is an inductively degenerated cascode stage with a poly load, followed by an AC-coupled source follower that drives a 100 fF mixer gate. One pin selects a high-gain or a low-gain range. In the low-gain range a switched part of the cascode hands its share of the signal current to a dump cascode on the supply, so the input device and the input match stay as they are. The gate and degeneration coils are off-core lumped coils with a Q of 10.

```
            off-core   +------------------------------ lichen_rx -------------------------------+
 50 ohm port --[Lg]--- rfin --|Cb|-- gate --+-- M1 -- casc --+-- M2 (80 um) -- load --|Cc|-- M5 -- out --> 100 fF
                       |                    |   |            +-- M2B (220, high range) -- load  (lna_buffer)
                       |  lna_stage  Rfeed -+   deg          +-- M3 (220, low range) -- vdd     |
                       |  lna_bias: mirror, vcas, vbuf driver, vsink <-- iref (200 uA)           |
                       |  lowgain --> lna_steer: M2B's and M3's gates to vcas or vss             |
                       |  enable --> lna_bias: standby switches, and standby to the buffer      |
                       |  lna_core = lna_stage + lna_steer + lna_bias, one drawn cell            |
                       +----------------------- deg --[Ls]-- vss -------------------------------+
```

In the high-gain range M2 and M2B carry the whole signal current to the load. In the low-gain range M2B's gate is held at vss and M3's gate is tied to vcas, so M3 takes 220 of the 300 um of cascode share to the supply. casc sees the same cascode width in both ranges, so M1's current and the input match hold.

When enable is low the IP is in standby and draws only leakage. iref and, through Rfeed, M1's gate are pulled to vss, the pfet mirror's gate is pulled to vdd, vsink, the follower's gate and out are pulled to vss, and vcas is held about a threshold below vdd while the cascode bias leg is opened. The reference loop therefore never rests in its zero-current state, and MB1 takes iref as soon as enable rises. The range pin keeps working in standby.

## Results

The extracted column is from `make record VIEW=pex`, in which the lichen_rx macro is its extracted layout (capacitance only), the two leaves with the wires that join them, and M1's gate and source resistance, which no extraction here sees, is carried as a resistor in series with Lg computed from the drawn geometry (`benches/input_resistance.spice`, `runs/signoff_extracted.md`). The schematic column is from `make record VIEW=sch` (`runs/signoff_schematic.md`). Worst is over the six corners of `signoff/lichen_rx.toml`: the four locked ones (tt; ss at 1.62 V and 85 C; ss at 1.62 V and -40 C; ff at 1.98 V and -40 C), ff at 1.98 V and 85 C, and ss at 1.62 V and 85 C with high resistors. Mismatch rows are over 10 samples at tt.

| Figure | Schematic, tt | Extracted, tt | Extracted, worst | Limit |
|---|---|---|---|---|
| Gain, port to mixer gate, 2.45 GHz, high range | 17.31 dB | 17.61 dB | 15.77 dB (ss) | at least 11 dB |
| Gain step, low range below high | 11.70 dB | 11.28 dB | 11.07 to 11.30 dB | 8 to 14 dB |
| Noise figure, 2.45 GHz, high range | 2.20 dB | 2.63 dB | 3.68 dB (ss) | at most 4.5 dB (3.0 dB at tt, stretch) |
| Noise figure, mean plus three sigma over 30 mismatch samples at ss | | | 3.94 dB | at most 4.5 dB (own row) |
| S11, 2.40 to 2.48 GHz, worse range | -10.47 dB | -13.19 dB | -12.67 dB (ss, low range) | at most -7 dB |
| Rollett K, 0.1 to 10 GHz, least | 227 | 287 | 203 (ff) | above 1 |
| Rollett abs(Delta), 0.1 to 10 GHz, greatest | 0.31 | 0.40 | 0.45 (ss, high resistors) | below 1 |
| Supply current, high and low range | 8.04 and 8.17 mA | 8.04 and 8.17 mA | 8.51 mA (mismatch) | at most 9.5 mA at tt |
| Transient gain of a -40 dBm tone, high range | 17.28 dB | 17.53 dB | | at least 11 dB at tt |
| Transient gain step after the pin switches | 11.68 dB | 11.23 dB | 11.05 dB (ff) | 8 to 14 dB |
| Input 1 dB compression, high range | -14.1 dBm | -13.3 dBm | | at least -20 dBm at tt, stretch |
| Output level 20 ns after a range change | 0.24 mV | 0.47 mV | 1.46 mV (ss, high resistors) | at most 3 mV (own row) |
| Gain 20 ns after a range change | 0.06 dB | 0.05 dB | 0.14 dB (ss) | at most 0.5 dB (own row) |
| Supply current after a supply ramp from zero | 8.04 mA | 8.04 mA | 7.69 to 8.44 mA | 7 to 9.5 mA (own row) |
| Model noise figure against .noise, high range | 0.005 dB | 0.009 dB | 0.022 dB (ss) | within 0.5 dB |
| Standby current, enable low, reference off | 3.2 nA | 4.6 nA | 0.87 uA (ff at 85 C) | at most 1 uA at tt, 20 uA at every corner (own rows) |
| Standby current added by a reference left on, 100 or 200 uA | 0.25 nA | 0.24 nA | | at most 1 uA at tt (own row) |
| Supply current 1 us after enable falls, tone present | 0.060 uA | 0.077 uA | | at most 10 uA at tt (own row) |
| Gain 3 us after enable rises, off settled, both ranges and reference cases | 0.003 dB | 0.013 dB | 0.053 dB (ss at -40 C) | at most 0.5 dB (own row) |
| Output level 3 us after enable rises, off settled | 0.05 mV | 0.02 mV | 0.44 mV (ss, high resistors) | at most 3 mV (own row) |
| Supply current 3 us after enable rises, off settled | 0.042 % | 0.017 % | 0.35 % (ff) | at most 2 % (own row) |
| iref over vdd through a wake-up, highest | -988 mV | -988 mV | -730 mV (ss at -40 C) | at most 0 mV (own row) |
| Wake-up after a range change in standby, or with one 100 ns after it: gain, level, current off settled | 0.005 dB, 0.12 mV, 0.022 % | 0.013 dB, 0.063 mV, 0.029 % | 0.045 dB, 0.40 mV, 0.34 % | 0.5 dB, 3 mV, 2 % (own rows) |
| Supply current with 1 nH and 0.2 ohm bond wires on vdd and vss, the DC bias alone and no RF figure (see vdd, vss under Pins) | 7.87 mA | 7.87 mA | 7.50 to 8.28 mA | 7 to 9.5 mA (own row) |

Over 60 mismatch samples at tt on the extracted macro the supply current has a sigma of 0.31 mA and a mean plus three sigma of 8.99 mA in the high range and 9.15 mA in the low range, and over 30 samples at ss the noise figure's mean plus three sigma is 3.94 dB (`make mismatch VIEW=pex`, `runs/mismatch_60.md`). Over 200 samples (`signoff sim signoff/lichen_rx.toml supply --corner tt --samples 200`) the supply's sigma is 0.348 mA in the high range and 0.357 mA in the low range, so the plan's 0.35 mA is missed in the low range and stays listed in `signoff/pending`, because MB1's offset reaches M1 and, through MN3, every pfet unit and the sink. The buffer gives 0.17 of F - 1 at tt and 0.40 at ss (`make noise-split VIEW=pex`, `runs/noise_split_pex_<corner>.txt`). The noise figure still misses the plan's 2.6 dB at tt and 3.6 dB at the worst corner, mostly because the gate wiring of the four-row M1 costs about 0.4 dB at ss against the schematic, and this stays listed in `signoff/pending`. Every figure carries M1's gate and source resistance, 2.87 ohm from the drawn geometry, in series with Lg. In standby the IP draws 4.6 nA at tt and at most 0.87 uA, at ff, 1.98 V, 85 C, on the extracted macro, at the corners of the configuration and at the crossing corners alike (`runs/signoff_extracted.md`, `runs/crossings.md`). After enable rises, allow 1.75 us at tt and 2.0 us at ss, 1.62 V, -40 C, before you rely on the gain: the supply current settles last (`make wakeup-curves VIEW=pex`, `runs/wakeup_extracted_<corner>.txt`). The drawn core is 254 by 251 um (0.064 mm2) and the drawn buffer 62 by 46 um (0.0028 mm2), and both pass DRC and LVS (`signoff run signoff/lna_core.toml`, `signoff run signoff/lna_buffer.toml`). The lichen_rx macro places them side by side in 321 by 251 um (0.081 mm2), adds 9.5 fF on the load node against the 20 fF estimated before it was drawn, and passes DRC, LVS and the LEF check (`signoff run signoff/lichen_rx_macro.toml`). On the extracted macro every row of `signoff/lichen_rx.toml` holds within 0.1 dB of the extracted leaves that it replaces (`runs/signoff_extracted.md` at commit 443db7a): the noise figure at ss reads 3.68 dB against 3.69 dB and the gain at ss 15.77 dB against 15.71 dB. The layouts and the block benches that run only on the schematic (switch resistance, vcas dip, stack headroom) are described in `doc/layout_notes.rst` and `doc/design_notes.rst`, and the crossing corners are recorded in `runs/crossings.md`.

## Pins

| Pin | Use |
|---|---|
| rfin | RF input, after the off-core gate coil Lg (4.8 nH at Q 10) |
| deg | source of the input device, to the off-core degeneration coil Ls (0.55 nH at Q 10), whose other end is on the IP's own vss. The figures take 0.55 nH for the whole loop from deg back to vss, so keep bond wires out of that loop |
| out | to the mixer gate (100 fF), DC near 0.55 V at tt (0.46 to 0.64 V over corners) |
| lowgain | 0 selects the high-gain range, vdd the low-gain range |
| enable | vdd runs the amplifier, 0 puts it in standby |
| iref | 200 uA reference current into the IP from the supply, from a pfet mirror on its own supply in the benches, so iref never rises above vdd. The radio's reference draws about as much again on its own diode side, outside the IP's supply. The radio turns it off in standby, and if it is left on the IP sinks it to vss |
| vdd, vss | 1.62 to 1.98 V. Every figure assumes a supply that is ideal at 2.45 GHz. The IP holds no decoupling between vdd and vss, so decouple them on the die beside the macro. On bond wires without that decoupling, the match fails, and at ss so do the gain step and the noise figure |

## Set-up

The IP comes in these views, each made from the sources in this repository:

| View | Where | Made by |
|---|---|---|
| Netlists, one hand-written subcircuit a block, and the top cell | `design/*.spice`, `design/lichen_rx.spice` | written by hand |
| Layout scripts and their GDS | `layout/lna_core.tcl`, `layout/lna_buffer.tcl`, `layout/lichen_rx.tcl`; `build/layout/<cell>.gds` | `make layout` |
| LEF abstract of the macro | `build/lef/lichen_rx.lef` | `make layout` |
| Extracted netlists, capacitance only | `build/extracted/<cell>.spice` | `make extract` |
| Touchstone files, the bare macro as a three-port and the amplifier as a two-port | `build/touchstone/*.s3p`, `build/touchstone/*.s2p` | `make touchstone` |
| Noise model and its fits | `lichen/model.py`, `runs/model_<corner>.txt` | `make model` |
| Datasheet and its plots | `doc/datasheet.md`, `doc/*.png` | `make datasheet`, `make plot` |

Nothing under `build/` is committed.

You need ngspice 45, the sky130A PDK under `$PDK_ROOT`, Magic, netgen and KLayout, Python 3 with its venv module, GNU make, and `signoff`, the project's sign-off command. Only a run whose last line is `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that everything still failing is listed in `signoff/pending`. The Makefile installs numpy, scipy, scikit-rf, matplotlib and pytest into `.venv` inside the project.

```
make bench MODE=high CORNER=tt
make test
```

`make bench` runs the S-parameter, gain and noise benches through `signoff sim` at one corner (tt, ss, ss_cold or ff) and one range (MODE=high or low), on the schematic, or with `VIEW=pex` on the extracted macro. `make test` runs pytest, then `signoff run` on every configuration in `signoff/`, and prints `signoff/pending`. `make layout` draws both leaves into `build/layout/lna_core.gds` and `build/layout/lna_buffer.gds`, then the lichen_rx macro that places them into `build/layout/lichen_rx.gds` with its LEF abstract `build/lef/lichen_rx.lef`. `make extract` writes the netlists of the leaves and the macro to `build/extracted/`, and `make plot` redraws `doc/lna_core_layout.png`, `doc/lna_buffer_layout.png` and `doc/lichen_rx_layout.png`. `make cascode-gates` records how the cascodes' gate poly moves the step and K (`runs/cascode_gates.md`). `make noise-split VIEW=pex CORNER=ss` records each device group's share of the noise figure at one corner, in the high range at 2.45 GHz, with the groups found by the devices' nets, and stops if the total differs from the noise bench's figure (`runs/noise_split_<view>_<corner>.txt`). `make wiring-deletion` reruns the extracted noise deck at ss without the wiring capacitance of one net at a time, and prints the noise figure that each net's wiring costs (`doc/layout_notes.rst`). The noise bench prints the low-range noise figure too (nf_low_db), as a figure with no limit. Outside CI, `make record VIEW=sch` (or `VIEW=pex`) records every row, `make mismatch` the supply's and the gain's spread over 60 samples at tt and the noise figure's over 30 samples at ss, and `make crossings` the block benches at the crossing corners, each into `runs/`. The layout is described in `doc/layout_notes.rst`. `make curves VIEW=pex` records the S11, gain and noise figure of both ranges from 1.5 to 3.5 GHz at tt and ss, the output level and gain of a tone through a range change at tt, the low range's gain against input level at tt, and a wake-up in both ranges at tt and ss_cold, on the extracted macro (`runs/curves_extracted_<corner>.txt`, `runs/range_change_extracted_tt.txt`, `runs/compression_extracted_tt_low.txt`, `runs/wakeup_extracted_<corner>.txt`). `make wakeup-curves VIEW=pex` records the wake-ups alone. Each wake-up record gives the gain, the output DC level and the supply current in short windows of a -40 dBm tone from 20 ns to 3 us after enable rises, and the time from which each stays within the limits of the wake-up rows. `make datasheet` builds `doc/datasheet.md` and its plots from the records in `runs/` alone, runs no simulation, and stops with an error if a record is missing or cannot be read. It reads the model records `runs/model_<corner>.txt` too.

```
make extract
make bench VIEW=pex MODE=low CORNER=ss
```

`make touchstone` writes Touchstone files for your system simulation into `build/touchstone/`, from 0.1 to 10 GHz in 50 MHz steps at tt and ss in both ranges, on the extracted layout (or, with `VIEW=sch`, the schematic). `lichen_rx_macro_<view>_<corner>_<range>.s3p` holds the bare macro as a three-port (rfin, deg and out against vss, 50 ohm reference), biased through ideal bench bias tees, with no coils, no Rseries and no 100 fF load. Port 2 (deg) must be closed with your degeneration coil, because the input's real part comes from it. `lichen_rx_amplifier_<view>_<corner>_<range>.s2p` holds the whole amplifier as the benches see it, with Lg, Ls, Rseries and the 100 fF load inside, from the 50 ohm port to out. Each file begins with a comment that gives its view, corner, range, ports and what it contains, and the command that made it.

## Noise model

`lichen/model.py` is a model of the amplifier's noise written as its equations: the loss of Lg and of Ls, M1's drain noise through the input network, and the cascode, the load, the follower and Rfeed, each referred to the port, with every thermal term scaled by T/290. Its figures are fitted at each corner by the model bench of `signoff/lichen_rx.toml` (`lichen/fit.py`) from block runs of lna_core and lna_buffer, which are listed with their layouts beside the macro for it, and the bench compares the model with the whole amplifier's transistor .noise (row model_nf, within 0.5 dB). The kit's transistor models have no induced gate noise, so the two are compared without it, and you can add it to the model with `--chi` and `--correlation`. `doc/design_notes.rst` gives the equations and the fit.

```
make model
python -m lichen.model nf --corner ff --q 3
python -m lichen.model corners
make datasheet
```

`make model` runs the fit on the extracted leaves, with the macro's wiring between them, against .noise on the extracted macro at the six corners of the configuration and records each in `runs/model_<corner>.txt`. `python -m lichen.model nf` prints the noise factor and the noise-optimal Q of one corner's fit, at its own Q or, with `--q`, at another Q by the hand equation F = 1 + T/290 (Q/Qc + (A/Q)(1 - 2|c| chi_d + chi_d^2 (Q^2 + 1))) plus the fitted terms after M1. `python -m lichen.model corners` prints the model against .noise at every corner. Both stop with an error for an unknown corner or a missing, garbled or incomplete record. Run them with the project's `.venv/bin/python`, or activate `.venv` first. `make datasheet` then builds `doc/datasheet.md`.

## Layout of the repository

| Path | Contents |
|---|---|
| design/ | one hand-written subcircuit a block, lna_core.spice that wires the drawn three, and the top cell lichen_rx.spice |
| layout/ | the Magic scripts that draw lna_core, lna_buffer and the lichen_rx macro, and the plot script |
| benches/ | ngspice decks, the coil model and the shared bench fixture |
| lichen/ | measurements (measure.py), the noise model (model.py) and its fit (fit.py), the mismatch spread (spread.py), the input sizing sweep (input_sizing.py), the noise split (noise_split.py), the wiring deletion runs (wiring_deletion.py), the datasheet curves (curves.py) and the datasheet (datasheet.py) |
| signoff/ | configuration, the locked limits and the pending list |
| tests/ | pytest, test inputs in cases/, planted faults in faults/ |
| runs/ | recorded figures, each with the command that made it |
| doc/ | the datasheet (generated), design notes, layout notes and the review table |
