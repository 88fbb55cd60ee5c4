.. ===========================================================================
.. notes_layout.rst         Drawn core and its design failures
.. ===========================================================================

Drawn core notes
================

1. Layout
---------

layout/kisteer_core.tcl draws the two leaves of kisteer_core, cb_pairs and
steer_quad, in Magic, and ``make layout`` writes their GDS to build/layout.
Both cells are drawn about the differential axis. Each is built from one
quadrant in local coordinates and mirrored into the others, so the P and N
halves are mirror images by construction. Every npn13G2 is the kit's cell
from sg13g2_pr.gds, read with ``gds readonly true``, and an Nx = 4 device is
four of them side by side. The MIM capacitors, resistors and MOS devices come
from the kit's Magic generators, the resistors with ``bar 0``. Magic leaves
EXTBlock out of its GDS, so layout/extblock.py adds it over each resistor's
body, heads and implant, as the kit's own PCell draws it.

cb_pairs has pair A above its centre line and pair B below it. Each row of
four kit devices sits over its Cp, whose top plate is the emitter node, and
the emitters are joined on TopMetal1 through a stack on each device. The
input plates of the A and B capacitors of one polarity are one Metal5 piece
across the centre line, so IN_P and IN_N never cross. Each pair's base bar
meets its 0.8 pF bypass on the axis, and the 40 ohm damping resistor of each
pair lies on the axis above its row, with VB running between the two on
Metal4. RL sits over the middle of its row, and the collector bar is lifted
1.3 um off the emitters on Metal1 risers (section 3.2).

steer_quad has the quad in two rows (QSA above QSB), both emitters of a side
joined on Metal3 columns and dropped to their tail bus at the outer end. The
tail mirror is one row of sixteen units of four fingers (w = 6 um) with a
dummy at each end. From the axis outward the left half is NF PF NB PB NF PF
NB PB and the right half the same with P and N exchanged, so each half is the
mirror image of the other and the two halves of each side interleave along
the row. Drains and sources are strapped on Metal3 within each unit and
reach their buses on Metal4. The source switches sit below, F next to the
axis and B outside it. The trickle sinks of TAIL_P and TAIL_N lie in a band
under the quad, and those of SEL_B and SEL_A on the axis below and above the
quad rows.

The following table gives the figures that the sign-off of the drawn cells
reports, from ``signoff run signoff/kisteer_core.toml`` and ``signoff
extract signoff/kisteer.toml`` on the extracted layout (capacitance only).

================================  ==========  ===========
Figure                            cb_pairs    steer_quad
================================  ==========  ===========
Area                              5516 um2    3773 um2
DRC errors in the kit's deck      0           0
LVS                               match       match
Wiring on EA_P                    11.5 fF     4.4 fF
Wiring on CA_P                    5.1 fF
Wiring on IN_P                    9.4 fF
Wiring on TAIL_P                              72.8 fF
Wiring on SEL_A                               11.6 fF
================================  ==========  ===========

The schematic had estimated 20 fF on each emitter node (both cells), 15 fF
on each collector and 20 fF on each tail. The drawn emitter node carries
15.9 fF, and the tail more than estimated, because its buses span the
interleaved mirror row. Once drawn, both cells lost their estimated wire
loads, and every bench of signoff/kisteer.toml runs their extracted
netlists.

2. Rows on the cells alone
--------------------------

The analog configuration holds one row on each cell alone. cb_pairs_alone
reads the capacitance of an idle emitter node at 1 GHz, with the input at AC
ground and the other pair carrying 2 mA a side, against 0.32 pF (the plan's
0.35 pF for the whole node less 0.03 pF for the quad collector).
steer_quad_alone reads the tail current a side in both modes and the steered
fraction at a 0.25 V swing, with the gate line from one diode unit over its
replica switch.

3. Design failures
------------------

3.1 Resistors without EXTBlock
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

Symptom. LVS found no rppd in cb_pairs.

Cause. Magic's GDS of an rppd has no EXTBlock (111/0), so the extraction
takes the body for plain poly.

Fix. layout/extblock.py adds EXTBlock over each resistor's body, heads and
implant. A first version covered the body and heads only and failed EXTB.c
against the npn13G2's implant ring, so RL moved 1 um further from its row.

3.2 Isolation of 36 dB from collector to emitter coupling
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

Symptom. With the first drawing, isolation at tt fell from 67.7 dB on the
schematic to 36.5 dB.

Cause. The collector bar ran on Metal2 0.2 um from the emitter pads and
stacks of the same row. Its 2.4 fF to the emitter feeds the input past the
idle pair's grounded base straight into its collector.

