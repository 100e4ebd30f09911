Lichen-RX design notes
======================

Input network sizing
--------------------

The input device M1 is sized for the least noise figure at a fixed drain
current of 6.0 mA, with the coil loss counted. The quality factor of the input
network is set on the input capacitance of the cascoded M1, Cgs plus the
Miller part of Cgd, and that capacitance is used throughout:

.. math::

   Q = \frac{1}{\omega_0 R_s C_{in}}, \qquad
   F = 1 + \frac{T}{290}\left[\frac{Q}{Q_c}
       + \frac{A}{Q}\left(1 - 2|c|\chi_d + \chi_d^2 (Q^2 + 1)\right)\right],
   \qquad A = \frac{\omega_0}{\omega_T}\,\gamma\,\frac{g_{do}}{g_m},
   \quad \omega_T = \frac{g_m}{C_{in}}

Q/Qc is the loss of Lg, whose series resistance is about Q Rs/Qc with Qc = 10.
The drain-noise term follows Perrott, "Noise Modeling in Amplifiers", sections
"Calculate Noise Factor" and "Minimum Noise Factor". Every thermal term is
scaled by T/290, because the noise figure is referred to a 290 K source while
the coils and the circuit sit at the corner's temperature.

The kit's models carry no induced gate noise, so the transistors are compared
at chi_d = 0. The last column adds gate noise with chi_d = 0.32 and
abs(c) = 0.55 as a check of where real silicon would put the optimum.

For each finger width below, ``python -m lichen.input_sizing`` sets the gate so
that M1 (60 fingers, L 0.15 um, with the 300 um cascode M2 on an ideal 1.12 V
bias) carries 6.0 mA at tt. Cin is taken from the imaginary part of the
gate admittance at 2.45 GHz, gm from the operating point, and gamma gdo from
the drain-current noise of a .noise run (S_id = 4kT gamma gdo). The output is
recorded in ``runs/input_sizing_tt.txt``.

===========  ========  =====  ======  ==========  ====  =====  =========  ==============
Finger (um)  W (um)    gm     Cin     gamma gdo   Q     A      F, chi 0   F, chi 0.32
                       (mS)   (pF)    (mS)                     (dB)       (dB)
===========  ========  =====  ======  ==========  ====  =====  =========  ==============
6.0          360       67.1   0.544   102.8       2.39  0.191  1.24       1.33
8.0          480       74.4   0.731   113.6       1.78  0.231  1.20       1.23
9.0          540       77.2   0.824   117.4       1.58  0.250  1.23       1.23
10.0         600       79.6   0.917   120.5       1.42  0.268  1.28       1.25
11.5         690       82.6   1.055   124.1       1.23  0.295  1.38       1.31
===========  ========  =====  ======  ==========  ====  =====  =========  ==============

Without gate noise the optimum for a given A is Q = sqrt(A Qc). At 540 um
that is sqrt(0.250 x 10) = 1.58, which equals the Q that the 0.824 pF input
sets, so 540 um sits on its own optimum. With gate noise the optimum moves to
Q = sqrt(A (1 - 2|c| chi_d + chi_d^2) / (1/Qc + A chi_d^2)) = 1.22, and the
table shows that 480 to 540 um are equally good there. The design takes
540 um (60 fingers of 9 um), which is best with gate noise and within 0.03 dB
of the best without it, and gives more gm for gain than 480 um. The 690 um
starting point of the plan is 0.15 dB worse at chi_d = 0.

These are the input-network terms alone. Rfeed, the cascodes, the idle M3,
the load and the buffer add to them in the transistor .noise run of the noise
bench, which reads 2.90 dB at tt (F - 1 = 0.95). A copy of that tt deck that
prints every device's share of the output noise gives this split of F - 1:

=====================================  =======
Source                                 F - 1
=====================================  =======
cascode M2                             0.245
input device M1                        0.216
loss of Lg                             0.166
follower M5 and sink M6                0.195
load RL                                0.073
idle M3                                0.024
Ls, Rb and Rfeed together              0.027
=====================================  =======

The cascode's share is large because the casc node carries the idle M3's
channel and drain (about 1.5 pF), so much of M2's noise current reaches the
load. The load was raised from 95 to 120 ohm to shrink the buffer's share,
which took the noise figure from 3.02 to 2.88 dB at tt and the gain from
15.9 to 17.05 dB, before the stage had wire loads on rfin and deg.

The coils follow from the chosen device. Lg + Ls resonates with Cin in series
with Cb. The real part of the input grows more slowly with Ls than wT Ls
predicts (about 33 ohm per nH at tt against 90 ohm per nH from gm/Cgs),
because part of the gate current goes through Cgd, so Ls was set by
simulation for S11 below -12 dB rather than for an exact match, which keeps
the gain higher.

First cut against the budgets
-----------------------------

The first transistor cut is compared here with the plan's budgets at tt. The
figures are from ``signoff run signoff/lichen_rx.toml`` on the schematic
(``runs/signoff_schematic.md``). Every locked row is met except model_nf,
whose model is not built yet.

=============================  =============  =====================  ===========================
Figure                         Budget         First cut, tt          Difference
=============================  =============  =====================  ===========================
Gain, high range               17 dB          17.22 dB               met
Gain step                      11 dB          9.39 dB                1.6 dB short
Noise figure                   2.2 dB         2.90 dB                0.7 dB over
S11, worst of the band         -12 dB         -15.3 dB high range,   0.1 dB short in the low
                                              -11.9 dB low range     range
Supply current                 8.5 mA         8.25 mA high range,    0.37 mA over in the low
                                              8.87 mA low range      range
=============================  =============  =====================  ===========================

Range steering with a split cascode
-----------------------------------

The figures in this section and the next were taken when each change was
made, with RL at 120 ohm. The figures of the design as it stands are in
``runs/signoff_schematic.md`` and ``runs/signoff_extracted.md``.

The main cascode is split into a fixed part M2 (80 um in 32 fingers of 2.5 um, in
lna_stage) and a switched part M2B (220 um, in lna_steer, drain on load).
The dump cascode M3 is 220 um too, with its drain on vdd. In the
high-gain range M2B's gate is on vcas and M3's on vss; in the low-gain range
the two swap. casc therefore always sees 300 um of cascode: it sits
within 15 to 30 mV of its high-range level in the low range (a 90 mV rise
before), so M1's current, its Miller capacitance and the input match change
little, and the load keeps 16/60 of M1's signal current. lna_steer gains the
port load for M2B's drain.

Both gates reach vcas through a transmission gate of a 640 um pfet (n-well on
vcas) and a 200 um nfet, and are held at vss by a 1 um nfet clamp. The two
switches share the inverter chain's two outputs with opposite senses.
``benches/steer_split.sp`` prints each switch's on-resistance from its
channels' conductance at the operating point, and the move of vcas when the
pin goes to the low range at 10 ns and back at 50 ns.

=====================  ==========  ==========  ==========  ==========
Figure                 tt          ss          ss_cold     ff
=====================  ==========  ==========  ==========  ==========
Gain, high (ac, dB)    20.19       18.71       20.97       21.68
Step (ac, dB)          11.28       11.35       11.18       11.14
Step (tran, dB)        11.17       11.14       11.06       11.14
Gain settling (dB)     0.026       0.129       0.046       0.075
Noise figure (dB)      2.13        2.86        1.59        1.37
S11, low range (dB)    -12.71      -12.07      -13.70      -13.03
Switch (ohm)           12.3        13.3        17.7        11.6
vcas move (mV)         29.9        32.6        28.1        25.9
=====================  ==========  ==========  ==========  ==========

