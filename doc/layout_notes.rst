Lichen-RX core layout
=====================

The core lna_core holds the input stage, the gain steering and the bias as one
drawn leaf cell. It is drawn by ``layout/lna_core.tcl`` in Magic from the kit's
device generators (the ``sky130::*_draw`` procedures), and every wire is a box
painted by that script. The buffer lna_buffer is the second drawn leaf and is
described at the end.

.. image:: lna_core_layout.png
   :width: 600

Floorplan
---------

The DC block Cb sits at the bottom left by the rfin pin, with the gate feed
resistor standing beside it. The input device M1 fills the bottom of the band
to its right, and the other devices fill that band in rows above it, apart from
a short standby row under the bias row. The decoupling MIMs fill the field
above both.

============  ==============================================================
Row           Contents
============  ==============================================================
input rows    M1 in four rows of 60 fingers, each row between dummies; MB1
              in the third row and MN3 in the fourth, each between dummies
              beside M1
standby row   MB1's six degeneration strips, then MPU and MHV and the enable
              chain, under the bias row and right of M1's source collector
bias row      MN3's three degeneration strips, MB2, MN4, MC2, MSI, RC, the
              two gate clamps, MCS, MSU, the nfets of the range logic and MVS
cascode row   M2, M2B and M3 interleaved by drain pair on one diffusion whose
              sources are casc, then the nfet gate switches
switch row    the pfet gate switches of M3 and M2B on one n-well on vcas,
              then the load strips
channel       one m2 track a net, from the left edge to the pins on the right
mirror row    MS, MR, XPR, then the pfet mirror with its units interleaved
follower row  the vbuf follower XMF on an n-well on vbuf, the pfets of the
              range logic
field         the vcas units at the foot of five columns, then the vshift,
              vsink, iref and vbuf units
============  ==============================================================

Wires run in m2 along x and in m3 along y. The vdd rail over the cascodes is
m4, and the two MIM cells stacked above another cell in a column reach the
channel in m5. The bottom plates of the field are all on vss.

MS's source strip (0.69 um by 9 um) lies along x over the DC block, left of
MS, between the top of Cb's plates and the follower row. Its right end runs
in m2 to MS's source, which leaves the ring on the right and rises in m3 to
that line, and its left end runs in m2 above it back to MS's ring on vss.
MR is two fingers with its drain in the middle.

Standby switches and enable chain
---------------------------------

The standby devices of lna_bias are placed in gaps of the bias row and in the
empty strip under it, which lies inside the cell's outline beside M1's source
collector, so the cell keeps its size. Every device is a single-finger or
two-finger nfet or pfet in its own guard ring, drawn and wired like the range
logic.

===========  ==================  ==========================================
Device       Switches            Place (x in um)
===========  ==================  ==========================================
MSI          iref to vss         bias row at 201.4, between MC2 and the gate
                                 clamps, where the iref clamp MCL stood
MCS          RC's leg to vss     bias row at 212.8, between the gate clamps
                                 and MSU
MVS          vsink to vss        bias row at 246.5, right of the range logic
MPU          pref to vdd         standby row at 189, under MN4
MHV          vcas to vdd - Vth   standby row at 193, under MC2
MEN1, MEP1   enable to standby   standby row at 220 and 224
MEN2, MEP2   standby to enabled  standby row at 228 and 232
===========  ==================  ==========================================

Three m2 lines run between the standby row and the tracks under the bias row.
The standby line runs from MHV and the enable line from MEN1 to the pins on the
right edge, and the enabled line runs from MPU to MEP2. The gates of MSI, MCS and MVS drop to these lines
in m3. The pfets of the standby row take vdd from an m2 line under the row,
which is fed from the m4 rail over the cascodes by a 1 um m4 strap at x 236 um.

MPU and MHV stand directly under MN4 and MC2, so their drains rise in m3 to
the drain straps of those devices, which are pref and vcas. MHV is an nfet
whose source goes down to the vdd line on its right, because an m3 rise on that
side would land on RC's tap. RC's right end now
runs in m2 to the drain of MCS (the net nleg) instead of to vss. MVS's drain
rises in m3 to the vsink track of the channel.

Input device
------------

