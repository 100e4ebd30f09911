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
resistor standing beside it. The devices fill the band to its right in five
rows, and the decoupling MIMs fill the field above both.

============  ==============================================================
Row           Contents
============  ==============================================================
bias row      M1 between dummies, MB1 and MN3 each between dummies, the
              mirror degeneration strips, MB2, MN4, MC2, MSU, MCL, RC, the two
              gate clamps and the nfets of the range logic
cascode row   M2, M2B and M3 interleaved by drain pair on one diffusion whose
              sources are casc, the load strips, the nfet gate switches
switch row    the pfet gate switches of M3 and M2B on one n-well on vcas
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

Pins
----

Every pin is a label on metal in the top cell.

=======  =====  ==============================================
Pin      Metal  Place
=======  =====  ==============================================
rfin     met4   bottom left, the bar joining Cb's top plates
deg      met3   bottom edge, under M1
load     met2   right edge, channel track
vdd      met2   right edge, channel track
lowgain  met2   right edge, channel track
iref     met2   right edge, channel track
vsink    met2   right edge, channel track
vbuf     met2   right edge, channel track
vss      met2   right edge, channel track
=======  =====  ==============================================

Building and checking
---------------------

``make layout`` writes ``build/layout/lna_core.gds`` and
``build/layout/lna_buffer.gds``. Magic does not stop on an error in a script
given on its command line, so the target deletes both GDS files first and fails
when one is not written. The logs are next to them in ``build/layout/``.
``make extract`` runs ``signoff extract`` on each leaf and leaves the flat
netlists in ``build/extracted/``. ``make plot`` redraws the pictures of both
leaves. ``signoff run signoff/lna_core.toml`` runs DRC (the
kit's KLayout deck on one thread and Magic's full rules), LVS, extraction, the
core_gain row at the four locked corners and the planted fault.

The fault ``tests/faults/layout_m3_fingers.patch`` leaves three of M3's fingers
out. LVS merges parallel fingers and accepts 1 %, so the fault has to change M3
by more than that, and three of 44 fingers is 7 %.

Results
-------

These are from the last passing run of ``signoff run signoff/lna_core.toml``.

===========================  ==========================================
Figure                       Value
===========================  ==========================================
DRC                          no violation in either deck
LVS                          87 devices and 9 ports match
Area                         58,020 um2 (245.4 um by 236.4 um)
Wiring capacitance           5.7 pF in all, gate 570 fF (445 fF of it
                             to rfin, beside Cb), casc 240 fF,
                             load 117 fF, vcas 2.7 pF, vbuf 560 fF
core_gain, extracted         21.9 dB tt, 20.8 dB ss, 22.8 dB ss_cold,
                             23.1 dB ff (at least 15 dB)
core_gain, schematic         21.2 dB tt, 19.8 dB ss, 22.1 dB ss_cold,
                             22.6 dB ff
===========================  ==========================================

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
wire-load estimates of the three blocks and of the buffer are gone from their
files, because the extraction replaces them, and only those between the core,
the buffer and the pins remain in ``design/lichen_rx.spice``.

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
   shares.

Turned resistor heads
   A resistor turned along x keeps its 2.16 um contact head beyond the
   terminal's centre, which put rlevel's head on MR's ring. Leave 1.9 um from
   the terminal's centre to the next device.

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
the generator draws one gate length a device and M6 has L 0.5 um where M5 has
0.15 um. M6 is 42 fingers of 2 um whose two end fingers are tied to the outer
vss strips as dummies, so 40 fingers remain, as in the schematic. M5 is 40
fingers of 2 um with its drains on the 21 outer and even strips, so out has
only the 20 inner strips, and an nfet dummy on its own diffusion stands at
each end inside the ring. Both devices copy the bias replica fingers of the
core (MS and MR) in width and length. Cc is one 22 um MIM unit above the
follower, its bottom plate on load and its top plate taken down to the fgate
line, and the two Rb strips (0.69 um by 4.8 um) stand between the fgate line
and the vbuf line. Out and vdd leave on m2 at the right edge, 0.6 um apart, to
keep their coupling low.

=======  =====  ==============================================
Pin      Metal  Place
=======  =====  ==============================================
load     met3   top edge of Cc's bottom plate
vbuf     met2   left edge, the line over Rb's top ends
vsink    met2   left edge, M6's lower gate line
vss      met2   left edge, M6's source bus
out      met2   right edge, the bus over both devices
vdd      met2   right edge, M5's drain bus
=======  =====  ==============================================

The cell is 60.96 um by 31.14 um, 1,898 um2 or 0.0019 mm2, which is 38 % of
the 0.005 mm2 budget.

M5's gate length is under 0.26 um, so each finger has one poly contact, at
alternating ends. With the sheet resistance R_sh of 48.2 ohm/sq and 150 ohm a
contact, the gate resistance over the n = 40 fingers of W = 2 um and
L = 0.15 um is

.. math::

   R_g = \frac{1}{n}\left(\frac{R_{sh} W}{3 L} + R_c\right)
       = \frac{214.2 + 150}{40}\ \Omega = 9.1\ \Omega

The m2 gate lines and their vias are not counted. Neither view carries this
resistance, because the kit's models have rgatemod = 0. A schematic trial with
9.1 ohm in series with M5's gate moved the buffer_gain figure by less than
0.01 dB at tt and ss. Its noise was not simulated.

``signoff run signoff/lna_buffer.toml`` runs DRC, LVS, extraction, the
buffer_gain row at the four locked corners and the planted fault. The bench
``benches/buffer_gain.sp`` drives load at 1.6 V with the AC source, loads out
with 100 fF, biases vsink from a copy of MS at 50 uA and takes vbuf from one M5
finger at the finger's current of 37.5 uA with its source held at 0.55 V. The
fault ``tests/faults/layout_m5_fingers.patch`` leaves four of M5's 40 fingers
out, so LVS finds M5 10 % narrower (72 um against 80 um). An even count keeps
the drains outermost, so only the width changes.

=====================  ==========================================
Figure                 Value
=====================  ==========================================
DRC                    no violation in either deck
LVS                    the cell and its 6 ports match
Wiring capacitance     142 fF in all, fgate 65 fF (44 fF of it to
                       load, beside Cc), load 55 fF, out 39 fF
buffer_gain,           -2.08 dB tt, -2.37 dB ss, -2.11 dB
extracted              ss_cold, -1.74 dB ff (at least -3 dB)
buffer_gain,           -1.88 dB tt, -2.14 dB ss, -1.92 dB
schematic              ss_cold, -1.58 dB ff
out at DC, bench       0.571 V tt, 0.563 V ss, 0.559 V ss_cold,
                       0.580 V ff (extracted)
=====================  ==========================================