Before the split, with M3 at 1000 um, the same benches read 19.42 dB of
gain and 2.24 dB of noise figure at tt, 3.06 dB at ss, and 8.88 mA in the
low range. Over 10 mismatch samples at tt the ac step is 11.23 to 11.42 dB
and the tran step 11.11 to 11.32 dB. At the crossings the ac step is 10.94 to
11.46 dB and the tran step 10.67 to 11.35 dB (``runs/crossings.md``),
except at ff_hot, where the operating point of the whole amplifier lands in
the bias loop's zero-current state, as it did before this change.

Each change costs vcas the charge of the gate that turns on and of its
switch's channel, about 0.6 pC or 14 mV, and the generator restores it only
over hundreds of ns, so the two changes of the bench add to 26 to 33 mV. No
vcas driver is needed for the 0.5 dB settling: the gain 20 ns after each
change is within 0.16 dB of its settled value at every corner and crossing. Changes closer together than the generator's few hundred ns
would let the dips add further.

vbuf driver and output buffer
-----------------------------

The follower M5 and its sink M6 run at 1.5 mA. M5 keeps its 40 fingers of
2 um, so its gm (16.9 mS at tt, 14.2 mS at ss) stays about ten times the
1.5 mS of the 100 fF mixer gate at 2.45 GHz. M6 keeps its 80 um at a lower
density, and its bias device MS is widened to 2.67 um at the same 50 uA.

Each range change moves the load node by about 0.4 V, and Cc passes that
step to the follower gate, so about 0.4 pC flows through Rb into vbuf. vbuf
is now driven by a PMOS source follower MF (640 um, L 0.35 um) fed with
300 uA from six units of the PMOS mirror (MPF). Its gate vshift comes from
the replica PR, one 40th of MF, whose source is the replica node vreplica
(MR on XRL, as before). MF and PR run at the same density, so vbuf sits on
vreplica, and PR's 5 uA is set by Rshift from vshift to vss. Three 30 x 30 um
MIM units hold vshift while vbuf moves, because MF's Cgs would otherwise
raise the source impedance by a third at 50 MHz. A plain follower closes no
loop, so it needs no stability row.

The testbench benches/vbuf_impedance.sp drives a test current into the vbuf
port of lna_bias alone and prints the magnitude of the source impedance:

=========  ==============  ===============
Corner     1 MHz (ohm)     50 MHz (ohm)
=========  ==============  ===============
tt         248             268
ss         280             306
ss_cold    230             244
ff         204             219
=========  ==============  ===============

You can rerun it with ``signoff sim signoff/lichen_rx.toml vbuf_impedance
--corner tt --samples 0``. The bench includes design/lna_bias.spice itself,
so it runs on the schematic only.

The operating points below are from the schematic at each locked corner,
high-gain range. The headroom of the vbuf generator is the drain-source
voltage of MPF and XMP2 (vdd less vbuf), against a saturation voltage of
64 to 88 mV.

=========  =======  ========  ==========  ============  ==========
Corner     out (V)  vbuf (V)  vdd - vbuf  M6 Vds-Vdsat  MF gm (mS)
=========  =======  ========  ==========  ============  ==========
tt         0.551    1.416     0.384       0.33          4.13
ss         0.455    1.329     0.291       0.19          3.61
ss_cold    0.530    1.465     0.155       0.36          4.44
ff         0.642    1.495     0.485       0.47          5.07
=========  =======  ========  ==========  ============  ==========

Range-change results at the four corners, from ``signoff sim
signoff/lichen_rx.toml tran --corner X --samples 0`` and the ac, noise, sp
and startup benches in the same way:

=========  ===========  ========  ===========  =======  ==============  ==========
Corner     out_settle   Gain      Step (ac)    NF       S11 high / low  Start-up
           (mV)         (dB)      (dB)         (dB)     (dB)            (mA)
=========  ===========  ========  ===========  =======  ==============  ==========
tt         1.24         19.43     11.37        2.30     -15.4 / -11.6   8.04
ss         1.06         17.87     11.36        3.17     -13.5 / -11.2   8.00
ss_cold    2.18         20.22     11.08        1.71     -16.6 / -12.1   7.92
ff         2.40         21.06     11.31        1.43     -19.4 / -11.7   8.16
=========  ===========  ========  ===========  =======  ==============  ==========

The low-range S11 is the same as before the buffer change (-11.2 dB at ss).
It is set by the stage and the steering, not by the buffer. At the crossings
ss_hot_high and fs_hot, out_settle_mv is 2.86 and 1.49 mV, the transient
step 11.07 and 11.15 dB, and the supply current 8.06 and 8.16 mA (high range)
and 8.55 and 8.85 mA (low range). The edge back to the high range leaves the
larger error. At ff, 20 ns after it, vbuf is 0.8 mV low and the load node is
still 29 mV above its settled level while vcas recovers, so the remaining
margin depends on the vcas driver too.

Degenerated sink and wider follower
-----------------------------------

M6 was sized at a low current density, so its gm was close to M5's and its
drain noise, referred to the follower's gate through 1/gm5, was nearly as
large as M5's own. The sink is now degenerated. M6 keeps 40 fingers of 2 um
at L 0.2 um, and 30 res_high_po strips of 0.69 by 9 um in parallel under its
sources give about 140 ohm at ss. MS (2 um, L 0.2 um) has one such strip
under its source, so the mirror ratio of 30 holds in resistance as in width
and tracks over corners. The shorter L lowers Vdsat, and the headroom that
it frees goes into the resistor. The follower M5 is widened from 40 to 56
fingers of 2 um at the same current, and the replica MR is two of its fingers,
so M5 and MR run at about the same finger current (25.5 and 22.5 uA at tt).
XRL is 30.8 um, which puts out at 0.55 V at tt again.

The sizes came from trial runs at ss on copies of the extracted leaves, in
which the devices and strips were edited in the netlist and MS was not yet
trimmed (M6 at 1.25 to 1.31 mA). The resistance is at ss, where resistors
are low.

=====================  ========  ===========  ===========  ==========  ========
Sink                   Follower  NF (dB)      Buffer's     M6 margin   Gain
                       fingers                share        (mV)        (dB)
=====================  ========  ===========  ===========  ==========  ========
L 0.5 um, none         40        4.06         0.617        187         15.91
L 0.5 um, 52 ohm       40        3.87         0.510        116         15.91
L 0.5 um, 135 ohm      40        3.78         0.461        11          15.68
L 0.25 um, 135 ohm     40        3.78         0.460        86          15.91
L 0.25 um, 135 ohm     60        3.71         0.423        85          15.69
L 0.2 um, 152 ohm      50        3.73         0.433        100         15.81
L 0.2 um, 152 ohm      56        3.72         0.428        94          15.73
=====================  ========  ===========  ===========  ==========  ========

The shorter sink keeps the gain, and each extra follower finger costs about
0.01 dB of gain at ss. The last row was drawn.

The split below is ngspice's noise contributions of the noise bench's
extracted deck at 2.45 GHz in the high range, grouped by device, as a share
of F - 1 (``signoff sim signoff/lichen_rx.toml noise --corner tt,ss``, each
contribution over the total output noise, times F - 1). The sink's row holds
M6 and its strips.

