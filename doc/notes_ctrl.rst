.. ===========================================================================
.. notes_ctrl.rst           Control driver design notes
.. ===========================================================================

Control driver design notes
===========================

1. Design
---------

ctrl_driver turns the 2.5 V CMOS input CTRL into the two steering levels
SEL_A and SEL_B through a single CMOS stage. The receiver (MP0, MN0) on VCC
inverts CTRL into ctrl_n, which swings from near ground to VCC. A divider of
six equal rppd units from VCC to ctrl_n, one above the node window and five
below it, scales that swing into the top sixth of VCC. A second divider of
twelve larger units, one above the node reference and eleven below it over
replicas of the receiver's pull-down, holds reference at the value that
window takes with ctrl_n at half its swing. The switch point therefore sits
at the receiver's 50 percent point, and the receiver's own rising and falling
edges set the timing of both directions.

QA and QB, a current-mode pair of npn13G2, compare window with reference and
steer ILS (four sink units on NB_LS, 1 mA) between the loads RLA and RLB to
VCC. Two npn13G2 emitter followers, each with a sink of four units on NB_EF,
give SEL_A and SEL_B one VBE below load_a and load_b. CTRL = 0 puts window at
VCC, so QB carries ILS, load_a stays at VCC and port A is selected.

The two levels are complementary by construction, because the load
currents always add up to ILS, and the pair never lets both levels fall
together. The window is 0.32 to 0.40 V wide over the corners (VCC / 6 less a
sixth of the receiver's low level), 0.36 V at tt, which switches the pair
fully with margin at 125 C. Its top is VCC, so neither base of the pair rises above VCC, and the
off device of the pair sees at most VBE plus half the window. The shared
emitter node (tail) follows the higher base and moves by half the window on
each edge. Any capacitance on that node turns the move into a common-mode
current through both loads, which skews the two levels (design-review case
R4). The cascode MLC keeps the 16-finger drain of the sink MLS off the tail
node. Its gate (cascode_gate) is a tap of the reference divider at 0.75 VCC.

In power-down every current of the block is cut at its source by PDB. MN0S
cuts the window divider at the receiver's source, MRS cuts the reference
divider, and MLSS, MEAS and MEBS cut ILS and the follower sinks. With the
dividers cut, window, reference, cascode_gate and ctrl_n rise to VCC through
their resistors, whatever level CTRL has, and the pair's bases sit at VCC
with no current. The mode logic is that of the first cut: three stages of
sg13_hv CMOS on VCC give EN_TAIL and PDB as not PD, and EN_FULL as not PD and
not ECO. Every source switch is four replica switches (w=24u l=0.45u ng=4),
matching the 6 um replica under the gate-line diode.

2. Devices
----------

The sizes below are those of the schematic. Every MOS device has the
minimum length of its type (0.45 um NMOS, 0.4 um PMOS).

===========================  ======================  ========================================================
Devices                      Size                    Reason
===========================  ======================  ========================================================
MP0, MN0 (receiver)          5.2u ng=2, 10.5u        21 to 40 fF at CTRL, ratio centres the A and B widths over the corners
MN0S (receiver source)       40u ng=8, on PDB        cuts the window current, low fixed resistance
RW0 to RW5 (window)          rppd 2u by 1.8u         267 ohm units, window of 0.32 to 0.40 V behind 222 ohm
RR0 to RR11 (reference)      rppd 1u by 7.5u         2 kohm units, 1.8 kohm Thevenin
MRN, MRS (replicas)          0.7u, 2.7u              MN0 and MN0S at 1/15, reference at half swing
QA, QB (pair)                npn13G2 Nx=1            1 mA, smallest emitter, least capacitance on tail
MLC (cascode)                12u ng=2                hides MLS from tail, leaves MLS 0.30 V or more
MLS, MLSS (ILS, switch)      96u ng=16, 24u ng=4     four units, four replica switches
RLA, RLB (RLS)               rppd 4u by 3.9u         269 ohm, swing of 0.25 V at tt with ILS of 0.93 mA
QFA, QFB (followers)         npn13G2 Nx=2            VBE 0.85 V at 1 mA
MEA, MEB, MEAS, MEBS         96u ng=16, 24u ng=4     four units, four replica switches
Mode logic                   1u/2u to 6u/12u         small receivers, buffers for the switches
===========================  ======================  ========================================================

The replicas follow the receiver's low level, which is 0.25 to 0.54 V
because ctrl_n sinks the window current through MN0 and MN0S. Their scale of
1/15 is the ratio of the two unit resistors (2 kohm against 267 ohm) times
two for the half swing. Reference then sits within 3 mV (1 percent of the
window) of the window's midpoint at tt, slow_cold and fast_hot. The block
is drawn (layout notes, section 6), so its schematic carries no
estimated wire loads, and the benches of the switch run its extraction. The
first cut estimated 10 fF on each load node, 5 fF on ctrl_n, window,
reference and tail, and 20 fF on SEL_A and SEL_B.

3. Simulated figures
--------------------

The figures below come from `signoff sim` on the schematic netlist with the
first cut's estimated wire loads, before the block was drawn; the driver's
own rows on its extraction are in the layout notes, section 6.3. The
skew bench loads the driver with the steer_quad schematic, holds its emitter
nodes at 0.85 VCC minus 0.9 V, and feeds each gate line from one diode unit
over its replica switch at 250 uA. The delays of the skew bench run from
CTRL at the driver's pin, at half its own swing, to the mean of the SEL_A and
SEL_B crossings. The direction difference is that of the two CTRL edges, so
the widths of wavelets on ports A and B differ by about twice this figure.

======================================  =======  =========  ========  ========  =========
Figure (skew)                           tt       slow_cold  fast_hot  slow_hot  fast_cold
======================================  =======  =========  ========  ========  =========
SEL high level (V)                      1.651    1.464      1.870     1.591     1.732
SEL swing (V)                           0.249    0.262      0.230     0.238     0.235
Skew, CTRL rising (ps)                  4.7      4.7        4.9       5.5       4.2
Skew, CTRL falling (ps)                 0.3      0.9        0.2       0.8       0.2
Delay to crossing, CTRL rising (ps)     38.8     39.4       40.6      47.7      32.9
Delay to crossing, CTRL falling (ps)    39.2     44.1       35.7      50.5      31.1
Rising less falling (ps)                -0.5     -4.7       4.9       -2.8      1.8
Pair VCE, edges included (V)            1.092    1.157      0.983     0.981     1.158
Follower VCE, edges included (V)        1.108    1.185      0.993     1.035     1.146
======================================  =======  =========  ========  ========  =========

The skew bench prints the rising-less-falling figure as its magnitude,
direction_ps. The macro benches give the following figures with this
driver. The delay is rise_fast.delay_ps and rise_eco.delay_ps for each of
the five edges, the first from the static state with CTRL rising, then the
train, whose edges alternate falling and rising. The train balance is the
mean delay of the two rising train edges less that of the two falling ones.

======================================  ===========  ===========  ===========  ===========  ===========
Figure                                  tt           slow_cold    fast_hot     slow_hot     fast_cold
======================================  ===========  ===========  ===========  ===========  ===========
Fast delay, first edge (ps)             90.6         95.3         79.6         98.8         74.1
Fast delay, train (ps)                  70.3-77.0    70.6-79.6    69.6-80.2    89.3-97.3    57.9-63.5
Fast train balance (ps)                 -2.0         -4.7         5.6          -3.2         -0.7
Fast rise, every edge (ps)              39.3-53.0    39.9-54.5    42.0-53.1    45.1-57.2    37.5-51.7
Economy delay, first edge (ps)          118.1        136.4        111.7        136.8        99.3
Economy delay, train (ps)               81.0-87.6    80.3-90.2    81.5-92.1    103.6-111.1  63.6-72.0
Economy train balance (ps)              -1.9         -4.6         5.8          -3.1         3.4
Economy rise, every edge (ps)           44.5-56.4    43.8-57.2    53.6-55.9    62.5-73.2    38.0-51.4
Supply, fast, CTRL low (mA)             8.44         7.97         8.86         8.03         8.89
Power-down supply at 125 C (uA)         3.01         3.11         3.14         3.11         3.14
Largest VCE at 2.625 V, vce bench (V)   1.271        1.284        1.261        1.284        1.261
Wavelet contrast, lowest (dB)           29.8         29.6         29.1         27.4         31.5
Wake-up (ns)                            5.14         5.23         5.29         6.16         4.44
======================================  ===========  ===========  ===========  ===========  ===========

The vce row runs at 2.625 V, so slow_cold and slow_hot share their runs at
-40 and 125 C, and so do fast_hot and fast_cold. The vce bench of the macro
does not probe the new pair. The driver_vce row of the skew bench at 2.625 V
gives at most 1.186 V for QA and QB (ss, -40 C). Scratch runs of the macro
from the power-down operating point at 2.625 V, -40 and 125 C, with tt, ss
and ff devices, PD released with CTRL at 0 and at 1 and the first opposite
edge 25 ns later, gave at most 1.188 V on the pair (ss, -40 C). sparam and
isolation ran at tt, slow_cold and slow_hot and meet their rows (gain at
least 0.90 dB, isolation with mismatch at least 43.9 dB).

With CTRL high the window divider draws 1.36 mA more at tt (9.80 mA in fast
mode) and 1.61 mA more at fast_cold (10.50 mA), from scratch runs of the
macro. The supply bench holds CTRL low. In power-down the block draws the
same with CTRL at 0 and at 1, because MN0S cuts the divider. Scratch
operating points of the macro in power-down at 2.625 V, -40, 27 and 125 C,
with tt, ss and ff devices, converged without rshunt, and every node of the
block was set. The stack nodes receiver_source and ls_source sit between two
off devices and are held by their leakage, and tail sits one leakage VBE
below VCC. At ss and -40 C the solver warned of a singular matrix at nodes
of the reference divider, which carries no current in power-down, before it
converged.

The CTRL input capacitance is 21 fF with CTRL low, 40 fF at mid-swing and
32 fF with CTRL high (tt, 1 GHz, scratch AC run). A run of the skew bench at
tt with 8 mismatch seeds gave a direction difference of 0.4 to 2.0 ps and a
skew of at most 5.4 ps. The skew bench at fast_hot with 2.375 V, where vctl
equals VCC, gave a direction difference of 1.6 ps.

At wake-up, ILS reaches 50 and 90 percent after the tail current at tt,
slow_cold and fast_hot, -40 and 125 C, 2.625 V (scratch runs of the macro).
Its first 10 percent comes up to 85 ps before the tail's at 125 C, set by
NB_LS against NB_TAIL in bias_gen. The first cut's driver showed 170 to 200
ps there.

4. Design failures
------------------

4.1 Skew of 13 to 14 ps from the sink's drain
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

Symptom. The first version of the pair, with MLS straight on the tail,
gave 13 to 14 ps of skew on CTRL rising and 3 to 7 ps on CTRL falling at
the five corners.

Cause. The tail node follows the higher base, so it falls by half the window
when window falls. The drain of MLS (96u in 16 fingers) gives back its
charge during that fall, and both loads see less current, so load_a, driven
only through the tail, lags load_b. With an ideal current source in place of
MLS the skew fell to 0.9 ps.

Fix. The cascode MLC (12u) on a tap of the reference divider holds the drain
of MLS still. A 24u cascode gave 5 to 6 ps, 12u gives 4 to 5 ps, and 6u left
MLS with 0.15 V of drain voltage at slow_cold.

Run. skew at the five corners, 4.2 to 5.5 ps.

4.2 Direction difference of up to 17 ps from a switch in the window divider
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

Symptom. With the power-down switch between the window divider and ctrl_n,
CTRL rising took -1.5 to 17 ps longer than CTRL falling. Without the receiver's
share, the pair and followers alone took 8 to 12 ps longer on CTRL rising at
every corner.

Cause. The switch's gate sat at VCC and its source at ctrl_n, so its
resistance rose as ctrl_n rose. The window was not linear in ctrl_n, and it
crossed reference with ctrl_n below half its swing.

Fix. The switch moved into the source of the receiver's NMOS (MN0S), where
its gate drive is fixed, and the divider runs straight to ctrl_n. The pair
and followers then added -1 to -4 ps. The reference divider's replicas follow
MN0 and MN0S.

Run. Scratch runs of the skew bench at the five corners.

4.3 Direction difference of 6 ps where the control level differs from VCC
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

Symptom. With 500 ohm divider units, the two directions differed by -6.0 ps
at slow_cold and 6.1 ps at fast_hot, and by under 1.1 ps at both corners
with vctl set equal to VCC.

Cause. The slow corners take vctl at 2.625 V against 2.375 V of VCC, and the
fast corners the reverse. The receiver switches at a fraction of VCC (about
1.30 to 1.44 V over the corners) while the delay is taken from CTRL at half
of vctl, and its NMOS is driven by vctl while its PMOS is driven by VCC.

Fix. The divider units were cut from 500 to 267 ohm, so the window current,
which does not depend on vctl, takes a larger share of the receiver's falling
edge, and the receiver's ratio (4.5u against 10.5u) centres the result. A
receiver of other ratios alone moved the spread but did not narrow it, and
1 kohm units widened it to 14 ps.

Run. skew at the five corners, -4.7 to 4.9 ps (CTRL rising less falling).

4.4 Swing of 0.21 to 0.24 V
~~~~~~~~~~~~~~~~~~~~~~~~~~~

Symptom. With RLS at 250 ohm the swing was 0.214 to 0.242 V.

Cause. The cascode leaves MLS with 0.3 to 0.6 V of drain voltage against
about 0.8 V on its gate-line diode, so ILS is 0.86 to 0.97 mA.

Fix. RLS is 269 ohm.

Run. skew at the five corners, 0.230 to 0.265 V.

4.5 First cut
~~~~~~~~~~~~~

The first cut used a receiver, a split into an inverter and a pass gate, a
latch of cross-coupled NAND gates and an NMOS level-shift pair. Its skew was
held under 4.5 ps by the latch, after versions with complementary gates gave
40 to 55 ps (the pair's tail fell by 0.7 V while both gates crossed
mid-supply). Its delay from CTRL to the SEL crossing was 217 to 422 ps, and
the two directions differed by up to 48 ps at slow_hot, because every
sg13_hv stage costs about 100 ps there and the latch is not symmetric in
time. That chain is replaced by the design of section 1.

4.6 Isolated wavelets of A and B part by 11 to 12 ps at the corners
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

Symptom. The isolated bench on the drawn core gives a width difference of
2.8 ps at tt, but 12.2 ps at slow_cold (A shorter) and 9.6 ps at fast_hot
(A longer), against the project row of 10 ps.

Cause. The A width less the B width is twice the CTRL-rising delay less the
CTRL-falling delay. The receiver switches at a fixed fraction of VCC, while
CTRL crosses its own midpoint at half the control level, which is 0.25 V
away from VCC at the slow and fast corners and of opposite sign between
them. Temperature adds 5 to 8 ps towards positive at 125 C. The spread from
slow_cold to fast_hot is 22 ps, so no centring brings both within 10 ps.

Fix. None that holds at every corner without the control level on chip. Three
receiver ratios were run on the isolated bench, each at tt, slow_cold and
fast_hot (fast_cold and slow_hot for the first), and the one with the lowest
worst case is kept. The following table lists them.

==================  =========  ==========  ==========  ===========
MP0                 tt         slow_cold   fast_hot    worst
==================  =========  ==========  ==========  ===========
4.5u ng=2           -2.8 ps    -12.2 ps    +9.6 ps     12.2 ps
6.5u ng=2           +1.1 ps    -8.6 ps     +13.3 ps    13.3 ps
5.2u ng=2 (kept)    -1.5 ps    -10.8 ps    +11.0 ps    11.0 ps
==================  =========  ==========  ==========  ===========

Run. signoff sim of the isolated bench on the drawn core, fast and economy
mode, the worst of the two given. The row stays unmet with 11.0 ps and is
listed in signoff/pending. A receiver that tracks the control level needs
that level as a pin or a detector of CTRL's own high level.

A threshold that crosses CTRL's midpoint off by dV moves each CTRL edge by
dV / vctl times 37.5 ps, and the width difference by four times that, so
about 60 ps per volt. The receiver's share of VCC puts dV near 0.125 V at
the slow and fast corners (7.5 ps), and temperature adds about 3 ps. A
receiver with a fixed threshold, a differential sg13_hv pair against a
reference of about 1.25 V, would halve the supply term, if the reference
held within about 2 percent over process and temperature, which needs a
bandgap reference with its own start-up and stability runs. It would also
replace the inverter chain on the main supply that the specification's
block list names, so it was not built.

A receiver of two inverters, in which each edge passes once through a
pull-up and once through a pull-down, was run once at tt and at the two
extreme corners (scratch copies of the isolated bench, the first stage at
the present receiver's size, the second at twice it, the current-mode
pair's inputs swapped for the polarity). The first stage's sg13_hv PMOS
took 151 ps to raise the second stage's gates at tt (driver alone), and
the width difference grew to 226 ps at tt and 286 ps at slow_cold. A first
stage strong enough to balance it would load CTRL several times more, so
this was not pursued.

A receiver 1.5 times as strong (MN0 15.8u ng=2, MN0S 60u, replicas to
match) narrowed the spread from slow_cold to fast_hot to 19.5 ps, but moved
tt to -9.5 ps. With MP0 then raised to 14u ng=4 to recentre it, tt read
-1.0 ps and slow_cold -10.0 ps, and the operating point of the isolated
bench failed at fast_hot (timestep too small). Neither was kept, because
the first misses at slow_cold and the second leaves no margin and does not
converge at one corner.

4.7 Quad forward bias of 0.55 V at wake-up
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

With PD released at -40 C and 2.625 V, both steering levels rose from
their power-down level of 1.87 V to 1.98 V about 2.6 ns after PD fell,
while the emitter nodes sat at 1.48 V, so every quad device saw 0.55 V of
forward VBC before the tail conducted. The followers carried only their
1 uA trickle then, and the rise of NB_EF coupled through the gate-drain
capacitance of the 96 um sinks MEA and MEB into SEL_A and SEL_B, which
only the trickle could discharge. The sinks themselves conduct only once
NB_EF passes threshold, and NB_EF and NB_TAIL start together from equal
250 uA diodes.

A 15 kohm rppd bleed from each steering level to its sink's switched
source (RBA, RBB) now conducts as soon as PDB rises, ahead of NB_EF and
NB_TAIL, so each follower carries about 0.1 mA (the steering level over
15 kohm) before the tail conducts. It is cut with the sinks in power-down, so the
power-down current is unchanged, and it adds about 0.12 mA in the awake
states. The vce bench prints the largest forward VBC of the quad and CB
devices over power-down exit, the train and both mode changes, on each
pair's common mode (vbc_quad_v, vbc_cb_v), beside the peaks with the
carrier (vbc_quad_peak_v, vbc_cb_peak_v), which add its differential swing.

4.8 A and B widths parted by the drawn receiver load
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

Symptom. With the whole macro drawn and extracted, the isolated bench gave
port B's fast wavelet 8.2 ps longer than port A's at tt, 18.7 ps at
slow_cold, and port A's 6.7 ps longer at fast_hot. wavelet_offset_fast read
-35.14 ps for port A at slow_cold, outside its -35 to -5 ps band (sign-off
run of .ci/run on a clean clone).

Cause. The drawn ctrl_n carries 14.4 fF of wiring, where the first cut
estimated 5 fF, and MP0 pulls it up alone, so the CTRL falling edge, which
deselects port B, came 4 ps later than the rising edge at tt. Section 4.6
had centred the corners' spread on the estimated load.

Fix. MP0 is 7.5 um (two fingers of 3.75 um) where it was 5.2 um, which
centres the spread again. On scratch copies of the spliced macro with MP0
changed alone, the isolated bench gave the following widths of B less A,
fast mode.

======  =========  =========
MP0     tt         slow_cold
======  =========  =========
5.2 um  8.23 ps    18.71 ps
6.5 um  4.55 ps    15.17 ps
7.5 um  2.10 ps    12.81 ps
======  =========  =========

At 7.5 um port A's offset at slow_cold is -32.06 ps in the scratch run and
-32.34 ps in the sign-off run of the drawn macro, whose width differences
are 13.16 ps at slow_cold and 12.86 ps at fast_hot. The width difference
stays out of reach for the reason of section 4.6.

5. Open items
-------------

Isolated wavelets of A and B differ by up to 13.16 ps at slow_cold and
12.86 ps at fast_hot on the drawn macro (sections 4.6 and 4.8; sign-off
run of .ci/run on a clean clone).

In power-down the followers keep SEL_A and SEL_B one leakage VBE below VCC,
held there by the trickle sinks in steer_quad.

The skew bench was run with the steer_quad schematic as the load, and with
8 mismatch seeds at tt only. No skewed process corner (sf, fs) was run.
