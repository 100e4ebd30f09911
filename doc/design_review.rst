Lichen-RX design review
=======================

The plan was reviewed before any circuit existed, by reviewers who had only
the specification and the plan. Each finding below names its failing case,
its severity, the fix that the design carries, and the test or run that shows
it. Figures come from the schematic netlists unless a row says extracted. A
later review of the plan added case C1, and the review of the first circuit
added D1 to D8. The review of the drawn core added E1 to E8, of which E5, E8
and the standby half of E2 came with the standby mode. The review of the
four-row input device and the drawn buffer added F1 to F14, of which F1 to F3,
F5 and F10 to F13 came with the quieter buffer and the tighter mirror, and F4,
F6 to F9 and F14 with the drawn macro.

.. list-table::
   :header-rows: 1
   :widths: 5 35 8 27 25

   * - Case
     - Failing case
     - Severity
     - Fix
     - Shown by
   * - R1
     - With M3's gate switched through a pass gate, the gate sees no RF ground
       and the step collapses to 4 to 7 dB, worst at ss_cold where the pass
       gate's nfet is off.
     - high
     - The gates of M3 and of the switched cascode M2B reach vcas through
       transmission gates of a 640 um pfet and a 200 um nfet, with 45.5 pF
       on vcas. With cascodes of 220 um the gates need less of an RF ground
       than M3's 1000 um did.
     - Block bench ``benches/steer_split.sp``: each switch at 15.3 ohm at
       ss_cold (row gate_switch, at most 20 ohm, ``runs/steer_split_ss_cold.txt``)
       and 13.2 ohm at sf, 85 C (``runs/steer_split_skew.txt``). Rows
       gain_step and function at every corner and gain_step_mismatch.
   * - R2
     - A 50 ohm port on out keeps its resistance in the operating point and
       biases the follower at several times its current.
     - medium
     - Port 2 reaches out through a 100 nF bench DC block beside the 100 fF
       load. The sp bench prints idd_ma.
     - sp and supply benches at tt agree within 0.05 % in both ranges
       (8.249 and 8.400 mA, ``runs/idd_sp_supply_tt.txt``).
   * - R3
     - Gain read against the source EMF instead of the port is 5 to 6 dB low,
       and sizing RL to that reading leaves no headroom.
     - medium
     - Gain is abs(V(out)/V(port)) in the ac and tran benches.
     - pytest ``test_gain_of_known_divider`` and the ac bench's gain_high_db.
   * - R4
     - Rfeed of 10 kohm adds 0.07 to 0.09 dB of noise figure, against a
       0.05 dB budget.
     - low
     - Rfeed is 25 kohm of res_high_po.
     - The noise bench prints rfeed_nf_db: 0.016 dB at tt and 0.017 dB at ss.
   * - R5
     - The model's planted fault halved M1's current and failed no row.
     - high for CI
     - The fault gives MB1 half the width of an M1 finger, so M1 runs at about
       twice its current and fails supply_current.
     - The ``[[fault]]`` entry of ``signoff/lichen_rx.toml``,
       ``tests/faults/mb1_half_width.patch``, patches the schematic and the
       layout script and fails supply_current (15.4 mA at tt, extracted). The
       model bench under the fault fits gm at 115.6 mS against 74.9 mS
       (``runs/model_fault_mb1_tt.txt``).
   * - R6
     - The range change steps the load node by about 0.4 V. With Rb Cc of
       10 ns out is still drifting 20 ns later, and a max-minus-min amplitude
       reads the low-gain tone 7 dB high.
     - medium
     - Rb Cc is 2.0 ns at tt (2.6 ns at most over corners). The tran bench
       takes each amplitude by a quadrature DFT over whole cycles after a
       straight-line fit is removed.
     - pytest ``test_tone_on_ramp_has_known_amplitude``, rows function_tt and
       function. The DC level is held by the own row range_settling_out
       (finding D2).
   * - R7
     - The stack's headroom is worst at ss, 85 C with high resistors, a
       combination that no locked corner has.
     - medium
     - Headroom is budgeted at that crossing, and the bias and buffer at
       ss_cold. At 120 ohm of RL, M2 left saturation there by 16 mV at the
       peak of a -20 dBm tone, so RL is now 100 ohm and casc sits 25 mV
       higher.
     - The schematic block bench ``benches/headroom.sp`` and the own row
       stack_headroom (at least 50 mV), with ss at 85 C and high resistors
       kept as a corner of ``signoff/lichen_rx.toml``: 62 mV there, 56 mV at
       ss. The block benches at the other crossings are recorded in
       ``runs/crossings.md`` (``make crossings``).
   * - R8
     - Sizing the input network on Cgs alone misplaces the match and the gain
       by about 1.5 dB.
     - medium
     - Q is set on Cin, the input capacitance of the cascoded M1
       (0.824 pF at 540 um), in the hand calculation of
       ``doc/design_notes.rst``.
     - Rows gain and s11 at every corner (``runs/signoff_schematic.md``).
       Row model_nf at every corner on the extracted core: the model
       (``lichen/model.py``) takes Cin from the fit, the coil losses from the
       coil values, counts Ls's loss and scales every thermal term by T/290,
       and reads within 0.05 dB of .noise (``runs/model_<corner>.txt``).
   * - C1
     - M2 and M3 are to share one diffusion and MB1 to sit beside M1, yet
       they belong to separately drawn blocks, each with its own LVS. Either
       the structure cannot be drawn or it is dropped unseen, and the wires
       between the blocks are never drawn or extracted.
     - high
     - The stage, the steering and the bias are drawn as one leaf cell,
       lna_core (``design/lna_core.spice``, ``layout/lna_core.tcl``),
       flattened for LVS. Only lna_buffer stays outside.
     - ``signoff run signoff/lna_core.toml``: DRC and LVS of lna_core, and
       every row of ``signoff/lichen_rx.toml`` on the extracted core.
   * - D1
     - The drain-switched dump cascode sat in triode in the high-gain range
       with its whole channel on casc, which cost 1.0 dB of noise figure at
       ss (4.03 dB) and 2.2 dB of gain.
     - high
     - M3's drain is on vdd and its gate is switched. The main cascode is
       split into a fixed M2 (16 fingers) and a switched M2B (44 fingers),
       and M3 (44 fingers) takes M2B's place in the low-gain range, so casc
       sees the same width in both ranges. MS is gone.
     - Rows nf (3.01 dB at ss on the schematic, 3.24 dB extracted), gain,
       gain_step and function
       at every corner. The steering block bench at ss_cold and at the kit's
       sf and fs corners at 85 C (``runs/steer_split_ss_cold.txt``,
       ``runs/steer_split_skew.txt``).
   * - D2
     - The range change left the mixer's bias 54 to 101 mV off 20 ns later,
       because vbuf was held by a 12 kohm replica.
     - medium
     - vbuf is driven by a PMOS source follower (640 um, 300 uA) of about
       250 ohm, with its gate on a replica.
     - Own row range_settling_out (at most 3 mV, both edges, every corner)
       from the tran bench (1.01 mV at the worst on the extracted core, after
       Rb was halved), and ``benches/vbuf_impedance.sp``.
   * - D3
     - The supply current reached 10.05 mA over 60 mismatch samples (sigma
       0.43 mA), and the locked 10-sample row passed only through its seeds.
     - high
     - The follower runs at 1.5 mA, the split cascode holds casc within
       25 mV across the ranges so M1 no longer rises 0.6 mA in the low range,
       and the vbuf driver's 0.3 mA is counted. MB1 sets the sigma (0.46 mA
       of it); its area could grow only with more mirror current.
     - ``make mismatch``: mean plus three sigma 9.27 mA in the high range
       and 9.43 mA in the low range on the schematic when this was fixed,
       and 9.43 and 9.60 mA on the extracted leaves with the standby
       switches (``runs/mismatch_60.md``), past the plan's 9.3 mA budget,
       which is listed in ``signoff/pending``. Row supply_current_mismatch.
   * - D4
     - The gain step fell to 8.34 dB at fs, 1.62 V, 85 C, close to its 8 dB
       floor.
     - medium
     - The step is set by the 16 of 60 cascode fingers left on the load in
       the low-gain range, centred near 11.4 dB.
     - Rows gain_step, function and gain_step_mismatch (11.05 to 11.49 dB on
       the extracted core), and the crossings in ``runs/crossings.md``
       (10.6 dB at the least, tran at sf, -40 C).
   * - D5
     - Switching M3's gate dipped vcas by 73 to 82 mV, which its generator
       restored over hundreds of ns.
     - medium
     - vcas carries 25 MIM units (45.5 pF, 40.2 pF with low MIM). The split
       cascode switches 220 um gates instead of 1000 um, so each change takes
       about 14 mV and no vcas driver is needed.
     - Own rows range_settling_gain (at most 0.5 dB) from the tran bench and
       vcas_dip (at most 40 mV) from the steering block bench.
   * - D6
     - The extracted core is flat and renumbered, so a bench that probes
       inside it stops with "no such vector".
     - medium
     - The whole-amplifier benches name only lna_core's ports and the top
       cell's nets. Rfeed's share of the noise comes from the schematic-only
       bench ``benches/rfeed_noise.sp``, the stack headroom from
       ``benches/headroom.sp`` and the switch figures from
       ``benches/steer_split.sp``, each of which wires the blocks itself. The
       model bench (``lichen/fit.py``) fits gm, Cin and the drain noise from
       currents at rfin, deg and load, reads gdo from a copy of M1 at the
       gate voltage of the iref port, and probes no net inside lna_core.
     - Rows nf, gain and model_nf on the extracted core at every corner
       (``signoff run signoff/lichen_rx.toml``).
   * - D7
     - One or two missing M3 fingers pass LVS, whose size tolerance is 1 %.
     - medium
     - The planted layout slip leaves three of M3's 44 fingers out.
     - The [[fault]] of ``signoff/lna_core.toml`` fails lvs.
   * - D8
     - The PMOS-only switch is weakest with a fast nfet and a slow pfet at
       1.62 V and 85 C.
     - low
     - Each switch is a transmission gate of a 640 um pfet and a 200 um nfet.
       Note that the kit names the fast-nfet, slow-pfet corner sf.
     - Own row gate_switch (at most 20 ohm, 15.6 ohm at ss_cold in
       ``runs/signoff_extracted.md``) and the steering block bench at sf and
       fs, 85 C (13.2 and 8.3 ohm in ``runs/crossings.md``). At sf, -40 C
       the switch reads 43.0 ohm and the step still holds
       (``signoff/pending``).
   * - E1
     - The signed-off noise figure left out M1's gate resistance. The kit's
       MOS models have no gate resistance and extraction is capacitance only,
       so 60 fingers of 9 um with one contact each (18.6 ohm, 22 ohm with the
       gate lines) were seen by no bench. With 18.5 ohm in series with Lg the
       extracted noise figure was 3.80 dB at tt and 4.86 dB at ss.
     - high
     - M1 is 240 fingers of 2.25 um in four rows, its gate lines strapped in
       m3 and fed at their middle. Every bench carries Rg + Rsrc in series
       with Lg as the equation of the drawn geometry
       (``benches/input_resistance.spice``), and the model has it as a term.
     - Rows nf, nf_typical and model_nf with 2.87 ohm in place (2.86 dB at
       tt and 4.06 dB at ss on the extracted leaves, model within 0.09 dB,
       ``runs/signoff_extracted.md``).
       ``doc/layout_notes.rst`` gives each RF resistance with its geometry.
   * - E2
     - The startup bench fed iref from an ideal source, which drove iref to
       2.3 V during the supply ramp, above vdd.
     - high
     - Every bench takes iref from a pfet mirror on vdd
       (``benches/reference.spice``). With it a 1 um start-up device started
       the loop only after 4 us at fs, 1.62 V, -40 C, so MSU is now 10 um.
     - Row startup at every corner and the crossings (7.58 to 8.33 mA in ``runs/signoff_extracted.md``, 7.47 to 8.33 mA in ``runs/crossings.md``), with
       iref at least 16 uV below vdd throughout. In standby vcas is held a
       threshold below vdd by MHV and MC2's leg is opened by MCS, while iref
       and M1's gate are at vss (design notes, Standby). A pfet holding vcas
       at vdd, as first planned, leaked 54 nA through the steering pfets.
       Rows wakeup_gain, wakeup_out, wakeup_current and wakeup_iref at every
       corner, both ranges, with iref rising at the edge or already on
       (within 0.026 dB, 0.26 mV and 0.20 % of settled, iref at least
       736 mV below vdd, in ``runs/signoff_extracted.md``; iref at least
       722 mV below vdd in ``runs/crossings.md``). The slowest wake-up is
       2.0 us, at ss, 1.62 V, -40 C (``runs/wakeup_extracted_ss_cold.txt``).
   * - E3
     - The series-resistance budget left out the gate route, the contact
       stack and the source contacts.
     - medium
     - The estimate counts every contact and via, the gate lines, spine and
       feed from Cb, and the source strips, bus and columns to deg.
     - ``benches/input_resistance.spice`` and the RF resistances table of
       ``doc/layout_notes.rst``: Rg + Rsrc = 2.87 ohm.
   * - E4
     - Narrow M1 fingers move M1's current unless MB1 and MN3 take the same
       finger, because the kit's width bins give a narrow finger up to 45 %
       less current.
     - medium
     - MB1 and MN3 are four fingers of 2.25 um each, drawn in M1's rows
       between dummies. The degeneration trim held (6.00 mA in M1 at tt,
       extracted).
     - Rows supply_current and supply_current_mismatch, ``runs/mismatch_60.md``
       on the extracted view, and the MB1 fault, which drops two of MB1's four
       fingers and fails supply_current (14.19 mA at tt, extracted).
   * - E5
     - The planned standby fault, the pfet mirror's pull-up left out, could
       never fail, because with iref off the loop already carries no current
       (2.33 against 2.35 nA at tt).
     - medium
     - The planted fault ``tests/faults/iref_pulldown_missing.patch`` leaves
       MSI, iref's pull-down, out of the schematic and the drawn core. It is
       judged by the row standby_iref_on, the IP's own vdd current with iref
       left on in standby.
     - The [[fault]] of ``signoff/lichen_rx.toml`` fails standby_iref_on
       on the extracted leaves: with the fault the IP draws 6023 uA more
       from vdd with 100 uA left on and 11328 uA with 200 uA, against 1 uA
       at tt, in ``signoff run signoff/lichen_rx.toml --only faults``; the
       clean design reads 0.24 nA (``runs/signoff_extracted.md``).
   * - E6
     - The S11 budget of -12 dB was missed in the low range at ff, 1.62 V,
       85 C (-11.49 dB), and the redraw adds wiring to the gate.
     - low
     - Lg and Ls were retuned on the extracted core with the series resistance
       in place, to 4.8 nH and 0.55 nH.
     - Row s11 at every corner (-12.65 dB at the worst, ss in the low range,
       on the extracted leaves) and ``signoff sim benches/crossings.toml sp``
       at the crossings (-12.6 dB at ff, 1.62 V, 85 C, low range).
   * - E7
     - Cb's bottom plate hung its substrate capacitance on the gate, and the
       schematic named res_high_po where the extraction writes
       res_high_po_0p69 and res_high_po_5p73.
     - low
     - Cb's bottom plate faces rfin, and the schematic names the drawn
       resistor models, so both views simulate the same devices.
     - LVS of ``signoff run signoff/lna_core.toml`` and
       ``signoff/lna_buffer.toml``.
   * - E8
     - 83 of 94 simulator runs of one CI reached their operating point only
       through gmin stepping, and a small change at the supply pins made every
       method fail. ngspice then fell back to a transient operating point at
       10.0 mA with out at 0.475 V, and the sp bench printed figures there.
     - medium
     - The iref clamp is gone and the standby switches keep the reference loop
       out of its zero-current state. Every post and the model fit fail a run
       whose log shows the transient operating point. The package bench puts
       1 nH and 0.2 ohm bond wires on vdd and vss.
     - Row package_current at every corner (7.47 to 8.26 mA in
       ``runs/signoff_extracted.md``, 7.40 to 8.26 mA in
       ``runs/crossings.md``), with no run falling back to the transient
       operating point in either record, and the count
       of runs by how their operating point converged in the design notes
       (Operating point). The ground-bond case of this finding was a fault of
       its bench and not of the design: its bond node was named gnd, which
       ngspice takes as ground, so the bond inductor ran from ground to ground
       and left a singular matrix. With the node renamed, the review's run
       converged at 7.909 mA, the true bias. No bench here names a node gnd.
       The rest of the finding stands, because a run that falls back to the
       transient operating point ends in a wrong state without an error.
   * - F1
     - On the extracted leaves at ss the buffer gave 0.617 of F - 1 = 1.546
       (4.06 dB): the follower M5 0.333, the sink M6 0.258 and Rb 0.026. M6
       sat at a low current density, so its noise, referred through 1/gm5,
       nearly equalled M5's own.
     - high
     - M6 is degenerated by 30 poly strips (about 140 ohm at ss) at L 0.2 um,
       MS alike with one strip, and M5 has 56 fingers of 2 um at the same
       current with the replica MR as two of them. Budgets: the buffer's share
       at most 0.45 at ss and 0.20 at tt, the noise figure at most 3.85 dB at
       ss and 2.75 dB at tt.
     - ``make noise-split VIEW=pex`` (``runs/noise_split_pex_<corner>.txt``):
       the buffer gives 0.408 of F - 1 at ss and 0.176 at tt, where it gave 0.617 and 0.275, and the noise figure is 3.69 dB at ss and 2.63 dB at tt, where it was 4.06 and 2.86 dB. Rows nf and gain at every corner (worst 3.69 dB and 15.71 dB, both at ss, in
       ``runs/signoff_extracted.md``) and at the crossings (worst 3.36 dB and
       16.36 dB, at ff, 1.62 V, 85 C, in ``runs/crossings.md``).
   * - F2
     - Over 60 mismatch samples at tt on the extracted leaves the supply
       current had a sigma of 0.49 mA and a mean plus three sigma of 9.43 mA,
       and over 30 samples at ss the noise figure's mean plus three sigma was
       4.52 dB, because MB1's four narrow fingers set M1's current.
     - high
     - MB1 is eight of M1's fingers fed by iref at 200 uA (F10 to F13). Own
       row nf_spread_ss holds the noise figure's mean plus three sigma over 30
       samples at ss at 4.5 dB.
     - ``make mismatch VIEW=pex`` (``runs/mismatch_60.md``): supply sigma
       0.366 and 0.374 mA, mean plus three sigma 9.15 and 9.30 mA, so the sigma
       budget of 0.35 mA stays in ``signoff/pending``. The noise figure at ss
       has a mean of 3.70 dB and a mean plus three sigma of 4.01 dB, and row
       nf_spread_ss reads 4.01 dB.
   * - F3
     - CI took 21 minutes from a clean clone before the standby benches.
     - medium
     - The wake-up benches let the bias settle at a coarse step and apply the
       tone only around the windows they measure.
     - The wall time of ``.ci/run`` from a clean clone, given with each
       change that lands.
   * - F4
     - The wires between the drawn leaves were 10 to 20 fF estimates in
       ``design/lichen_rx.spice``, and an integrator received two cells and a
       netlist instead of one placeable cell with pins and an abstract.
     - low
     - ``layout/lichen_rx.tcl`` places both leaves and wires them, the
       macro has its own configuration of kind analog with a LEF abstract,
       and the top cell's estimates are gone. The macro adds 9.5 fF on load
       against the 20 fF estimate.
     - ``signoff run signoff/lichen_rx_macro.toml`` (DRC, LVS, LEF, the
       area goal and row gain_high), and every row of
       ``signoff/lichen_rx.toml`` on the extracted macro
       (``runs/signoff_extracted.md``, ``make record VIEW=pex``).
   * - F5
     - A res_high_po sink cut the sink's noise but loaded out, so the buffer's
       own row fell to -3.71 dB at ss, and M6 at L 0.5 um left its
       saturation with more than about 130 ohm under it.
     - high
     - The sink stays a transistor, shortened to L 0.2 um, so the headroom
       that a lower Vdsat frees goes into the strips. M5's added fingers carry
       the rest.
     - Row buffer_gain of ``signoff/lna_buffer.toml`` (-2.51 dB at ss, the worst of tt, ss, ss_cold and ff, in
       ``signoff sim signoff/lna_buffer.toml buffer_gain``), M6 83 mV
       above Vdsat at ss, and the trials and operating points in
       ``doc/design_notes.rst`` (Degenerated sink and wider follower).
   * - F6
     - A configuration that listed lichen_rx alone stopped the model bench,
       whose block runs instantiate the leaves apart with a sense source on
       load.
     - high for CI
     - lichen_rx is listed with its layout beside the leaves with theirs. The
       model's block runs take the extracted leaves with the macro's own
       capacitance on the nets between them, read from the flat macro's
       netlist less the leaves', and its whole-amplifier .noise runs on the
       extracted macro.
     - Row model_nf at every corner (at most 0.022 dB, ``runs/model_<corner>.txt``,
       ``make model``), and ``signoff run signoff/lichen_rx.toml``.
   * - F7
     - Including the locked macro limits from ``../shared`` fails the lock
       check in a clone with nothing beside it.
     - high for CI
     - ``signoff/lichen_rx_macro.limits.toml`` is the project's copy, and
       ``signoff/lichen_rx_macro.toml`` includes that path.
     - The lock item of each configuration in ``signoff run``.
   * - F8
     - The leaves side by side fill 0.079 mm2 before any wire, and a
       placement that moves rfin or deg inside the boundary adds metal in
       series with M1's gate or source, which no extraction here shows.
     - medium
     - The buffer stands right of the core across a 5 um channel, rfin and
       deg keep the core's own pin shapes on the left and bottom edges, and
       ``benches/input_resistance.spice`` is unchanged.
     - Area goal of ``signoff/lichen_rx_macro.toml``: 80,682 um2 (320.9 by
       251.4 um) against 82,000 um2. The macro's section of
       ``doc/layout_notes.rst``.
   * - F9
     - With deg grounded the input's real part disappears, and a two-port
       with the bench's coils inside makes an integrator count them twice.
     - low
     - ``make touchstone`` writes the bare extracted macro as a three-port
       (rfin, deg, out) and the amplifier as benched as a two-port, each with
       a header that says what it holds.
     - ``tests/test_touchstone.py`` reads files back through scikit-rf. The
       two-port's S11 at 2.45 GHz, tt, is -14.67 dB in the high range and
       -13.52 dB in the low range, as the sp bench's ``band.s2p`` reads in
       ``make record VIEW=pex``.
   * - F10
     - A copy of pref into MB1 closes a positive loop through MN3, which
       doubled the spread and left start-up at 6.97 mA at ss_cold in trial
       runs.
     - high
     - MB1's added current comes from iref, now 200 uA. MN3 stays a half copy
       of MB1 (four fingers on 40 ohm, MN4 5 um), so pref keeps 100 uA.
     - Row startup at every corner (7.69 to 8.44 mA in
       ``runs/signoff_extracted.md``)
       and row supply_current_mismatch.
   * - F11
     - With eight fingers MB1 alone would put the noise figure's mean plus
       three sigma at ss at 4.31 dB from the former mean of 4.07 dB.
     - high
     - The quieter buffer brings the mean down, so eight fingers meet the
       4.3 dB budget.
     - ``runs/mismatch_60.md``: mean 3.70 dB, sigma 0.105 dB, mean plus three
       sigma 4.01 dB over 30 samples at ss on the extracted leaves.
   * - F12
     - The mirror's cost was counted per doubling.
     - medium
     - Eight fingers, the bias at most 0.7 mA, and iref at 200 uA in the pin
       tables with the reference's own current beside it.
     - The bias is 0.695 mA at tt on the extracted leaves (the supply's
       8.008 mA less M1's 5.92 mA and M6's 1.39 mA, ``doc/design_notes.rst``).
   * - F13
     - With 200 uA left on in standby, iref's pull-down must hold iref below
       about 0.43 V, because MN3 still has a path from vdd through the pref
       pull-up and MN4. Eight fingers did not fit MB1's drawn place.
     - medium
     - MSI (4 um) holds iref at 40.6 mV at tt with 200 uA on it. MB1's eight
       fingers sit in row c beside M1, outside the deg columns, and its six
       strips under the bias row.
     - Row standby_iref_on (0.24 nA at tt in ``runs/signoff_extracted.md``),
       and iref at most 60.9 mV, at ss, over the six corners of
       ``signoff sim signoff/lichen_rx.toml standby``; the core's area
       63,838 um2 against 68,000 um2 and the series resistance unchanged at
       2.87 ohm (``doc/layout_notes.rst``).
   * - F14
     - Without decoupling on the die, bond wires close the signal loop and the
       match fails.
     - medium
     - The Pins tables ask for vdd decoupled to vss beside the macro and Ls on
       the IP's own vss.
     - No bench runs it.