================  ===========  ===========  ===========  ===========
Source            Before, tt   Now, tt      Before, ss   Now, ss
================  ===========  ===========  ===========  ===========
follower M5       0.144        0.133        0.333        0.305
sink M6           0.118        0.030        0.258        0.077
Rb                0.013        0.013        0.026        0.026
buffer            0.275        0.176        0.617        0.408
noise figure      2.86 dB      2.63 dB      4.06 dB      3.69 dB
================  ===========  ===========  ===========  ===========

The operating point of the extracted leaves in the high range is below, from
an operating point of the kept noise decks (the tran deck at ss_cold). The
margin is M6's Vds less its Vdsat, and the follower current is M5's.

=============  =======  =============  ================  ==========
Corner         out (V)  M6 margin      Follower current  vdd - vbuf
                        (mV)           (mA)              (V)
=============  =======  =============  ================  ==========
tt             0.552    185            1.427             0.408
ss             0.447    83             1.403             0.321
ss_cold        0.526    196            1.243             0.179
ss_hot_high    0.560    138            1.387             0.190
ff             0.651    288            1.430             0.505
=============  =======  =============  ================  ==========

The follower carries 1.43 mA at tt, 0.03 mA more than before, and the supply
bench reads 7.94 and 8.07 mA at tt in the two ranges (``signoff sim
signoff/lichen_rx.toml supply --corner tt``). The wider follower loads the
load node, so the gain at ss fell from 15.91 to 15.71 dB, and the buffer's
own gain at ss from -2.40 to -2.51 dB. The noise figure and the gain in the
high range on the extracted leaves are below (``signoff sim
signoff/lichen_rx.toml noise ac``), with the buffer's own row from ``signoff
run signoff/lna_buffer.toml``.

=============  ========  =========  ============
Corner         NF (dB)   Gain (dB)  Buffer (dB)
=============  ========  =========  ============
tt             2.63      17.54      -2.20
ss             3.69      15.71      -2.51
ss_cold        2.03      18.07      -2.20
ff             1.79      19.12      -1.84
ff_hot         2.98      17.84
ss_hot_high    3.29      17.46
=============  ========  =========  ============

The degenerated sink leaves out less room to swing, and the input 1 dB
compression point at tt moved from -12.7 to -13.4 dBm (``signoff sim
signoff/lichen_rx.toml linearity --corner tt``).

Supply current under mismatch
-----------------------------

MB1 is eight of M1's 2.25 um fingers at M1's own density, 25 uA a finger, so
it takes 200 uA and M1 carries 30 times iref. Its source has 20 ohm (six
120 ohm strips), which drops the same 4 mV that 40 ohm dropped at 100 uA, and
its cascode MB2 is 10 um, 20 uA/um like M2. The extra 100 uA comes from iref,
which is now 200 uA. MN3 stays a half copy (four fingers on 40 ohm, MN4 5 um),
so pref keeps 100 uA and every pfet unit 50 uA. A copy from pref into MB1 is
avoided, because MN3 sets every pfet unit from MB1's gate and such a copy
closes a positive loop. The benches' reference
(``benches/reference.spice``) doubled its pfets to 80 um at L 1 um, so it
keeps its density at 200 uA. Its output keeps 0.47 V or more above Vdsat at
the six corners of the configuration (0.74 V against 0.21 V at ss, 1.62 V,
-40 C), from an operating point of each corner's ac deck.

On the extracted leaves at tt, M1 carries 5.92 mA, as it did with four
fingers, and the bias takes 0.695 mA, the supply less M1's 5.92 mA and M6's
1.39 mA. The figures below are from ``signoff sim signoff/lichen_rx.toml``
with the bench named, on the extracted leaves.

================================  ==============================================
Figure                            Value
================================  ==============================================
Supply, tt, high and low range    8.008 and 8.140 mA (supply)
Supply, ff, high and low range    8.089 and 8.274 mA (supply)
Supply 5 us after a ramp          8.01 mA tt, 7.67 mA ss_cold, 8.09 mA ff
                                  (startup, at least 7 mA)
Supply 3 us after a ramp          8.10 mA tt, 11.49 mA ss_cold, 8.28 mA ff
Noise figure                      2.86 dB tt, 4.06 dB ss (noise)
Gain and step                     17.73 and 11.29 dB tt, 15.91 and 11.31 dB
                                  ss (ac)
iref in standby, 200 uA left on   40.6 mV tt, 40.5 mV ss_cold, 39.6 mV
                                  ff_hot, 60.9 mV ss (standby)
================================  ==============================================

At ss, 1.62 V, -40 C the loop overshoots on its way up from a supply ramp,
to 14.0 mA at 2.55 us, and settles at 7.64 mA by 5 us (a hand run of the
startup deck to 8 us). The four-finger mirror overshot in the same way, with
12.4 mA at 3 us against 11.5 mA now. At ss, ff at 85 C and ss at 85 C with
high resistors the startup row reads 7.84, 8.43 and 7.90 mA, and the package
bench 7.67, 8.26 and 7.72 mA.