M1's rows sit 4.82 um apart, and each row has its own guard ring, 1 um from
the next one and joined to it in m1 at both sides. Every finger has one gate
contact, at alternate ends, and a row shares the gate line above it with the
row above and the line below it with the row below, so five lines serve the
four rows. Each line is 1.4 um of m2 under 2 um of m3, stitched by a via2 array
along its whole length. An m4 spine at the middle of the rows takes via3 into
every line and via4 from the m5 feed. The feed is 12.6 um tall from Cb up to a
step at x 99.6 um and 6 um tall from there to the spine, under the rows. It
runs from Cb's top plates, which are extended in m4 below the bottom plates,
because a via4 cannot sit on a plate that is all via3. The gate feed resistor
drops onto the wide part of the feed through via3 and via4.

Sources and drains leave each row on m2 buses over the diffusion, the sources
on its lower half and the drains on its upper half. No source or drain metal
crosses the gate lines. The buses run out past the ends of the rows to m4
columns beside the gate lines, where each row is tapped through via2 and via3.
The deg bus is tapped at both ends, by a 2.4 um column on the left (ten via2
and ten via3 cuts a row) and a 1.4 um column on the right (six and six), and
both columns end in a 6 um m4 collector below the feed, which carries the deg
pin. The left deg column is the only source or drain metal that the feed
crosses. The casc bus is tapped at the left end only, by a 0.4 um column that
rises to the cascodes' casc bus.

MB1 has eight fingers and MN3 four, each of 2.25 um at L 0.15, the finger of
M1, in the same orientation. They stand right of M1's rows, outside its deg
columns, so no source or gate route of M1 changed when MB1 grew from four
fingers. Their gates are on short iref lines at the ring's edge, joined in m3
on their left. MB1's source leaves its ring on the right in m2 and drops in
m3 at x 143.7 um to its six strips in the standby row (y -4 um), which join
on an m2 bar at each end. MN3's source runs in m2 straight onto the top bar
of its three strips in the bias row. One m3 column at x 151.15 um takes both
bottom bars to the vss track under the bias row, and a second one at x 174 um
the standby row's bar. MB2 is two fingers of 5 um at x 170 um, in the place
that MN3's strips left, because one finger of 10 um is taller than the bias
row.

Cascodes and gate switches
--------------------------

M2, M2B and M3 are 32, 88 and 88 fingers of 2.5 um at L 0.15 on one diffusion
of 208 fingers, with a dummy at each end. Their fingers pair on a shared drain,
and the pairs of the three devices are interleaved in proportion, so each one
spreads over the whole row. The sources are on casc, which M1's casc columns
reach from below. Each gate net has a line above and below the row, and the two
are joined in m3 at the right end, where the three joins stand between the
columns of the gate clamps.

The drains of M2 and M2B are on a load bus at the middle of the row. It drops
in m3 at five places to an m2 bar that runs between the cascode row and the
switch row, out to the four load strips right of the pfet switches. The tops
of the strips join the vdd track of the channel in m2. M3's drains are on the
vdd bus under the m4 rail.

The nfet switches stand right of the cascodes. The range logic's columns come
down from the follower row over their left end, so their gate lines are not
taken to the channel. They are joined in m3 to the gate lines of the pfet
switches above, which are. The switches keep fingers of 5 um
(``switch_width``), apart from the cascodes' ``cascode_width``.

MSU is two fingers of 5 um at L 0.5, in the bias row right of the clamps,
because a single 10 um finger is taller than the row. Its schematic line is
written the same way.

RF resistances
--------------

The kit's MOS models have no gate resistance and the extraction is capacitance
only, so neither view carries the resistance of a gate or of the source route.
Each one that matters at RF is computed here from the drawn geometry, with
every contact and via cut counted as drawn, and the sheet and contact values
of Magic's sky130A extraction rules. The benches carry M1's share, Rg plus
Rsrc, as the resistor ``rseries`` in series with Lg, and
``benches/input_resistance.spice`` writes it as the same equations. A finger
under L 0.26 um has one gate contact, so its poly counts as R_sh W/(3 L), and
the 0.11 um of poly between the diffusion and the contact pad adds
R_sh 0.11/L.

=====================  ============================================  =============================  ==========
Resistance             Equation                                      Drawn geometry                 Value
=====================  ============================================  =============================  ==========
M1 gate fingers        (R_sh W/(3 L) + R_sh 0.11/L + R_pc            240 fingers of 2.25 um at      1.843 ohm
                       + R_mcon + R_via1 + m1 pad)/240               L 0.15, one licon, mcon and
                                                                     via1 cut each