Fix. The emitters are joined on TopMetal1 only, the collector bar is lifted
1.3 um off the emitters on Metal1 risers, and the emitter stacks are shrunk.
The coupling fell to 1.05 fF.

Run. isolation on the extracted core: 43.3 dB at tt and 41.2 dB at fast_hot
with 8 mismatch seeds.

3.3 Switch drains shorted to the mirror's source buses
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

Symptom. LVS of steer_quad found seven MOS devices where the schematic has
eight, and one source net too few.

Cause. A switch's drain riser and the source riser of the mirror unit above
it shared a column on Metal4, and their spans overlapped between two source
buses.

Fix. The switch's drain riser moved 1.2 um off the unit's centre.

3.4 Small metal under the trickle sinks
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

Symptom. DRC found Metal1 under the minimum area at both ends of each
trickle sink, and Metal2 under the minimum area at every gate contact of the
mirror units.

Fix. The trickle sinks' contacts get a short Metal1 extension, and the units
are generated with gate contacts on Metal1 only, joined by one strap.

4. Planted faults
-----------------

tests/faults/base_strap_missing.patch starts each base bar of cb_pairs at its
row instead of the axis, a slip that leaves the bases off the bypass and the
damping resistor. tests/faults/quad_bases_crossed.patch crosses the bases of
the N-side quad devices in the schematic of steer_quad. It was caught by the
isolation row while the benches ran that schematic, and is now caught by LVS
against the drawing. The analog configuration lists both, and LVS catches
both. The circuit fault of the switch's own configuration,
tests/faults/follower_base_copied.patch, gives the follower of SEL_B the base
of SEL_A in ctrl_driver, and the isolation row catches it (3.0 dB at tt in a
scratch run).

5. base_bias
------------

layout/base_bias.tcl draws base_bias on the same helpers, 76 um wide and
115.2 um tall, centred on the axis with its bottom edge at y = 0, so that it
sits on the VCC strap at the top edge of cb_pairs. The four cap_cmim of
1.84 pF form a 2 by 2 array at the bottom, next to the VB pin. Their top
plates are joined along their inner edges to a TopMetal1 strap in the 3 um
gap on the axis, which is stacked down to Metal5 and to the Metal4 spine of
VB every 4 um. The spine runs up the axis to the keeper and the main
divider, and ends at the bottom edge as the VB pin, where it meets the VB
line of cb_pairs. The bottom plates are one Metal5 piece on each side,
joined above the array and taken to the GND rail by a Metal4 strap at the
right edge.