Before the change, a scratch copy of the netlists gave every instance but
one a huge ``mult`` (which in the kit's models scales only the mismatch term)
and ran the supply bench over 60 samples at tt, with MB1 as four fingers at
100 uA. The sigma of the supply current with only one device mismatched was:

=====================  ===================  ==================
Device                 Sigma, high (mA)     Sigma, low (mA)
=====================  ===================  ==================
MB1                    0.463                0.498
MN3                    0.096                0.086
MS                     0.048                0.048
MB2                    0.040                0.043
M1                     0.033                0.037
XMP1                   0.025                0.025
XMP0A and XMP0B        0.019                0.017
every other device     below 0.011          below 0.011
=====================  ===================  ==================

MB1 sets the sigma, and without it the rest adds to about 0.12 mA. With four
fingers, ``make mismatch VIEW=pex`` gave a sigma of 0.49 and 0.50 mA and a
mean plus three sigma of 9.43 and 9.60 mA over 60 samples.

With eight fingers, ``make mismatch VIEW=pex`` gives this over 60 samples at
tt on the extracted leaves, with the degenerated sink in place
(``runs/mismatch_60.md``):

==============================  =====  =====  =====  ========  ==================
Figure                          Mean   Sigma  Least  Greatest  Mean + 3 sigma
==============================  =====  =====  =====  ========  ==================
Supply, high range (mA)         8.048  0.366  7.365  8.881     9.146
Supply, low range (mA)          8.179  0.374  7.478  9.027     9.300
==============================  =====  =====  =====  ========  ==================

The mean plus three sigma now meets the 9.3 mA budget in both ranges, the
low range by 0.4 uA, but the sigma misses 0.35 mA, so the budget stays in
``signoff/pending``. A first run of 20 samples without the degenerated sink
had given a sigma of 0.46 and 0.48 mA (``signoff sim signoff/lichen_rx.toml
supply --corner tt --samples 20``), and a sample of 20 has a standard error of
about 16 % on its sigma. An operating point of each of those samples' decks
gave M1 a sigma of 0.33 mA and the rest of the IP 0.16 mA, with a correlation
of 0.72 between them. MN3 copies MB1's gate, so it carries MB1's offset into
pref, every pfet unit and the sink, and that part of the spread moves with M1
instead of adding in quadrature. Decoupling pref from MB1's gate is the
attempt left. See also the note "Mirror spread on the extracted leaves" under
Design failures.

The noise figure at ss over 30 samples on the extracted leaves, from the same
record, has a mean of 3.70 dB, a sigma of 0.105 dB, a range of 3.49 to
3.91 dB and a mean plus three sigma of 4.01 dB, inside the plan's 4.3 dB and
the 4.5 dB of row nf_spread_ss. Before the buffer was made quieter, 20 samples
with the eight-finger mirror gave a mean of 4.05 dB, a sigma of 0.141 dB and a
mean plus three sigma of 4.47 dB, and four fingers gave 4.52 dB over 30
samples.

Noise model
-----------

``lichen/model.py`` holds the noise model of the whole amplifier. It refers
every noise source to the port as an excess noise factor, a density over
4 k 290 K Rs and over the square of the source's gain to that point, so each
thermal term carries T/290. The terms are:

=========  ==============================================================
Term       Equation
=========  ==============================================================
lg_loss    (T/290) R_Lg / Rs, with R_Lg the series loss of Lg at w0
ls_loss    (T/290) R_Ls / Rs, with R_Ls the series loss of Ls at w0
series     (T/290) (Rg + Rsrc) / Rs
drain      S_id abs(L_d)^2 / (gm^2 4 k T0 Rs), times 1 - 2|c| chi_d + chi_d^2 (Q^2 + 1)
cascode    S_cascode / (abs(alpha Gm)^2 4 k T0 Rs)
load       4 k T G_L / (abs(alpha Gm)^2 4 k T0 Rs)
follower   S_follower / (abs(alpha Gm Z_load)^2 4 k T0 Rs)
rfeed      (T/290) abs(Zg)^2 / (Rfeed Rs)
=========  ==============================================================

Rg + Rsrc is the input loop's series resistance, M1's gate and source
resistance, which the benches carry as the resistor Rseries beside Lg. It
therefore sits in the gate's path back to the port,
Zg = Rs + R_Lg + (Rg + Rsrc) + j w0 Lg + 1/(j w0 Cb), and Zs = R_Ls + j w0 Ls
is the degeneration. Of the input capacitance Cin, the part Cgs = Cin - Cp
returns through Ls and the part Cp returns to ground, so
L = (1 + j w0 Cp Zg)(1 + j w0 Cgs Zs) + j w0 Cgs Zg and the port-to-drain
transconductance is Gm = gm / (L + gm Zs (1 + j w0 Cp Zg)). With Cp = 0 and a
lossless, matched and resonant input, the drain term is Perrott's
(w0/wT) gamma (gdo/gm) / Q with Q = 1/(w0 Rs Cin), which the tests check.

The drain noise is referred through its own loop L_d. The port EMF that
cancels M1's drain noise sends no current into the cascode, so casc stands
still. M1's gate-drain capacitance Cgd then takes no Miller gain, and its
current returns through the channel and Ls as the current of Cgs does. Only
the gate's own capacitance to ground Cg acts as Cp. rfin's capacitance to
ground Crfin loads the port's side of Cb, where the port, Lg and Rseries give
Zo = Rs + R_Lg + (Rg + Rsrc) + j w0 Lg. The gate therefore sees
Zg' = Zo/(1 + j w0 Crfin Zo) + 1/(j w0 Cb), and
L_d = (1 + j w0 Crfin Zo) L(Zg', Cgs + Cgd, Cg), where L(Zg, Cgs, Cp) is the
loop above. The port's signal does move casc, so the gain Gm keeps the loop
with Cin and Cp as measured from the port.
alpha is the share of M1's signal current that reaches the load, and Z_load
the impedance at the load node. The series resistance costs its own term and
also lowers Gm, which raises every term after M1, so each ohm costs 0.07 to
0.10 dB. The hand equation of the sizing above gains the same term,
F = 1 + T/290 (Q/Qc + (Rg + Rsrc)/Rs + (A/Q)(1 - 2|c| chi_d + chi_d^2 (Q^2 + 1))),
and it and its optimum Q are in the same file, which
``lichen/input_sizing.py`` uses.

The model bench (``lichen/fit.py``, bench model of
``signoff/lichen_rx.toml``) fits the figures at each corner from block runs
of lna_core and lna_buffer. Besides lna_core's ports it reads the voltages of
the nets gate and casc, which the schematic and the extracted core both name.
Every run takes iref from the fixture's pfet mirror fed with 200 uA
(``benches/reference.spice``), and the nets that join the leaves carry the
macro's own capacitance on them. The bench lists lichen_rx beside the leaves,
so its netlist holds the flat extracted macro too, and the fit takes the
capacitance on each of those nets in the macro less that in the leaves. The
whole-amplifier .noise that the fit is compared with runs on the macro.

* Lg, Ls and Rseries from ``benches/coils.spice`` and
  ``benches/input_resistance.spice``, each instantiated as the fixture does
  and driven alone at 2.45 GHz. The record states them as lg_h, lg_ohm,
  ls_h, ls_ohm and rseries_ohm, so a retuned coil or a new resistance
  estimate reaches the model with no edit.
* deg driven at 2.45 GHz with rfin held and load shorted by 1 F. rfin's
  current over the gate's voltage gives Cb in place, which holds the
  extracted wiring from the gate to rfin (0.45 pF at tt) beside the MIM units.
* rfin driven with deg grounded. rfin's current less Cb's gives Crfin.
  Cgs, Cgd and Cg follow by least squares from the gate's current in both
  drives with the gate, deg and casc voltages. Cin is the imaginary part of
  the gate's current per gate volt, gm the real part of deg's current per
  gate volt, and alpha the load's current over gm times the gate voltage.
* The same circuit in .noise. deg's noise current is M1's drain noise S_id.
  casc moves under it, so deg carries about 0.91 of M1's channel noise
  current, and the same share of its signal current sets gm. The ratio
  S_id/gm^2 therefore holds.
* The core between a noiseless copy of its input network (Rs, Lg, Ls and
  Rseries as fitted, the resistors with noisy=0) and a 50 ohm port, with load
  shorted and the buffer off load. The load's noise less 4 k T G_L and less
  the drain and Rfeed terms, taken to the load by 4 k T0 Rs and the square of
  the port-to-load gain of the same run, is the cascode's, with G_L the load
  node's conductance at 1 MHz.
* The buffer alone on its input, first driven for its input admittance, then
  terminated by a noiseless resistor and capacitor that copy the core's own
  admittance at 2.45 GHz (the load node's less the buffer's). The noise at out
  over the buffer's gain squared is the follower's, so the noise that the
  follower and the sink send back through Cc sees the impedance it sees in
  the amplifier.
* gdo from a copy of M1 (four rows of 60 fingers of 2.25 um) at the gate
  voltage of the iref port with its drain moved 5 mV either side of zero.
  Rfeed from a copy of its drawn res_high_po_0p69.
* Cp from the core between its coils and Rseries and a 50 ohm port, with
  load shorted: Cp is set so that abs(alpha Gm) equals the measured
  port-to-load transconductance.

The same bench then runs the whole amplifier's .noise, as the noise bench
does, and prints nf_model_db, nf_spice_db and nf_error_db. ``make model``
runs it at the six corners on the extracted core and records each fit in
``runs/model_<corner>.txt``, which ``python -m lichen.model`` and the
datasheet read. The figures below are from the extracted leaves
(``signoff sim signoff/lichen_rx.toml model --corner tt,ss,ss_cold,ff,ff_hot,ss_hot_high -j 1``,
tt in one run and the other five in a second), with the buffer's sink on 30
source strips and the follower at 56 fingers. Cgs and Cgd are the
capacitances of the drain loop, and the error is the model less .noise. The
records in ``runs/`` are of the earlier fit until ``make model`` is run again.

===========  ======  ======  ======  ======  ======  ======  =====  =========  =========  =========
Corner       gm      gdo     Cin     Cp      Cgs     Cgd     Q      Model      .noise     Error
             (mS)    (mS)    (pF)    (pF)    (pF)    (pF)           (dB)       (dB)       (dB)
===========  ======  ======  ======  ======  ======  ======  =====  =========  =========  =========
tt           74.6    79.9    0.948   0.105   0.435   0.170   1.37   2.624      2.632      -0.008
ss           64.3    76.8    0.932   0.079   0.434   0.168   1.39   3.666      3.687      -0.021
ss_cold      81.2    97.7    0.956   0.101   0.454   0.166   1.36   2.026      2.031      -0.005
ff           86.4    80.0    0.965   0.136   0.436   0.175   1.35   1.788      1.786      +0.002
ff_hot       71.1    66.9    0.948   0.113   0.422   0.173   1.37   2.976      2.985      -0.009
ss_hot_high  66.1    74.3    0.931   0.083   0.435   0.163   1.40   3.277      3.291      -0.014
===========  ======  ======  ======  ======  ======  ======  =====  =========  =========  =========

Each term follows the device group it stands for in the per-device split of
.noise (``make noise-split VIEW=pex CORNER=tt`` and ``CORNER=ss``):

===========================  ===========  ===========  ===========  ===========
Term and group               Model, tt    Split, tt    Model, ss    Split, ss
===========================  ===========  ===========  ===========  ===========
drain, M1                    0.274        0.275        0.400        0.397
follower, M5, M6 and Rb      0.166        0.176        0.391        0.408
loss of Lg                   0.153        0.153        0.183        0.183
cascode, cascodes            0.072        0.074        0.120        0.125
load, RL                     0.080        0.078        0.132        0.129
series, Rseries              0.059        0.059        0.071        0.071
loss of Ls                   0.018        0.011        0.021        0.014
rfeed, Rfeed                 0.007        0.007        0.009        0.009
total, F - 1                 0.829        0.833        1.326        1.337
===========================  ===========  ===========  ===========  ===========

The loss of Ls is referred as if the gate had no capacitance to ground, so
it reads about 1.5 times its group. With the gate's and rfin's capacitances
to ground the gate no longer follows the source, and the ratio of the loss's
EMF to the port's falls to about 0.57 at tt and ss, which would read about
0.010 and 0.012. The follower's term reads about 4 % under the buffer's
groups at both corners.

Under the planted MB1 fault (``tests/faults/mb1_half_width.patch``), when
MB1 had four fingers and the fault left two of them, the
model bench at tt on the extracted core fits gm at 115.6 mS (74.9 mS
without it) and gdo at 123.1 mS (81.1 mS). The supply current is 15.4 mA.
RL then drops about twice its usual voltage, which leaves the cascode little
Vds, and the gain falls to 12.7 dB. The model reads 2.33 dB
(2.37 dB without the fault) against 2.35 dB from .noise: the larger gm
lowers the drain term from 0.29 to 0.19, and the lower gain raises the
follower's term from 0.16 to 0.29. The cascode's share reads -0.018. The
split of the load's noise assumes that the cascode passes M1's noise as it
passes M1's signal, which no longer holds there, and this run's operating
points were not examined further. The run is
recorded in ``runs/model_fault_mb1_tt.txt``.

Standby
-------

The enable pin drives a two-inverter chain in lna_bias. MEN1 and MEP1 give
standby and MEN2 and MEP2 give enabled, sized like the range pin's input
stage because the same kit buffer drives both pins. In standby a small switch
holds every bias node, so no node floats and the IP draws only leakage.

======  ==========  ===========================================  =================
Device  Block       Held in standby                              Size
======  ==========  ===========================================  =================
MSI     lna_bias    iref, and M1's gate through Rfeed, at vss    nfet 4 um, 2 fingers
MPU     lna_bias    pref at vdd, so every pfet unit is off       pfet 2 um
MHV     lna_bias    vcas a threshold below vdd                   nfet 1 um
MCS     lna_bias    MC2's leg opened, in series with RC          nfet 10 um, 2 fingers
MVS     lna_bias    vsink at vss                                 nfet 1 um
MFG     lna_buffer  the follower's gate at vss                   nfet 1 um
MOD     lna_buffer  out at vss                                   nfet 1 um
======  ==========  ===========================================  =================

vcas stays high in standby, so MB2 and MN4 conduct the moment iref returns
and the pfet mirror comes up with it. The reference loop never passes
through its zero-current state, the start-up device has nothing to do, and
iref never needs to rise above vdd. MCS is on while the IP runs and drops
about 2 mV at MC2's 50 uA. MSI also sinks a reference left on in standby.
With its nominal 200 uA on it, iref sits at 40.6 mV at tt, 40.5 mV at ss,
1.62 V, -40 C and 39.6 mV at ff, 1.98 V, 85 C (``signoff sim
signoff/lichen_rx.toml standby --corner tt,ss_cold,ff_hot``, extracted
leaves), about 200 ohm, and at most 60.9 mV at ss, 1.62 V, 85 C over the six
corners of the configuration (the standby runs of the clean pass of
``signoff run signoff/lichen_rx.toml --only faults``). That is well below the 0.43 V (2.2 kohm) at
which MN3 starts to draw from vdd through MPU and MN4, so MSI keeps its 4 um.

The standby bench (``benches/standby.sp``) reads the IP's own vdd current late
in a 10 us transient with enable low, because a failed operating point would
silently become a transient. The wake-up bench (``benches/wakeup.sp``) lets
the bias settle at a coarse step for 3 us after enable rises and applies a
-40 dBm tone only in the last 16 ns, where it measures. The modes bench
(``benches/modes.sp``) moves the range pin in standby and 100 ns after a
wake-up. ``runs/signoff_extracted.md`` holds every row on the extracted
leaves.

On the extracted leaves (``make record VIEW=pex``,
``runs/signoff_extracted.md``) the IP draws 4.6 nA in standby at tt and
0.87 uA at ff, 1.98 V, 85 C, its worst corner. A reference left on at 100
or 200 uA adds 0.24 nA at tt, and 1 us after enable falls with a tone present
the IP draws 0.076 uA. Three microseconds after
enable rises the gain is within 0.041 dB, out within 0.49 mV and the supply
current within 0.20 % of their settled values at every corner, in both ranges
and with the reference rising at the edge or already on, and iref stays at
least 730 mV below vdd. At the crossing corners (``make crossings``,
``runs/crossings.md``) standby draws at most 0.87 uA, again at ff, 85 C, and
every standby, wake-up and mode-change row holds. The wake-up records
(``make wakeup-curves VIEW=pex``, ``runs/wakeup_extracted_tt.txt`` and
``runs/wakeup_extracted_ss_cold.txt``) show the supply current settling last,
1.75 us after the edge at tt and 2.0 us at ss, 1.62 V, -40 C, in both
ranges.

Operating point
---------------

Every post of ``lichen.measure`` and the model fit fail a run whose log shows
ngspice's transient operating point ("Transient op started"), so no figure is
printed from a state the simulator only guessed. The package bench
(``benches/package.sp``) puts 1 nH and 0.2 ohm bond wires on vdd and vss, the
kind of change that once made every method fail.

No run of ``make record VIEW=pex``, ``make record VIEW=sch`` or
``make crossings`` fell back to the transient operating point. The table
counts their simulator runs by how ngspice reached the operating point, from
each run's log (the model bench counts each of its nine simulator decks a
corner).

============================  =====  ======  ============  ===============  =========
Record                        Runs   Newton  gmin steps    source steps     transient
============================  =====  ======  ============  ===============  =========
make record VIEW=pex          202    140     61            2                0
make record VIEW=sch          202    143     59            0                0
make crossings                120    89      31            0                0
============================  =====  ======  ============  ===============  =========

On the extracted leaves two runs needed source stepping. The sp bench at ff
in the high range failed both kinds of gmin stepping, and the standby bench
at ff reached one of its operating points by source stepping after others had
taken gmin stepping, so the table counts that run under both. Every bench post
and the model fit still fail a run whose log shows the transient operating
point.

Design failures
---------------

Each note gives what failed, its cause and the fix.

Clamps drained vcas at the return
   With 20 um clamps the return to high gain dipped vcas by 30 mV and casc by
   40 mV. For one inverter delay the clamp of the gate that turns on and its
   switch conduct together, and a 20 um clamp passes milliamperes from vcas
   to vss in that time. A 1 um clamp passes little and still empties its
   gate in a few ns.

Switch resistance at the kit's sf corners
   The kit's fs corner has the slow nfet and the fast pfet (its vth0 shifts
   are +0.027 V for the nfet and +0.037 V for the pfet), so vcas is lowest
   and the pfet weakest at sf. The switch read 17.7 ohm at ss_cold, 8.7 ohm
   at fs_hot, 14.5 ohm at sf_hot and 55.9 ohm at sf_cold when the split was
   made (``runs/steer_split_ss_cold.txt``, ``runs/steer_split_skew.txt``).
   At sf_cold vcas sits at 1.09 V, so the nfets see 0.53 V of gate drive
   against a threshold raised by 1.09 V of body bias and are off, and the
   pfets have about 0.3 V of overdrive. Three attempts to reach 20 ohm there
   were run on the steering block bench (``signoff sim benches/crossings.toml
   steer_split --schematic``), from 44.2 ohm:

   * The nfet halves as nfet_01v8_lvt read 44.1 ohm. The lower threshold
     does not overcome the body bias.
   * The pfets at twice their width (1280 um) read 22.1 ohm, and their
     channel charge took the vcas move to 42.0 mV at sf_cold, past the row
     vcas_dip (at most 40 mV). Three times the width read 14.7 ohm with a
     54.5 mV move. More vcas capacitance would need about 12 more MIM units,
     which the core's 0.065 mm2 does not hold.
   * vcas raised by about 60 mV (RC of 16 um instead of 13 um) read 26.9 ohm,
     and M2's headroom at ss, 1.62 V, 85 C with high resistors fell to
     28.6 mV against the row stack_headroom (at least 50 mV).

   vcas is bounded by M2's headroom at the hot slow corner, the pfet width by
   the vcas move, and the nfet by vdd less vcas, so the switch stays as it
   is. The step holds at sf_cold, and the row gate_switch_sf_cold stays on
   ``signoff/pending`` with its figure from ``runs/crossings.md``.