M1 gate lines          (3/16 + 2/64) (R_m3 L/(12 W) + R_via2/144     five lines 28.82 um long,      0.038 ohm
                       + R_via3/36)                                  2 um of m3 over 1.4 um of m2,
                                                                     fed at the middle
M1 spine               m4 spine, its via4 and the m5 over it         3.9 um m4, 4 via4 cuts a       0.065 ohm
                                                                     row, 4.14 um m5
M1 feed from Cb        R_m5 ((31.56/9 + 4 x 31.56/9 + 21.53)/12.6    12.6 um m5 from the three      0.200 ohm
                       + 18.9/6) plus each column's plate,           columns, 6 um from the step,
                       extension and via4, the three in parallel     51 via4 cuts a column
M1 gate, Rg            sum of the four above                                                        2.145 ohm
M1 source strips       (R_diff/6 + R_li 0.1/0.17/6 + R_mcon/6        six licon and mcon a strip,    0.302 ohm
                       + R_m1 (W/4)/0.23 + R_via1/2)/120             two via1 cuts, two fingers
                                                                     a strip
M1 source buses        each row's bus with the current divided       0.96 um m2 over 29.06 um,      0.203 ohm
                       between its two ends, the four in parallel    10 + 10 cuts left, 6 + 6
                                                                     right, 52 % to the left
M1 source columns      m4 columns and collector                      2.4 um and 1.4 um columns,     0.215 ohm
                                                                     6 um collector
M1 source, Rsrc        sum of the three above                                                       0.720 ohm
Rg + Rsrc              fixture's ``rseries``                         budget at most 3 ohm           2.865 ohm
M2 gate                (R_sh 2.5/(3 x 0.15) + R_sh 0.11/0.15         32 fingers of 2.5 um,          14.7 ohm
                       + R_pc + R_mcon + R_via1 + m1 stub)/32        469 ohm a finger
M2B gate               the same over 88 fingers                      88 fingers of 2.5 um,          5.3 ohm
                                                                     470 ohm a finger
M3 gate                the same over 88 fingers                      88 fingers of 2.5 um,          5.3 ohm
                                                                     470 ohm a finger
M5 gate                drawn by ``layout/lna_buffer.tcl``            drawn by the buffer script
=====================  ============================================  =============================  ==========

The fixture uses 2.87 ohm for Rg + Rsrc in every bench and both views. It
carries no cascode gate resistance, which sits in series with each cascode
gate's switch and vcas's MIM. The eight-finger MB1 and its strips moved no
shape of M1's gate lines, spine, feed, source buses, columns or collector, so
every row of the table holds for the present script, and the 0.135 ohm left
of the 3 ohm allowance is untouched. The extracted gate, deg and casc nets
carry the same wiring capacitance as before the change (Results, below).

Pins
----

Every pin is a label on metal in the top cell.

=======  =====  ==============================================
Pin      Metal  Place
=======  =====  ==============================================
rfin     met3   bottom left, the plate joining Cb's bottom plates
deg      met4   bottom edge, the middle of M1's source collector
load     met2   right edge, channel track
vdd      met2   right edge, channel track
lowgain  met2   right edge, channel track
iref     met2   right edge, channel track
vsink    met2   right edge, channel track
vbuf     met2   right edge, channel track
vss      met2   right edge, channel track
enable   met2   right edge, line above the standby row
standby  met2   right edge, line above the standby row
=======  =====  ==============================================

Building and checking
---------------------

``make layout`` writes ``build/layout/lna_core.gds`` and
``build/layout/lna_buffer.gds``, then the macro's ``build/layout/lichen_rx.gds``
and ``build/lef/lichen_rx.lef`` (lichen_rx, below). Magic does not stop on an
error in a script given on its command line, so the target deletes every output
first and fails when one is not written. The logs are next to them in
``build/layout/``. ``make extract`` runs ``signoff extract`` on each leaf and on
the macro and leaves the flat netlists in ``build/extracted/``. ``make plot``
redraws the pictures of both leaves and the macro. ``signoff run signoff/lna_core.toml`` runs DRC (the
kit's KLayout deck on one thread and Magic's full rules), LVS, extraction, the
core_gain row at the four locked corners and the planted fault.