Above the capacitors the keeper lies across the cell as 22 rhigh segments of
65 um (w = 0.5 um) at a 0.86 um pitch, each a separate device of the
generator turned by 90 degrees, so the serpentine is a series chain of
straight segments and not a bent resistor. The upper leg R3 takes three
segments and the lower leg R4 seventeen, so the ratio of 3 to 17 is a count
of equal units, and the head resistance and width bias of each unit cancel.
R3's segments are the 4th, 11th and 17th of the twenty, spread through the
array (their centroid is 0.17 pitch off the array's), and each array end
holds a dummy shorted along its length on Metal1 and tied to GND. Adjacent
R4 segments join at their heads on Metal1, R4 steps over an R3 segment on
Metal2, and R3's own links run on Metal3 outside the heads.

The main divider is one row of nine rppd units (w = 2 um, l = 8.2 um) on the
axis at the top, in the order dummy, R2, R2, R2, R1, R2, R2, R2, dummy, so R1
is at the centre of R2's six units. R2 was one resistor of 50.1 um before
and is now six units of R1's size (49.2 um in all). The switches and the
inverter stand beside it: M1, M2 and M3 on the left, next to the VCC strap
and the PDB pin, and M4 on the right. Each MOS device has the generator's
guard ring, tied to its source.

Magic writes rhigh without nSD, so layout/extblock.py now also copies the
pSD of every rhigh cell onto nSD (7/0), as the kit's own rhigh PCell draws
it. The schematic holds the units and the dummies as separate devices (the
dummies with every terminal on GND), so LVS merges the series units and drops
the dummies.

5.1 Ports
~~~~~~~~~

Every port is labelled on metal in the top cell, at the positions below, in
the cell's own coordinates.

=====  ========  ==============  =============================================
Port   Layer     Label centre    Shape
=====  ========  ==============  =============================================
VB     Metal4    (0, 0.25)       1 um wide spine on the axis from y = 0
VCC    Metal3    (0, 1.2)        Rail across the cell, y = 0 to 2.4
GND    Metal3    (0, 114.0)      Rail across the cell, y = 112.8 to 115.2
PDB    Metal3    (-37.6, 3.5)    Strip at the left edge from y = 3.0 upward
=====  ========  ==============  =============================================

5.2 Figures
~~~~~~~~~~~

The following table gives the figures of the drawn cell, from ``signoff run
signoff/kisteer_core.toml --only drc,lvs`` and ``signoff extract
signoff/kisteer_core.toml base_bias`` (capacitance only).

================================  =====================================
Figure                            base_bias
================================  =====================================
Area                              8755 um2
DRC errors in the kit's deck      0
LVS                               match
Wiring on VB                      57.1 fF, of which 52.8 fF to GND
Wiring on PDB                     28.0 fF
Wiring on pd (gate of M3)         19.3 fF
Wiring on main_top                17.6 fF
================================  =====================================

The cell alone is judged by two rows in the analog configuration. The bench
base_bias_alone feeds the cell from vdd with PDB high and then low, and sinks
the pairs' base current from VB: 16.2 uA awake and 10 nA in power-down. A
scratch operating point of the macro at each corner (fast mode, CTRL low,
base_bias on its schematic, not a project testbench) gave 1.7 uA in the VB
route at fast_cold to 16.2 uA at slow_hot awake, and 3 to 8.5 nA in
power-down at tt, slow_hot and fast_hot, so the bench takes the largest of
each. Economy mode and CTRL high were not probed. The table gives
its figures on the extracted cell at each corner.

==================  =======  =========  ========  =========  ========
Figure              tt       slow_cold  slow_hot  fast_cold  fast_hot
==================  =======  =========  ========  =========  ========
VB / VCC, awake     0.8448   0.8429     0.8419    0.8470     0.8462
VB / VCC, held      0.8479   0.8467     0.8479    0.8482     0.8494
Supply, awake (mA)  0.330    0.291      0.280     0.387      0.373
Supply, held (uA)   0.60     0.40       0.58      0.72       1.05
==================  =======  =========  ========  =========  ========

The schematic gives the same figures, because the drawn resistors are the
schematic's units. rise_fast at tt on the macro with base_bias drawn gave the
same rise, fall, delay, skew and train isolation as with its schematic, to
within 1 fs and 0.001 dB. wakeup at tt gave 5.140 ns against 5.126 ns, and
NB_TAIL reached 90 percent 4.534 ns after PD against 4.520 ns.

5.3 Design failures
~~~~~~~~~~~~~~~~~~~

5.3.1 Two R2 units shorted to VB
""""""""""""""""""""""""""""""""

Symptom. LVS found R2 as 32.8 um of rppd against 49.2 um in the schematic.

Cause. The generator puts Via1 and a Metal2 pad on each resistor head by
default. The VB bus on Metal2 crossed the lower heads of two R2 units at the
height of their pads and joined both to VB.

Fix. Both resistor kinds are generated with ``vias 0``, and Via1 is placed
only on the heads that are meant to connect.

5.3.2 Small metal at the heads and gate contacts
""""""""""""""""""""""""""""""""""""""""""""""""

Symptom. DRC found 64 Metal2 pieces under 0.144 um2, at every rhigh head and
at the gate contacts of the MOS devices, and then 12 Metal1 gate contacts
under 0.09 um2.

Cause. The generators' Metal2 pads on rhigh heads and gates are 0.13 and
0.07 um2. Without them, the unused lower gate contacts are bare Metal1 of
0.09 um2. Generating the MOS devices without lower contacts (``botc 0``)
broke the generator's own pSD rules next to its guard ring.

Fix. The MOS devices are generated with ``viagate 0``, their upper and lower
gate contacts are joined by Metal1 straps, and each gate leaves on Metal2
through a Via1 of its own.

5.3.3 TopMetal1 notches at the capacitors
"""""""""""""""""""""""""""""""""""""""""

Symptom. DRC found TopMetal1 notches under 1.64 um beside short arms from
the VB strap to each top plate, 1.6 um of TopMetal1 space between the rows of
capacitors, and the VB Metal5 strip 0.3 um from the bottom plates.

Cause. The top plates sit 0.8 um inside the Metal5 plate, so abutted rows
leave 1.6 um of TopMetal1 between them, and a Metal5 line next to a plate
wider than 5 um needs 0.6 um.

Fix. TopMetal1 joins each top plate along its whole inner edge, the rows are
0.6 um apart with the bottom plates bridged on Metal5, and the VB Metal5
strip is 1.8 um wide.
