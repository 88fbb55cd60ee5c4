.. ===========================================================================
.. notes_layout.rst         Drawn cells and their design failures
.. ===========================================================================

Layout notes
============

1. Layout
---------

Each cell is drawn in Magic by its own script, layout/cb_pairs.tcl,
layout/steer_quad.tcl and so on, on the setup and helpers of
layout/common.tcl, and ``make layout`` writes their GDS to build/layout.
This section describes cb_pairs and steer_quad, and the later sections the
other leaves and the top cell. Both cells are drawn about the differential
axis. Each is built from one
quadrant in local coordinates and mirrored into the others, so the P and N
halves are mirror images by construction. Every npn13G2 is the kit's cell
from sg13g2_pr.gds, read with ``gds readonly true``, and an Nx = 4 device is
four of them side by side. The MIM capacitors, resistors and MOS devices come
from the kit's Magic generators, the resistors with ``bar 0``. Magic leaves
EXTBlock out of its GDS, so layout/extblock.py adds it over each resistor's
body, heads and implant, as the kit's own PCell draws it.

Under every npn13G2, in cb_pairs, steer_quad and ctrl_driver, the base via
and the Metal2 base bar stop 1.025 um below the device's origin
(npn_base_top in layout/common.tcl), 0.24 um from its 1.85 um Metal2
emitter pad. That is the spacing that rule M2.e of the kit's design rules
asks beside a line wider than 0.39 um over a run of more than 1.0 um. The
via, 0.235 um tall over the device's 0.24 um Metal1 base strip, still holds
one row of Via1 cuts.

cb_pairs has pair A above its centre line and pair B below it. Each row of
four kit devices sits over its Cp, whose top plate is the emitter node, and
the emitters are joined on TopMetal1 through a stack on each device. The
input plates of the A and B capacitors of one polarity are one Metal5 piece
across the centre line, so IN_P and IN_N never cross. Each pair's base bar
meets its 0.8 pF bypass on the axis, and the 40 ohm damping resistor of each
pair lies on the axis above its row, with VB running between the two on
Metal4. RL sits over the middle of its row, and the collector bar is lifted
1.3 um off the emitters on Metal1 risers (section 3.2).

steer_quad has the quad in two rows (QSB above QSA, so that row B faces
pair B in the macro), both emitters of a side joined on Metal3 columns and
dropped to their tail bus at the outer end. The
tail mirror is one row of sixteen units of four fingers (w = 6 um) with a
dummy at each end. From the axis outward the left half is NF PF NB PB NF PF
NB PB and the right half the same with P and N exchanged, so each half is the
mirror image of the other and the two halves of each side interleave along
the row. Drains and sources are strapped on Metal3 within each unit and
reach their buses on Metal4. The source switches sit below, F next to the
axis and B outside it. The trickle sinks of TAIL_P and TAIL_N lie in a band
under the quad, and those of SEL_A and SEL_B on the axis below and above the
quad rows. The tail buses and the source buses run as mirrored pairs: on
each half the net of that half's polarity takes the inner level, and each
pair crosses over at the axis, the P net under it on Metal2 and the N net
across it on Metal3. TAIL_P and TAIL_N then carry 73.32 and 73.30 fF of
wiring (``signoff extract`` of steer_quad), against 72.8 and 73.7 fF when
the buses were stacked runs. The ports that the top cell reaches are brought
to steer_quad's edges: the collectors to TopMetal2 pads for the emitter
stubs, SEL_A and SEL_B on TopMetal1, the enables on Metal2 down through the
gaps of the switch straps, and NB_TAIL and NB_REF on Metal5.

The following table gives the figures that the sign-off of the drawn cells
reported before the macro was drawn, from ``signoff run`` and ``signoff
extract`` of the drawn cells' configuration on the extracted layout
(capacitance only).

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
loads.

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

5. bias_gen
-----------

layout/bias_gen.tcl draws bias_gen in Magic on the helpers of
layout/common.tcl. The cell is 76 um wide and 64 um tall, centred on the
differential axis with its bottom edge at y = 0, and is built of five rows
of kit sg13_hv devices. From the bottom, the rows hold the NB_LS gate
capacitor M20, the reference mirror, the source switches and pull-downs, the
line diodes and the PMOS sources. GND runs along the bottom edge and VCC
along the top, each a Metal3 rail 2 um wide across the whole cell. Every
row reaches its nets on Metal3 tracks, and the tracks of one net are joined
by a Metal4 riser in a lane of its own, the lanes at the cell's sides or at
the pin they serve.