The fault ``tests/faults/layout_m3_fingers.patch`` leaves three of M3's fingers
out. LVS merges parallel fingers and accepts 1 %, so the fault has to change M3
by more than that, and three of 88 fingers is 3.4 %. The fault
``tests/faults/mb1_half_width.patch`` of ``signoff/lichen_rx.toml`` draws and
netlists MB1 with four of its eight fingers, and it passes DRC and LVS, so the
supply current row is what catches it. The fault
``tests/faults/iref_pulldown_missing.patch`` leaves MSI out of
``design/lna_bias.spice`` and the script alike. The core then still matches
in LVS, with 100 devices, so neither DRC nor LVS can catch it.

Results
-------

These are from ``signoff run signoff/lna_core.toml`` on the extracted core,
and the area is its figure ``lna_core.area_um2``.

===========================  ==========================================
Figure                       Value
===========================  ==========================================
DRC                          no violation in either deck
LVS                          unique match, 67 devices and 32 nets once
                             netgen has merged parallel devices
Area                         63,838 um2 (253.9 um by 251.4 um), against
                             the 68,000 um2 budget, unchanged by the
                             eight-finger MB1 because its strips fill the
                             empty strip under the bias row
Wiring capacitance           6.06 pF in all, gate 588 fF (450 fF of it
                             to rfin, beside Cb, 79 fF to vss, 31 fF to
                             deg and 26 fF to casc), casc 280 fF,
                             deg 168 fF, load 169 fF, vcas 2.8 pF,
                             vbuf 561 fF, standby 23 fF, enabled 16 fF,
                             enable 8 fF, nsrc 20 fF
core_gain, extracted         20.4 dB tt, 19.0 dB ss, 21.0 dB ss_cold,
                             21.6 dB ff (at least 15 dB), Lg 4.8 nH
===========================  ==========================================

The wiring of the input costs noise figure. With the fixture's 2.87 ohm in
place and lg=5.2n in ``benches/coils.spice``,
``signoff sim signoff/lichen_rx.toml noise --corner tt,ss`` gives 2.82 dB at
tt and 3.94 dB at ss on the extracted core, against 2.32 dB and 3.22 dB from
the same bench with ``--schematic``.

Most of the gate's coupling to deg and casc came from the source and drain
columns where they crossed the m3 straps. An extraction with the straps taken
out between the spine and the row ends lost 15 fF of gate to deg and 10 fF of
gate to casc, while narrowing the deg columns to 0.3 um over the straps changed
almost nothing. Moving the columns to the ends of the rows took gate to deg
from 57 fF to 34 fF and gate to casc from 39 fF to 29 fF, and the noise figure
from 2.93 dB to 2.84 dB at tt and from 4.09 dB to 3.96 dB at ss, although the
source route now adds 0.27 ohm. Moving the gate contacts 0.35 um further from
the rows and narrowing the m2 of the gate lines to 1.4 um took another 3 fF off
each, but added 4 fF to vss, because the contacts' m1 now lies over the guard
rings, and 0.02 dB off the noise figure. The gate's capacitance to vss is its
capacitance to the substrate, and the guard ring segments between the rows
carry about 9 fF of it. Cb's m4 extensions and the wide part of the feed change
it by less than 2 fF.

Wiring capacitance and noise figure
-----------------------------------

At ss (1.62 V, 85 C) the extracted macro has a noise figure 0.62 dB above
the schematic's, in the high-gain range at 2.45 GHz. The table below gives the
part of it that the wiring of each signal net costs. ``make wiring-deletion``
runs ``signoff sim signoff/lichen_rx.toml noise --corner ss`` on the extracted
macro and again with ``--schematic``, and then
``python -m lichen.wiring_deletion``. The script copies the extracted run's
``run.sp`` and ``cells.spice`` into ``build/wiring_deletion/copies/``, deletes
the wiring capacitors of one net in each copy, and reruns ngspice on it. In the
flat macro a net inside a leaf carries the leaf's instance name (``xcore_gate``),
and the script deletes it under either name. The gate keeps its 450 fF to
rfin, which lies beside Cb, and load loses its part in the buffer and in the
macro's wire as well as its part in the core. An unmodified copy is run first
and must give the kept run's figure within 0.001 dB, and every gain is taken
against it.

====================================  ===========  ============  =========
Wiring deleted                        Capacitance  Noise figure  NF gained
====================================  ===========  ============  =========
none, the extracted deck                           3.68 dB
gate, without its coupling to rfin     138 fF      3.29 dB       0.38 dB
casc                                   280 fF      3.50 dB       0.18 dB
deg                                    168 fF      3.57 dB       0.11 dB
load, with the buffer's part           233 fF      3.59 dB       0.09 dB
all wiring, the schematic                          3.06 dB       0.62 dB
====================================  ===========  ============  =========