Small drain switch gave a small step
   With MS at 20 to 40 um the step was 5.8 dB at tt and 6.8 dB at ss_cold.
   MS dropped enough voltage that M3's drain sat well below M2's, and with
   L = 0.15 um the drain-induced barrier lowering moved current back into M2.
   MS was raised to 200 um and then to 300 um, where it drops under 0.1 V at
   4.3 mA at ss_cold.

Idle M3 costs more than budgeted
   In the high-gain range M3 sits with Vds = 0 and hangs its channel, its
   drain junction and MS's drain on casc through about 9 ohm. With M3 at
   2.5 times M2 the stage lost 1.4 dB of gain at the load node (budget about
   1 dB). This is the price of keeping M3's gate on vcas, which the range
   selection requires, and it is carried in the gain figures.

Step at the output smaller than the split
   With M3 at 2.5 times M2 the steering block bench gave a 9.9 dB split at
   tt, but the whole amplifier gave 8.0 dB at out, on the edge of the
   specification's 8 dB. In the low-gain range casc swings less, so M1 shows
   less Miller capacitance and the gate sees 0.8 dB more of the port voltage,
   and M1 carries about 10 % more current (below). M3 was raised to 1000 um,
   3.3 times M2, for a step of 9.39 to 9.47 dB over corners. The split
   cascode (below) keeps casc and M1's current equal in both ranges, so the
   step at out now follows the width ratio.