The matched devices are drawn as units of one finger (two for the line
diodes), so that units of different devices can alternate. The following
table gives each matched row from left to right.

=====================  =============================================  =
Row                    Units                                          Dummies
=====================  =============================================  =

Reference mirror       D M4 M3 M4 D, w = 4.8 um, l = 1 um             MD1, MD2
Source switches        D M12 M14 M16 D, w = 6 um                      MD7, MD8
Line diodes            D M11 M13 M15 M15 M13 M11 D, 2 x 6 um          MD5, MD6
PMOS sources           D E T L P L E T E T L T L E P L T E D, 8 um    MD3, MD4
=====================  =============================================  ========

In the PMOS row T, E, L and P are units of M8, M9, M10 and M6. Each of the
four devices has its centroid on the row's centre unit, and no two units of
one device are neighbours. M3 and M4 share one centroid, as do the three line
diodes. Every dummy has all its terminals on one rail (GND, or VCC in the
PMOS row), and the schematic holds the same dummies, so that LVS drops them
on both sides. M20 is two devices of forty 6 um fingers in parallel, with
every source and drain strapped to GND on Metal3. M1 and M7 share the PMOS
row's n-well beyond its right dummy, and the well is tied to VCC under the
rail along its whole length. Substrate ties run under the GND rail and under
the ground bus below each NMOS row.

The pins are Metal3 stubs beyond the rails, as listed below.

=========  ===========  ================================
Pin        Edge         Label centre (um)
=========  ===========  ================================
IREF       bottom       (-30.0, 0.3)
GND        bottom rail  (0.0, 1.9)
NB_TAIL    top          (-35.0, 63.65)
NB_EF      top          (-6.0, 63.65)
NB_LS      top          (0.0, 63.65)
PDB        top          (14.0, 63.65)
VCC        top rail     (0.0, 62.0)
=========  ===========  ================================

The figures below come from ``signoff run`` of a configuration that holds
bias_gen alone with the corners of signoff/kisteer_drawn.toml (DRC, LVS, pex
and its rows), and from ``signoff extract signoff/kisteer_drawn.toml
bias_gen`` on the extracted layout (capacitance only).

================================  ==========
Figure                            bias_gen
================================  ==========
Area                              4864 um2
DRC errors in the kit's deck      0
LVS                               match
Wiring, all nets                  248 fF
Wiring on NB_TAIL                 40.3 fF
Wiring on NB_EF                   31.9 fF
Wiring on NB_LS                   90.0 fF
Wiring on pgate                   38.0 fF
================================  ==========

The schematic had estimated 30 fF on each gate line for its routes to the
core and the driver. Those loads are removed, because the drawn cell's own
wiring is now extracted, and the routes between the leaves will come from
the drawn top cell. NB_LS carries the most wiring, most of it from its gate
strips over M20's ground straps, which only adds to the delay that M20
gives it at wake-up.

5.1 Rows on bias_gen alone
~~~~~~~~~~~~~~~~~~~~~~~~~~

benches/bias_gen_alone.sp feeds the cell from a 50 uA reference with its
own supply and copies each gate line into a diode unit over its replica
switch, with its drain held at the line's own voltage, so that the copy
carries the line's current. The gate loads of the lines draw no current at
the operating point, so they are left out. With PDB low it reads each line's
voltage and the current of one unit on each line with its drain at 1 V. The
figures below are from the extracted layout, one run at each corner.

=====================  ======  =========  ========  =========  ========
Figure                 tt      slow_cold  slow_hot  fast_cold  fast_hot
=====================  ======  =========  ========  =========  ========
Line current (uA)      256.5   251.2      250.6     263.0      261.6
Line voltage (V)       0.971   1.029      1.085     0.876      0.917
Unit current, PD (nA)  0.0007  0.000002   0.077     0.00002    1.26
Line voltage, PD (uV)  0.002   0.00001    0.82      0.001      3.97
=====================  ======  =========  ========  =========  ========

The three lines read the same to the figures given. The macro's rise_fast
bench at tt gives the same rise, fall and delay on the drawn cell as on the
schematic with its estimated loads, within 0.05 ps.

5.2 Design failures
~~~~~~~~~~~~~~~~~~~