Each net is deleted alone, with the wiring of the others in place, so the four
gains overlap and add up to more than the difference between the views. The
table was made on the extracted ss deck of the macro with the degenerated sink
and the eight-finger mirror. Before either change, on the extracted leaves, the
deck read 4.06 dB and the gate's wiring cost 0.42 dB. Remake the table with
``make wiring-deletion`` after a cell changes. You can find the same deck's
noise split by device group, in which M1, the follower and the sink lead, in
``runs/noise_split_pex_ss.txt`` (``make noise-split VIEW=pex CORNER=ss``).

Changing the design
-------------------

Finger counts, widths, resistor lengths, unit counts and the mirror's unit
list are plain numbers at the top of the script. The cascode row interleaves
whatever counts it is given, and an odd M3 count puts the odd finger at the
end. The field fills columns of ``field_height`` units, so more vcas units add
columns to the right, up to the seven that fit the width. Positions are
otherwise fixed numbers, so a device that grows past its row must be moved by
hand.

Every MIM in the schematic is written as the units the generator draws
(at most 30 um by 30 um), repeated, so that LVS compares like with like. The
wire-load estimates of the three blocks, of the buffer and of the top cell
are gone from their files, because the extraction of the leaves and of the
macro replaces them.

Failures met and their fixes
----------------------------

Each of these stopped DRC or LVS once. The fix is in the script.

Generators draw at the origin
   Every ``*_draw`` procedure resets the box to 0 0 0 0, so two devices drawn
   in one cell land on each other and short. Draw each device as a cell of its
   own and place it with ``getcell``.

Integer division in Tcl
   ``$w / 2`` is 4 for a width of 9, which put the gate contacts of M1's
   dummies 0.5 um off and left a pad below the m1 minimum area (met1.6).
   Divide by 2.0.

Vias on neighbouring strips
   A via1 with its m1 grown on all sides left 0.1 um between two strips of the
   same net (met1.2), and the m2 around ring taps came within 0.18 um of a bus
   wider than 3 um (met2.3b, 0.28 um). Grow via metal along the strip only and
   end buses 0.13 um past the last strip.

Undersized via2
   A via2 0.26 um wide on the 0.69 um feed resistor's terminal wrote no cut, so
   the feed floated in LVS. Via2 must be at least 0.28 um, and the script uses 0.30.

Gate lines that stop short
   A gate line joined to its column only up to the first finger missed the
   other net's first contact, which sits on the second or fourth finger, and
   LVS split the device. Run every gate line across the whole array.

Dummies sharing a diffusion
   A dummy whose gate and both sides are on deg but whose body is on vss is not
   dropped by LVS, which drops only devices with all four terminals on one net.
   The nfet dummies are therefore drawn on their own diffusion at minimum
   spacing inside a widened ring, with gate and both sides on the ring. The
   pfet mirror keeps its end fingers as dummies, because there the ring and the
   outer diffusion are both vdd.

Single MIM units have no stub
   The generator joins the top plates of a column with an m4 stub, which a
   column of one unit does not get, so CS and CB were left open. Draw the stub
   from inside the unit. A via4 cannot sit on the top plate itself, because the
   plate is all via3 contact, so it goes on the stub beyond the cap.

Stacked MIM cells
   The bottom plates of two cells stacked in one column are 2.4 um apart and
   are not joined by the generator. Fill the gap with m3.

Columns through the channel
   An m3 column coming down from the mirror or follower row to a low track and
   one coming up from the bias row to a higher track overlap in y. Two of them
   at one x shorted switch_low to vdd and lowgain_buffered to iref. Give every
   column its own x, at least 0.7 um from any other column whose y span it
   shares. When the nfet gate switches moved right of the cascodes, their gate
   columns met the pfet range logic's columns in the same way and shorted
   switch_low to lowgain and switch_high to vdd. Their gates are now taken from
   the pfet switches' lines instead.

Load strip heads
   The 5.73 um load strips carry m1 on their contact heads about 1 um past the
   terminal's centre. With the bottom terminals on the load bar, the heads
   touched the via1 pads of the nfet switches' upper gate line (met1.1). The
   strips now stand 0.45 um above the bar.

Bus stubs that stop short
   An m2 stub carried left from the nfet switches' m2bgate bus to MOFF2's drain
   ended before the bus's first strap, which is the second strap of the
   diffusion, so the drain was open in LVS. Carry a stub past the first strap of
   its own net.