vcas was a poor RF ground
   The idle M3 couples about 1.5 pF of casc onto vcas. With the first 3.2 pF
   decoupler, vcas followed casc by 30 % in the high-gain range and the gain
   fell 0.7 dB. The decoupler went to 20 pF, where vcas followed casc by
   7 %, and is now 45.5 pF in 25 units of 30 x 30 um for the range change
   (below).

M1 draws more current in the low-gain range
   In the low-gain range M2 and M3 share the current, their Vgs falls and
   casc rises by about 0.09 V. With L = 0.15 um, M1's drain-induced barrier
   lowering raises its current from 5.9 to 6.5 mA, and the supply current
   from 8.25 to 8.87 mA at tt. The mismatch samples reach 9.32 mA against the
   9.5 mA limit. The split cascode (below) keeps the cascode width equal in
   both ranges: casc now rises 15 to 30 mV and the supply current is 8.25 mA
   high and 8.40 mA low at tt.

M1 current off by the coil's resistance
   The degeneration coil's 0.8 ohm under 6 mA lowers M1's Vgs by 5 mV, which
   took its current 9 % below the mirror ratio. MB1 has 20 ohm of
   res_high_po under its source and its half copy MN3 40 ohm, so both drop
   4 mV, trimmed so M1 carries 6.0 mA at tt.

Bias loop with a zero-current state
   MB2 and the reference copy's cascode MN4 take their gate from vcas, and
   vcas comes from the PMOS mirror that MN4 feeds. The operating point at ff
   converged with no current and iref at kilovolts. The start-up device MSU
   pulls vcas up from iref when the loop is dead and is off otherwise. The
   startup bench ramps the supply from zero with every node at 0 V and holds
   the supply current 4 us later between 7 and 9.5 mA at every corner
   (8.14 to 8.37 mA). With MSU disconnected the same bench reads 0.10 mA,
   which is iref alone.

Follower level window
   The output level is set by the replica current into a resistor under
   MR. M6 needs out above about 0.46 V at ss at 2.0 mA, and the PMOS source
   of the replica needs out below about 0.51 V at ss_cold, where resistors are
   high. The PMOS mirror units use L = 0.35 um, so the vbuf unit loses
   current near the rail and the level moves less between those corners.
   With the follower at 1.5 mA, M6 at 80 um needs only about 0.42 V at ss,
   so out now sits at 0.55 V at tt and 0.45 V at ss.

