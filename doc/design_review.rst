Lichen-RX design review
=======================

The plan was reviewed before any circuit existed, by reviewers who had only
the specification and the plan. Each finding below names its failing case,
its severity, the fix that the design carries, and the test or run that shows
it. Figures come from the schematic netlists. A later review of the plan added
case C1.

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
     - Block bench ``benches/steer_split.sp``: each switch at 17.7 ohm at
       ss_cold and 8.7 ohm at fs_hot (rows gate_switch, at most 20 ohm, and
       ``runs/steer_split_ss_cold.txt``, ``runs/steer_split_fs_hot.txt``);
       an 11.96 dB split at ss_cold. Rows gain_step (11.14 to 11.35 dB) and
       function (11.06 to 11.17 dB) at every corner, gain_step_mismatch
       (11.23 to 11.42 dB).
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
     - Comes with the model, not built yet (``signoff/pending``).
   * - R6
     - The range change steps the load node by about 0.4 V. With Rb Cc of
       10 ns out is still drifting 20 ns later, and a max-minus-min amplitude
       reads the low-gain tone 7 dB high.
     - medium
     - Rb Cc is 2.0 ns at tt (2.6 ns at most over corners). The tran bench
       takes each amplitude by a quadrature DFT over whole cycles after a
       straight-line fit is removed.
     - pytest ``test_tone_on_ramp_has_known_amplitude``, rows function_tt and
       function. The DC level itself still settles slowly because vbuf is
       disturbed (``doc/design_notes.rst``, ``signoff/pending``).
   * - R7
     - The stack's headroom is worst at ss, 85 C with high resistors, a
       combination that no locked corner has.
     - medium
     - Headroom is budgeted at that crossing, and the bias and buffer at
       ss_cold.
     - The crossing runs come with the corners and are not run yet
       (``signoff/pending``).
   * - R8
     - Sizing the input network on Cgs alone misplaces the match and the gain
       by about 1.5 dB.
     - medium
     - Q is set on Cin, the input capacitance of the cascoded M1
       (0.824 pF at 540 um), in the hand calculation of
       ``doc/design_notes.rst``.
     - Rows gain and s11 at every corner (``runs/signoff_schematic.md``).
       Row model_nf comes with the model.
   * - C1
     - M2 and M3 are to share one diffusion and MB1 to sit beside M1, yet
       they belong to separately drawn blocks, each with its own LVS. Either
       the structure cannot be drawn or it is dropped unseen, and the wires
       between the blocks are never drawn or extracted.
     - high
     - The core is to be drawn as one leaf cell, lna_core, that holds the
       stage, the steering and the bias, flattened for LVS. Only lna_buffer
       stays outside.
     - Comes with the layout, not built yet (``signoff/pending``).