Symptom. LVS found IREF and NB_LS shorted to the substrate, and the cell was
128 um tall.

Cause. The loop over the two halves of M20 counted in a variable named
``half``, which the ``place`` helper of layout/common.tcl reads as the
vertical mirror sign, so every shape drawn after it was scaled by two in y.

Fix. The counter is renamed.

Symptom. LVS found PDB shorted to VCC.

Cause. The loop that draws the PMOS row's tracks reused ``y`` as its
variable, so the PDB route of M1 and M7 was drawn from the last track's
height and landed on the n-well tie under the VCC rail.

Fix. The loop variable is renamed.

5.3 Planted fault
~~~~~~~~~~~~~~~~~

tests/faults/tail_source_short.patch gives M8 three fingers instead of five
in the schematic and draws two of its units as dummies, so the patched cell
still passes LVS. On a patched copy, bias_gen_alone reads 151.0 to
158.2 uA on the tail line over the five corners, and the bias bench of the
switch reads 1.223 mA of fast-mode tail current at tt against the 1.7 mA of
bias_tail_fast.

6. Control driver
-----------------

6.1 Drawing
~~~~~~~~~~~

layout/ctrl_driver.tcl draws ctrl_driver in Magic, 76 um wide (x from -38
to 38 about the differential axis) and 107.8 um high, with y = 0 at its
bottom edge. The devices sit in rows, and every terminal leaves its device
on a Metal4 stub to a Metal3 track of its net in the channel above or below
its row. Nets that join distant channels run on Metal4 trunks between the
rows and the side edges. The script keeps every routing shape with its net and
stops before writing the GDS when two shapes of different nets on Metal3,
Metal4 or Metal5 come closer than 0.215 um.

From the bottom, the rows are the VCC rail, the PMOS row (MP0 and the PMOS
of the mode logic, each in its own guard ring tied to its source), the NMOS
row (MN0, MN0S, the replicas MRN and MRS, and the NMOS of the mode logic,
each under its PMOS partner so that their gate and drain stubs share a
column), the logic channel, the window divider, the loads, the reference
divider, the HBT row, the sink row (MEA, MLS, MEB), the switch row (MEAS,
MLSS, MLC, MEBS) and the GND rail.

The A half lies at x < 0 and the B half is its mirror image at x > 0: QA
and QB side by side on the axis, QFA and QFB (two kit devices each) outside
them, MEA and MEB, MEAS and MEBS, and the 27 um bleeds RBA and RBB at
x = -24.5 and 24.5. The mirrored MOS devices take their drain, gate and
source stubs on mirrored columns. RLA and RLB sit side by side on the axis
between two dummies of their own size. The window divider is one row of its
six units between two dummies, and the reference divider one row of its
twelve units between two dummies, both centred on the axis and chained by
alternate heads. The two dividers are separate rows of different units, so
their ratio is not common-centroid; only the units within each row are
matched to one another. The six dummies are in the schematic with every terminal on
GND, so LVS drops them.

The ports are labelled on metal in the top cell, as the following table
lists (centre of each label, in um).

==========  =======  ===============  ================================
Port        Layer    Label centre     Edge
==========  =======  ===============  ================================
SEL_A       Metal5   (-3.0, 107.5)    top, 1 um stub to the edge
SEL_B       Metal5   (3.0, 107.5)     top, 1 um stub to the edge
EN_TAIL     Metal3   (-12.0, 107.3)   top, above the GND rail
EN_FULL     Metal3   (-10.0, 107.3)   top, above the GND rail
GND         Metal3   (0.0, 104.85)    rail y 103.6 to 106.1, full width
CTRL        Metal3   (-37.675, 27.6)  left
PD          Metal3   (-37.675, 28.6)  left
ECO         Metal3   (-37.675, 29.6)  left
VCC         Metal3   (0.0, 2.45)      rail y 1.2 to 3.7, full width
PDB         Metal3   (-35.5, 0.4)     bottom, below the VCC rail
NB_EF       Metal3   (-34.5, 0.4)     bottom, below the VCC rail
NB_LS       Metal3   (35.5, 0.4)      bottom, below the VCC rail
==========  =======  ===============  ================================

The Metal3 pins of the top and bottom edges cross the rails on Metal4, so
each rail lies 1.2 um (VCC) and 1.7 um (GND) inside its edge.