Reference copy off by 27 %
   Without a cascode, the copy MN3 that feeds the PMOS mirror sat at 0.4 to
   0.7 V of Vds against MB1's 0.3 V. MN4 now cascodes it from vcas, and the
   PMOS units are 128 um wide so MN4 stays saturated at ss_cold.

Model bin failure at ff and -40 C
   An nfet of W = 6 um with nf = 2 stopped with "u0 not positive". The model
   bin is chosen from the total width but evaluated with 3 um fingers. The
   last inverter of the steering chain now uses 4 um fingers.

Range change disturbs the follower bias
   The pin moves the load node by about 0.4 V, and Cc passes that step to
   the follower gate. The charge (about 0.4 pC) flowed through Rb into vbuf,
   which a replica follower with a 12 kohm level resistor held, so out was
   103 mV off its settled level 20 ns after the change to the low range at
   tt. The fix is the PMOS follower on vbuf (vbuf driver and output buffer,
   above).

NMOS follower on vbuf has no headroom
   An NMOS follower driving vbuf would need its gate one Vgs above vbuf,
   which is 1.45 V at ss_cold on a 1.62 V supply. A PMOS follower was used
   instead, whose gate sits one Vsg below vbuf.

Replica current returned into the level node
   The first PMOS replica sent its current through a resistor from vshift
   to nlevel, so that the level resistor would carry the whole replica
   current. PR carried only 0.1 to 1.6 uA, because the PMOS Vsg (0.85 to
   1.08 V) is about the NMOS Vgs of MR, which left no voltage across the
   resistor. vbuf then sat 130 mV above vreplica at ss_cold, and MF's
   current source went into triode. Rshift now goes to vss.

Follower too narrow for 300 ohm
   With MF at 320 um and 200 uA, its 1/gm was 370 to 420 ohm at tt and ss.
   Doubling the width to 640 um added only 5 % of gm, because the device was
   already near weak inversion. The current was raised to 300 uA, which
   gives 280 ohm at ss.

Larger vbuf decoupler slowed the return
   Two MIM units (3.6 pF) on vbuf in place of one raised out_settle_mv at
   ss_hot_high from 2.86 to 3.27 mV and at ff from 2.40 to 2.53 mV. The
   error that remains 20 ns after the return to high gain is a slow tail, not
   the first nanoseconds, so vbuf keeps one unit.

Mirror with a larger MB1 at the same current
   MB1 was given four fingers of 9 um at 100 uA, with about 530 ohm under its
   source so that its gate reaches M1's Vgs at 6.0 mA. M1 carried 5.9 mA at
   tt but 5.0 mA at ss, 7.5 mA at ss_cold and 8.5 mA at ff. The resistor's
   drop must match a difference of Vgs that follows temperature and process
   differently, and M1's current moves 15 % per 10 mV. The mirror keeps one
   finger.

Bias loop dead at ff, 1.98 V, 85 C
   At that crossing the operating point of the whole amplifier settled in the
   reference loop's zero-current state with iref at 2.2 kV, where the models
   give the start-up device no current, so the gain read -19.8 dB and the
   transient stopped. The transient start-up bench started normally. MCL, a
   diode-connected nfet from iref to vdd, then clamped iref about a threshold
   above vdd, and the operating point started the loop at every corner. ff at
   1.98 V and 85 C is kept as a corner of ``signoff/lichen_rx.toml``. MCL was
   removed with the standby switches (iref clamp removed, below).

M2 in triode at ss with high resistors
   At ss, 1.62 V, 85 C with high resistors, the peak of a -20 dBm tone took
   M2 16 mV into triode with RL at 120 ohm, while M1 kept only 33 mV at ss
   with low resistors. RL is now 100 ohm (gain about 0.6 dB lower) and casc
   sits about 25 mV higher, so both keep 56 mV or more. The headroom bench
   holds it as the own row stack_headroom, and that crossing is kept as a
   corner of ``signoff/lichen_rx.toml``.

Output settling on the extracted core
   On the extracted core, out was 3.8 mV off its settled level 20 ns after
   the return to the high range at ss with high resistors, against 2.4 mV on
   the schematic. The time constant of Cc with Rb, the follower's gate and
   vbuf's source was 3.5 ns there, and the load node's edge arrives about
   2 ns after the pin's. Rb is now two 3 kohm strips in parallel, which costs
   about 0.2 dB of gain because Rb loads the load node through Cc.

Model took all of Cin through Ls
   The first model returned the whole of Cin through Ls. It read 0.02 dB
   from .noise at tt on the schematic but 0.17 to 0.27 dB high on the
   extracted core, whose gate carries about 0.15 pF more to ground. Splitting
   Cin by deg's current per gate volt read 0.07 to 0.44 dB low instead,
   because the kit's charge model sends part of the gate's current out
   through the drain, and that split overstated the stage's gain by 25 %.
   The fit now sets Cp from the stage's measured port-to-load gain, which
   brings every corner within 0.05 dB.

Model referred the drain noise through the Miller input capacitance
   After the buffer change the model read 0.08 to 0.12 dB high on the
   extracted leaves. At tt its drain term was 0.390 against 0.275 for M1 in
   the per-device split (``make noise-split VIEW=pex CORNER=tt``), its
   cascode term 0.031 against 0.074 and its follower term 0.140 against
   0.176 for the buffer's three groups. The drain term used the loop of the
   port's signal, whose Cin (1.05 pF) carries Cgd times the Miller gain of
   casc, the rfin node's 83 fF and a gate estimated through a copy of Cb that
   lacks the 0.45 pF of wiring from the gate to rfin. The drain noise moves
   casc itself, and the EMF that cancels it leaves casc still, so it sees
   0.80 pF. The cascode's noise was measured with the gate held, where casc
   cannot reach the gate through Cgd, and the buffer's with its input
   shorted. The drain term now uses the loop with casc held, the cascode's
   noise is measured with the core on its own noiseless input network, and
   the buffer's with its input on the core's admittance. The old buffer's
   shortfall had hidden the drain excess.

Gate resistance of wide M1 fingers
   M1 was drawn as 60 fingers of 9 um at L 0.15 with one poly contact a
   finger. That is 964 ohm of poly and 152 ohm of contact a finger, 18.6 ohm
   for the device and about 22 ohm with its gate lines. No bench saw it,
   because the kit's MOS models have no gate resistance and extraction is
   capacitance only. With 18.5 ohm in series with the gate coil the extracted
   noise figure was 3.80 dB at tt and 4.86 dB at ss. M1 is now 240 fingers of
   2.25 um in four rows with m3 gate straps, MB1 and MN3 take its finger,
   and every bench carries the drawn estimate in series with Lg
   (``benches/input_resistance.spice``, ``doc/layout_notes.rst``).

Slow start with a mirror reference
   With iref fed by a pfet mirror, iref stops at vdd during the supply ramp
   instead of rising to 2.3 V, so the start-up device (then 1 um wide) had
   little drive and vcas crawled up its 45.5 pF. At fs, 1.62 V, -40 C the
   loop turned on only at 4 us and the startup bench read 14.0 mA at 5 us,
   and at ss_cold it read 7.28 mA against 7.79 mA settled. MSU is now 10 um,
   which starts the loop by 2 us at every corner and crossing
   (``signoff sim signoff/lichen_rx.toml startup``, idd_3us_ma).