Turned resistor heads
   A resistor turned along x keeps its 2.16 um contact head beyond the
   terminal's centre, which put rlevel's head on MR's ring. Leave 1.9 um from
   the terminal's centre to the next device.

Dummies of a longer device
   The buffer's dummies sat 0.79 um from the device's last strip, which
   suits L 0.15 um. At L 0.2 um the dummy's diffusion is 0.05 um wider, and
   it came 0.255 um from both the device's diffusion and the ring's tap
   against 0.27 um (difftap.3). The dummy now moves out by half the extra
   length and the ring by the whole of it.

Wide m4 spacing
   An m4 shape wider than 3 um needs 0.4 um to the next one (m4.5ab and
   met4.5b), not 0.3 um. The 3.9 um spine of M1 ended 0.32 um above the deg
   collector. The collector now ends 0.47 um below it.

Rings too close
   Two guard rings 0.3 um apart broke the tap spacing and li spacing rules.
   Keep their centre lines 1 um apart and join them in m1.

Vias on one track
   Two columns ending on the vdd track 0.35 um apart put their via2 cuts under
   the 0.12 um spacing. Keep columns that land on one track apart as well.

Resistor models
   The generator's 0.69 um and 5.73 um resistors extract as
   ``res_high_po_0p69`` and ``res_high_po_5p73``, which LVS accepts against the
   schematic's ``res_high_po``, but the extracted netlist then simulates with
   those width-specific models. The 150 um shift resistor is drawn as three
   segments in series, which adds two end resistances of 390 ohm, about 1 %.

lna_buffer
----------

The buffer is drawn by ``layout/lna_buffer.tcl`` with the same generators and
wiring procedures as the core. The picture below is made by ``make plot`` from
``build/layout/lna_buffer.gds``.

.. image:: lna_buffer_layout.png
   :width: 600

The sink M6 and the follower M5 stand in one row, each in its own guard ring,
and the two rings are joined in m1. They are not put on one diffusion, because
the generator draws one gate length a device and M6 has L 0.2 um where M5 has
0.15 um. M6 is 40 fingers of 2 um with its sources on the 21 outer and even
strips, which are nsink, and M5 is 56 fingers of 2 um with its drains on the
29 outer and even strips, so out has only the 20 and 28 inner strips. An nfet
dummy on its own diffusion stands at each end of both devices inside the ring,
and M6's ring is 0.05 um wider on each side for its longer dummies. M6 copies
MS in length and M5 copies MR's fingers. Cc is one 22 um MIM unit above the
follower, its bottom plate on load and its top plate taken down to the fgate
line, and the two Rb strips (0.69 um by 4.8 um) stand between the fgate line
and the vbuf line. Out and vdd leave on m2 at the right edge, 0.6 um apart, to
keep their coupling low.

M6's 30 source strips (0.69 um by 9 um, each a copy of MS's strip in the
core) stand on a 2 um pitch below the device row. Their tops join on an m2
line that rises in m3 to M6's nsink bus between every fourth pair of
fingers, and their bottoms join on an m2 line on vss, which carries the vss
pin at the left edge. M6's ring and both clamps' sources drop to that line
in m3.

The standby clamps MFG and MOD are single 1 um fingers, each in its own
ring, placed between the fgate line and the vbuf line left of Rb. Their gates
rise in m3 across the vbuf line to the standby line, which carries the pin at
the left edge. The fgate line is carried 2.7 um further left to MFG's drain,
and MOD's drain drops in m3 across M6's upper gate line onto the out bus.

=======  =====  ==============================================
Pin      Metal  Place
=======  =====  ==============================================
load     met3   top edge of Cc's bottom plate
vbuf     met2   left edge, the line over Rb's top ends
vsink    met2   left edge, M6's lower gate line
vss      met2   left edge, the line under the bottoms of M6's strips
standby  met2   left edge, the line above the vbuf line
out      met2   right edge, the bus over both devices
vdd      met2   right edge, M5's drain bus
=======  =====  ==============================================

The cell is 62.0 um by 45.7 um, 2,832 um2 or 0.0028 mm2, which is 57 % of
the 0.005 mm2 budget (``lna_buffer.area_um2`` of
``signoff run signoff/lna_buffer.toml``). The strips under the row add
13.3 um of height.