6.2 Figures
~~~~~~~~~~~

The following table gives the figures of the drawing from
``signoff run build/driver/ctrl_driver.toml --only drc,lvs,pex`` (a private
configuration of this cell alone with the corners of kisteer_drawn.toml) and
from ``signoff extract`` of the same, capacitance only. A wiring figure is
the sum of every extracted capacitor on the net.

==============================  ===========
Figure                          ctrl_driver
==============================  ===========
Area (ctrl_driver.area_um2)     8193 um2
DRC errors in the kit's deck    0
LVS                             match
Wiring, whole cell              455.6 fF
Wiring on SEL_A                 27.2 fF
Wiring on SEL_B                 26.7 fF
Wiring on load_a                7.8 fF
Wiring on load_b                7.1 fF
Wiring on tail                  10.0 fF
Wiring on ctrl_n                14.4 fF
Wiring on window                7.3 fF
Wiring on reference             5.0 fF
==============================  ===========

SEL_A and SEL_B differ by 0.5 fF and couple to each other by 0.31 fF. The
A and B halves share one track in the channel above the HBT row (SEL_A left
of the axis, SEL_B right of it) and one in the channel above the sinks
(ef_source_a and ef_source_b). MLSS and MLC are single devices in the
switch row, and their stubs lie off the axis, so the halves are not exact
mirror images. load_a and load_b keep separate tracks, so that the planted
fault of section 6.5 can be drawn.

6.3 Rows on the driver alone
~~~~~~~~~~~~~~~~~~~~~~~~~~~~

benches/ctrl_driver_alone.sp loads SEL_A and SEL_B with the quad's bases,
four kit npn13G2 of one emitter in each of the four quad positions as
steer_quad draws them, their collectors held at 0.85 VCC less 0.9 V and
each side's tail drawn by a bench source of 2 mA (fast mode) or 1 mA
(economy mode). CTRL is driven from the corner's vctl through 50 ohm with a
30 ps edge, and each gate line comes from one diode unit over its replica
switch. The bench prints the settled swing in each mode and the skew of the
two crossings at each CTRL edge in both modes. A meas that fails leaves a
value that fails its row.

The following table gives the rows of signoff/kisteer_drawn.toml from
``signoff sim signoff/kisteer_drawn.toml ctrl_driver_alone`` at each corner
on the extracted driver, and at tt on the schematic, which has no wire
loads. The skew is the worse of the two modes.

==============================  ======  =========  ========  =========  ========  ===========
Row (limit)                     tt      slow_cold  slow_hot  fast_cold  fast_hot  tt, schem.
==============================  ======  =========  ========  =========  ========  ===========
Swing, fast (0.2 to 0.3 V)      0.249   0.262      0.237     0.235      0.229     0.249
Swing, economy (0.2 to 0.3 V)   0.249   0.262      0.238     0.235      0.229     0.249
Skew, CTRL rising (10 ps)       5.03    4.97       6.01      4.44       5.11      3.34
Skew, CTRL falling (10 ps)      1.70    2.52       2.49      0.88       0.94      0.63
==============================  ======  =========  ========  =========  ========  ===========

The drawing adds 1.7 ps of skew on CTRL rising and 1.1 ps on CTRL falling at
tt against the schematic.

The macro's rise_fast bench at tt (``signoff sim signoff/kisteer.toml
rise_fast --corner tt``) gives the following figures with the drawn driver
and with the first cut's schematic of the driver, which carried the
estimated wire loads. Every other cell is the same in both runs (cb_pairs
spliced, steer_quad drawn, base_bias and bias_gen as schematics).

==================================  ==============  ====================
Figure, every edge (rise_fast)      Drawn driver    Estimated wire loads
==================================  ==============  ====================
Envelope rise (ps)                  39.1 to 44.9    38.7 to 44.2
Envelope fall (ps)                  40.4 to 43.4    38.3 to 44.4
Delay from CTRL (ps)                78.7 to 93.2    71.7 to 87.2
Steering skew (ps)                  1.9 to 4.9      0.3 to 4.9
Isolation 500 ps into a train (dB)  34.4            34.5
==================================  ==============  ====================

The drawn driver adds 6 to 7 ps of delay. Its ctrl_n carries 14.4 fF of
wiring against the 5 fF estimated.

6.4 Design failures of the drawing
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