Reference feed shorted to the gate feed
   The steering block bench named the reference mirror's diode node feed,
   which was already the bias block's gate output there. The short put the
   operating point in the loop's zero-current state at ss_cold, where the
   bench read a step of -3.7 dB and 49.8 ohm for the switch. The reference's
   node is now ref_feed in every bench and the gate output is gate_feed.

Headroom bench lost M1
   When M1 became four instances, the headroom bench still probed xm1, and
   the row stack_headroom was reported as not measured at every corner. It
   now probes XM1A, one of the four identical rows.

Gate wiring of the four-row M1
   The four-row M1 brought the gate's wiring capacitance from about 24 fF to
   deg and casc in the 60-finger layout to 96 fF, and 76 fF to vss, where
   each 50 to 80 fF costs 0.16 to 0.19 dB of noise figure at tt (deleted one
   at a time from the extracted tt deck). The extracted noise figure was
   2.93 dB at tt and 4.09 dB at ss (lg 5.2 nH), against 2.30 and 3.23 dB on
   the schematic and the plan's 2.6 and 3.6 dB. Three attempts were run:

   ===================================================  =========  =======  =======
   Attempt                                              Rg + Rsrc  NF tt    NF ss
   ===================================================  =========  =======  =======
   Lg 4.6 nH instead of 5.2 nH, first route             2.59 ohm   2.82 dB  3.97 dB
   Source and drain columns moved to the row ends       2.87 ohm   2.84 dB  3.96 dB
   Gate contacts 0.35 um out, gate lines' m2 at 1.4 um  2.87 ohm   2.82 dB  3.94 dB
   ===================================================  =========  =======  =======

   The last two are at lg 5.2 nH (``signoff sim signoff/lichen_rx.toml noise
   --corner tt,ss``). ``doc/layout_notes.rst`` gives where the coupling sits.
   With the coils retuned for S11 (Lg 4.8 nH, Ls 0.55 nH) the leaves read
   2.86 dB at tt and 4.06 dB at ss
   (``make record VIEW=pex``). The locked rows nf and nf_typical hold, and the plan's budget
   stays on ``signoff/pending`` with its best figure. One guard ring around
   all four rows instead of one a row would take about 9 fF more off the
   gate and was not tried.

Cascode gate poly
   The cascodes were drawn in fingers of 5 um with one gate contact a finger,
   which is about 690 ohm a finger, 43 ohm for M2 and 16 ohm for M2B and M3.
   With those in series with the gates (``make cascode-gates``) Rollett K
   moved by 0.7 to 1.9 dB at ss_cold and ff, and each switch with its
   cascode's poly read 26 to 31 ohm to vcas's capacitor. The cascodes are now
   fingers of 2.5 um (14.7 and 5.3 ohm with the contact stack), which brings
   the moves to 0.31 dB or less (``runs/cascode_gates.md``). The 0.31 dB at ff
   in the low range stays on ``signoff/pending``.

vcas at vdd opened the steering pfets
   vcas was first held at vdd in standby by a pfet. The 640 um switch pfets
   of lna_steer then sat at a Vsg of zero with vcas on their source, and
   they leaked 54 nA at tt from vcas into the clamped cascode gates, twenty
   times the rest of the standby current. MHV, an nfet from vdd with its gate
   on standby, now holds vcas a threshold below vdd. That still keeps MB2 and
   MN4 on for the wake-up, and the standby current is 3.2 nA at tt on the
   schematic.

iref clamp removed
   MCL clamped iref about a threshold above vdd, so that the operating point
   at ff, 1.98 V, 85 C left the loop's zero-current state (Bias loop dead at
   ff, above). With iref from a pfet mirror iref cannot rise above vdd, so
   MCL never conducted in the benches, and with vcas held high in standby the
   loop never returns to that state at a wake-up. MCL is gone. The operating
   point converges without it at every corner and crossing (Operating point,
   above).

Small tone stepped over in the wake-up bench
   With ngspice's default chgtol the charges of a -40 dBm tone are below the
   tolerance, and after a coarse bias settle the solver stepped over the
   tone and read a gain of 2.2 dB for 17.4 dB, with no warning. The wake-up
   and modes benches set chgtol to 1e-20, and their post fails any window
   whose time step is longer than an eighth of the tone's cycle.

Wake-up benches too slow for CI
   The first wake-up bench ran three 3 us sequences for each range and
   reference case, at trtol 1, and one run took about 14 minutes at tt on
   the extracted leaves with eight runs side by side. The range changes now
   run in the modes bench with the reference rising only, and trtol 2 keeps
   about ten steps a cycle of the tone, which is within 0.03 dB of a 4 ps
   step (``benches/tone_step.spice``).

Mirror spread on the extracted leaves
   The same 20 samples at tt give the eight-finger MB1 a supply sigma of
   0.395 mA on the schematic (``--schematic``, mean plus three sigma 9.18 and
   9.34 mA) and 0.463 mA on the extracted leaves. The kit's
   nfet_01v8 multiplies each threshold shift, its mismatch draw included, by
   (0.008 x 8/l + 0.992)(0.035 x 7/w + 0.965)(0.001 x 56/(w l) + 0.999), with
   the instance's own w. The schematic's MB1 is one instance of 18 um, where
   the factor is 1.42 and its threshold sigma 2.9 mV. The extraction writes
   eight instances of 2.25 um, where it is 1.78, so MB1's sigma is 3.6 mV,
   about 25 % more. Both views are the same silicon, and the extracted one
   counts each finger as the kit characterised it. MN3's copy of MB1's offset
   (Supply current under mismatch, above) keeps both views above the plan's
   0.35 mA. Sixteen fingers would cost another 200 uA,
   past the bias budget of 0.7 mA, so the figure stays on
   ``signoff/pending``.

Rfeed noise probe lost its resistor
   When the schematic took the drawn res_high_po_0p69, the rfeed_noise bench
   still read the noise of xrfeed's own body and head resistors, which the
   kit's subcircuit wraps in an inner x0, and the run stopped on a missing
   vector. The bench now reads them through x0.


Sink in triode under its source resistor
   With M6 at L 0.5 um, about 135 ohm under its sources left it only 11 mV
   above Vdsat at ss on a copy of the extracted leaves, because M6's Vdsat
   there was 0.26 V. M6 and MS are now L 0.2 um, whose Vdsat of 0.17 V at ss
   leaves 83 mV above it with 140 ohm (Degenerated sink and wider follower,
   above).

Degenerated mirror short of its ratio
   With MS at 2.5 um and one strip, M6 carried 1.33 mA at tt on the schematic,
   against 1.41 mA before the change. M6 sits at about 0.3 V of Vds and MS at
   its Vgs, and at L 0.2 um the lower Vds gives less current. MS is now 2 um,
   which gives M6 1.43 mA at tt.

Three-port biased off the amplifier's current
   The first three-port deck of ``make touchstone`` took deg to ground
   through an ideal 1 mH choke, and the macro drew 8.49 mA at tt against the
   benches' 8.04 mA. Ls's 0.85 ohm loss (``benches/coils.spice``) sits under
   M1's source in every bench and moves its bias. The choke now carries that
   resistance, and the supply current of the three-port deck agrees with the
   amplifier's at every corner.
