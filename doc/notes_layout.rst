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