6.4.1 Vias without a cut
^^^^^^^^^^^^^^^^^^^^^^^^

Symptom. The GDS held no Via2 or Via3 where the script had drawn a via as a
0.2 um square, at the emitters of the HBT row for one.

Fix. Vias are drawn as 0.3 um squares, and Via2 on a 0.2 um device column
as 0.2 by 0.4 um. A via3 that starts a stub on a via2 is moved 0.45 um
towards the track, so that no two vias share a place.

6.4.2 Tracks reduced to their last pad
^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^

Symptom. LVS found 97 nets in the layout against 31 in the schematic, and
no gate on CTRL, ECO or PD.

Cause. The script kept the points that reach each track under one key per
channel, so each net's points were taken pairwise as other nets, and each
track was drawn only as its last stub's pad.

Fix. The points are kept under the channel and the net together.

6.4.3 Gate ends of the PMOS
^^^^^^^^^^^^^^^^^^^^^^^^^^^

Symptom. DRC found 13 of pSD.i and pSD.i1 at the lower gate end of every
PMOS.

Cause. The PMOS were generated with a gate contact on the upper end only.

Fix. The PMOS are generated with gate contacts on both ends, which clears
the rule, and the guard ring is tied to the source stub below the device.

6.4.4 Small Metal2 at gate contacts and bleed heads
^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^

Symptom. DRC found 100 of M2.d (area under 0.144 um2) at the gate contacts
and at the heads of RBA and RBB.

Fix. A Metal2 bar 0.3 um high joins the gate contacts of each end of a
device, and the bleed heads get a 0.6 by 0.4 um Metal2 pad.

6.4.5 Logic row far from a substrate tie
^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^

Symptom. DRC found 12 of LU.b in the NMOS row, more than 20 um from any
substrate tie.

Fix. The GND track is the lowest of the logic channel, and four substrate
ties lie under it.

6.5 Planted fault
~~~~~~~~~~~~~~~~~

tests/faults/follower_base_copied.patch gives QFB the base of QFA (load_a)
in the schematic and in the drawing alike, so LVS matches and the benches
run the slip. With the patch applied to a copy of the tree and built by
``make netlist layout``, ``signoff sim signoff/kisteer.toml isolation
--corner tt`` on the drawn driver gave 2.96 dB against the row's 25 dB, and
2.05 dB with mismatch.

7. base_bias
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

7.1 Ports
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

7.2 Figures
~~~~~~~~~~~

The following table gives the figures of the drawn cell, from ``signoff run
signoff/kisteer_drawn.toml --only drc,lvs`` and ``signoff extract
signoff/kisteer_drawn.toml base_bias`` (capacitance only).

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

7.3 Design failures
~~~~~~~~~~~~~~~~~~~

7.3.1 Two R2 units shorted to VB
""""""""""""""""""""""""""""""""

Symptom. LVS found R2 as 32.8 um of rppd against 49.2 um in the schematic.

Cause. The generator puts Via1 and a Metal2 pad on each resistor head by
default. The VB bus on Metal2 crossed the lower heads of two R2 units at the
height of their pads and joined both to VB.

Fix. Both resistor kinds are generated with ``vias 0``, and Via1 is placed
only on the heads that are meant to connect.

7.3.2 Small metal at the heads and gate contacts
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

7.3.3 TopMetal1 notches at the capacitors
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

8. Top cell
-----------

layout/kisteer_active.tcl reads the five leaves' GDS and places them in
kisteer_active, stacked on the differential axis, and draws every route
between them by hand. The matching networks stay outside the cell. The
following table gives the floorplan, from the top edge down, in the top
cell's coordinates (cb_pairs centred on the origin).

===========  ===================  ============================================
Cell         Rows of y            Reason
===========  ===================  ============================================
base_bias    39.4 to 154.6 um     VB pin on cb_pairs's VB line, VCC rails abut
cb_pairs     -39.4 to 39.4 um     RF pins straight out of its sides
steer_quad   -86.1 to -40.4 um    Row B faces pair B, 1 um below cb_pairs
ctrl_driver  -197.9 to -90.1 um   SEL_A and SEL_B straight up into the quad
bias_gen     -269.9 to -205.9 um  CMOS side, IREF at the bottom edge
===========  ===================  ============================================