M5's gate length is under 0.26 um, so each finger has one poly contact, at
alternating ends. With the sheet resistance R_sh of 48.2 ohm/sq and 150 ohm a
contact, the gate resistance over the n = 56 fingers of W = 2 um and
L = 0.15 um is

.. math::

   R_g = \frac{1}{n}\left(\frac{R_{sh} W}{3 L} + R_c\right)
       = \frac{214.2 + 150}{56}\ \Omega = 6.5\ \Omega

The m2 gate lines and their vias are not counted. Neither view carries this
resistance, because the kit's models have rgatemod = 0. A schematic trial with
9.1 ohm in series with the 40-finger M5's gate moved the buffer_gain figure by
less than 0.01 dB at tt and ss. Its noise was not simulated.

``signoff run signoff/lna_buffer.toml`` runs DRC, LVS, extraction, the
buffer_gain row at the four locked corners and the planted fault. The bench
``benches/buffer_gain.sp`` drives load at 1.6 V with the AC source, loads out
with 100 fF, biases vsink from a copy of MS and its source strip at 50 uA and
takes vbuf from one M5 finger at the finger's current of 26.8 uA (1.5 mA over
56) with its source held at 0.55 V.
The bench holds standby at vss, so the clamps are off. The
fault ``tests/faults/layout_m5_fingers.patch`` leaves four of M5's 56 fingers
out, so LVS finds M5 7 % narrower (104 um against 112 um). An even count keeps
the drains outermost, so only the width changes. The schematic figures below
are from ``signoff sim signoff/lna_buffer.toml buffer_gain --schematic``.

=====================  ==========================================
Figure                 Value
=====================  ==========================================
DRC                    no violation in either deck
LVS                    unique match, 14 devices and 9 nets once
                       netgen has merged parallel devices
Wiring capacitance     173 fF in all, fgate 71 fF (44 fF of it to
                       load, beside Cc), load 55 fF, out 50 fF,
                       nsink 40 fF
buffer_gain,           -2.20 dB tt, -2.51 dB ss, -2.20 dB
extracted              ss_cold, -1.84 dB ff (at least -3 dB)
buffer_gain,           -1.99 dB tt, -2.27 dB ss, -2.02 dB
schematic              ss_cold, -1.67 dB ff
out at DC, bench       0.566 V tt, 0.555 V ss, 0.555 V ss_cold,
                       0.578 V ff (extracted)
=====================  ==========================================

lichen_rx
---------

The macro lichen_rx is drawn by ``layout/lichen_rx.tcl``. The script reads the
two leaves' GDS, places them as the instances xcore and xbuffer, and paints the
wires between them and the pins. It draws no device, and the leaves are written
back unchanged (Magic's ``gds readonly``). The picture below is made by
``make plot`` from ``build/layout/lichen_rx.gds``.

.. image:: lichen_rx_layout.png
   :width: 600

The core keeps the origin. The buffer's origin is placed at (259.0, 9.2) um,
so its left edge faces the core's right-edge pins across a 5 um channel and its
top edge lies just below the core's load track. rfin stays on the core's left
edge and deg on its bottom edge, each labelled in the top cell on the leaf's own
pin shape, so the macro adds no metal in series with M1's gate or source and
``benches/input_resistance.spice`` is unchanged.

The channel holds four m3 columns, each joined by short m2 stubs to the pins at
their own heights on both sides: vss (2 um), then enable and standby sharing
one column above and below each other, then vsink and vbuf. Load crosses the
channel in m2 on the core's own track height, runs along the buffer's top edge
and drops in m3 onto the buffer's pin over Cc, away from every guard ring. vdd
is widened to 2.9 um in m2 across the channel, rises to m4 through a 49-cut
stack in the empty top left of the buffer's outline, crosses above the buffer
in m4 to the right edge, and comes down the buffer's right side in m4 to the
buffer's own vdd pin. The m4 riser also runs down to the core's m4 vdd rail
over the cascodes, whose end lies 2 um inside the core's right edge, because
the core's pin track meets that rail only 150 um to the left and would
otherwise carry the core's whole current in 1.5 um of m2. The vss column
likewise takes both of the core's vss lines at its right edge, the pin's track
and the line under the bias row. lowgain and iref run straight out to the right
edge in m2 above the buffer. Every cut array carries its share of 9 mA within
the kit's 0.48 mA a cut (33 and 10 cuts on the core's vss lines, 15 on the
buffer's vss, 49 on the vdd stack and 6 on the buffer's vdd). load, vbuf, vsink
and standby are labelled in the top cell, so the extracted netlist keeps their
names. Inside the leaves the supply tracks keep their widths. The core's vdd
and vss pin tracks are 1.5 um of m2 (about 4.2 mA at the kit's 2.8 mA per um
of width), and the buffer's vdd pin is 0.6 um of m2 for its 1.5 mA. How the
core's 6.5 mA shares the pin track and the m4 rail inside the core was not
computed, and no check here rates current density.