The macro is 100 um wide and 432 um tall, 43200 um2 from the sign-off of the
drawn cells (lvs). The RF pins lie on the left (P) and right (N) edges beside
cb_pairs: RFIN on Metal5 6 um wide, straight out from the Cp input plates
over 22.8 um, and CA and CB on Metal2, straight on from the collector bars
over 23.5 um. CTRL, ECO and PD leave the driver's left edge on Metal3, more
than 140 um below the RF pins, and IREF leaves at the bottom edge. VCC runs
down the left edge and GND down the right edge on 4 um of TopMetal2, each
leaf's Metal3 rails carried out to its strap, and GND also along the top edge
and down the axis to cb_pairs's ground bridge. Each supply has its pins at
the top and bottom edges.

The emitter stubs run on TopMetal2, the only layer free over cb_pairs. Pair
B's stub comes straight down from its own emitter strap to row B of the quad.
Pair A's stub runs just outside pair B's plate and the quad's rows, 30.5 to
32.5 um from the axis, and meets row A's collector bar, which runs on past
the rows. SEL_A and SEL_B rise from the driver on Metal5 and TopMetal1 as a
mirrored pair 3 um each side of the axis. The enables jog on Metal3 in the
4 um gap between the driver and the quad. NB_EF, NB_LS and PDB drop on Metal3
in the 8 um gap between the driver and bias_gen to Metal4 tracks of their
own. NB_TAIL and PDB climb Metal4 channels on the left, to the quad and to
base_bias, and IREF climbs the right channel to the quad's trickle sinks.

The following table gives the route budgets that the routes bench of the
drawn configuration reads from the extracted top at tt (tcl/routes.tcl, the
top's net less what each leaf carries alone), and the inductances of
layout/kisteer_active.splice.

================================  ===============  ============  ======
Route                             Figure           Budget        Status
================================  ===============  ============  ======
EA_P, EA_N emitter route          4.945, 4.940 fF  at most 5 fF  met
EB_P, EB_N emitter route          1.392, 1.392 fF  at most 5 fF  met
P against N                       0.005 fF         within 1 fF   met
A against B                       3.553 fF         within 1 fF   unmet
SEL_A against SEL_B, whole net    0.879 fF         within 2 fF   met
RFIN pin to the Cp plates         11.3 pH          at most 15    met
CA and CB pins to the collectors  17 pH            stated
VB, decoupling to pin             21 um, 21 pH     stated
VB, pin to pair A's resistor      5 um, 5 pH       stated
VB, pin to pair B's resistor      73 um, 73 pH     stated
================================  ===============  ============  ======

Pair A's route is about 55 um longer than pair B's, because pair A's
emitter lies a pair height farther from the quad. Three layouts of the stubs
were run, and none met both the 5 fF and the 1 fF rows without running one
emitter's stub over the other's (attempt notes on the emitter route
balance). The drawn one keeps each stub off the other emitter's metal.

The script writes the LEF abstract with the GDS (``lef write -hide``), each
pin with its direction and use on its own metal at the edge, and the rest of
the metal as obstructions. ``make views`` also draws
doc/kisteer_active_layout.png (layout/picture.py).

8.1 Design failures
~~~~~~~~~~~~~~~~~~~

8.1.1 Via stacks without a TopVia2
""""""""""""""""""""""""""""""""""

Symptom. LVS of steer_quad found each collector port one device short, and
the port on a floating TopMetal2 pad.

Cause. The via helper drew TopVia2 as a 1 um square. Magic places a 0.9 um
TopVia2 cut only where the via area leaves 0.5 um of border, so a square
under 1.9 um has no cut.

Fix. TopVia2 areas are 2 um squares in layout/common.tcl's via stack.

8.1.2 Enable pad beside the switch columns
""""""""""""""""""""""""""""""""""""""""""

Symptom. DRC of steer_quad found Metal1 and Metal2 spacing errors at the
EN_FULL via.

Cause. The via's pads were 0.5 um wide, between source and drain columns
0.83 um apart.

Fix. The pads are 0.2 um wide, the width of the line they join.

8.1.3 Via3 end caps in the bias line drops
""""""""""""""""""""""""""""""""""""""""""

Symptom. DRC of kisteer_active found Via3 end-cap enclosure errors where the
lines from bias_gen meet their tracks.

Cause. The Metal3 drop stopped at the track's centre line, flush with the
via's far edge, whenever the drop ran upwards.

Fix. Each drop runs 0.3 um past its via at both ends.