The capacitance below is what the macro adds on each net. It is the sum of
the capacitors on the net in ``build/extracted/lichen_rx.spice`` less the sum
in ``build/extracted/lna_core.spice`` and ``build/extracted/lna_buffer.spice``,
all three written by ``make extract``, and computed by

.. code-block:: sh

   .venv/bin/python -c "from pathlib import Path; from lichen.fit import macro_loads; \
     print(macro_loads(''.join(Path(f'build/extracted/{c}.spice').read_text() \
     for c in ('lichen_rx', 'lna_core', 'lna_buffer')), nets=('load', 'vbuf', \
     'vsink', 'standby', 'vdd', 'vss')))"

=======  =====================  ========  ===========================  =========
Net      Metal                  Width     Length                       Added
=======  =====================  ========  ===========================  =========
load     m2, then m3            0.5 um,   51.5 um, then 1.9 um         9.5 fF
                                1.0 um
vbuf     m3 column, m2 stubs    0.5 um    27.4 um, stubs 5.5 um        6.5 fF
vsink    m3 column, m2 stubs    0.5 um    39.8 um, stubs 5.5 um        8.2 fF
standby  m3 column, m2 stubs    0.5 um    25.6 um, stubs 5.5 um        6.3 fF
vdd      m2, m4 across,         2.9 um,   8.5 um, 85.3 um, 34.3 um,    21.5 fF
         m4 down, m4 to the     3.0 um,   11.5 um
         core's rail            2.6 um,
                                1.7 um
vss      m3 column, m2 stubs    2.0 um,   70.5 um, stubs 11.8 um       32.6 fF
                                1.3 to
                                1.5 um
=======  =====================  ========  ===========================  =========

Load gains 9.5 fF against the 20 fF that ``design/lichen_rx.spice`` carried as
an estimate before the macro was drawn, and 4.1 fF of it is coupling to the
lowgain track, which runs beside it on the core's own pitch.

=======  =====  ==============================================
Pin      Metal  Place
=======  =====  ==============================================
rfin     met3   left edge, the core's pin on Cb's bottom plates
deg      met4   bottom edge, the core's pin on M1's source collector
out      met2   right edge, the buffer's own pin
lowgain  met2   right edge, above the buffer
enable   met3   bottom edge of the channel
iref     met2   right edge, above the buffer
vdd      met4   right edge, above the buffer, 3 um high
vss      met3   bottom edge of the channel, 2 um wide
=======  =====  ==============================================

The LEF abstract is written by ``lef write build/lef/lichen_rx.lef -pinonly``
from the same layout in the same script. With ``-pinonly`` each pin is the
labelled shape alone, and the rest of the metal, its own net's included, lies
under OBS. vdd and vss are marked as power and ground.

``signoff run signoff/lichen_rx_macro.toml`` runs DRC, LVS, extraction, the
LEF check, the macro's gain_high row at the four locked corners, the area goal
and the planted fault. The row runs ``benches/ac.sp`` on the extracted macro.
The fault ``tests/faults/lichen_rx_vsink_missing.patch`` leaves the vsink wire
out, and LVS finds vsink split in two.

=====================  ==========================================
Figure                 Value
=====================  ==========================================
DRC                    no violation in either deck
LVS                    unique match, 139 devices and 8 ports
Area                   80,682 um2 (320.9 um by 251.4 um),
                       ``lichen_rx.area_um2``, against the
                       82,000 um2 goal
Wiring capacitance     6.29 pF in all (``lichen_rx.wiring_fF``)
LEF                    320.93 by 251.4 um, 8 pins, no metal
                       outside a PIN or OBS
gain_high, extracted   17.61 dB tt, 15.77 dB ss, 18.15 dB
                       ss_cold, 19.19 dB ff (at least 15 dB)
=====================  ==========================================

At ss the macro gives 0.06 dB more gain than the extracted leaves with the
wire-load estimates (15.71 dB, ``runs/signoff_extracted.md``), which is what
the 10.5 fF less on load is worth.
