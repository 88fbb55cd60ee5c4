Control driver design notes
===========================

1. Design
---------

ctrl_driver turns the 2.5 V CMOS input CTRL into the two steering levels
SEL_A and SEL_B. A receiver inverter on VCC restores the level from the
control domain. Its output splits into an inverter (to ctrl_i) and an
always-on pass gate (to ctrl_t), so both complementary paths are one stage
deep. The two paths drive a latch of two cross-coupled NAND gates, whose
outputs gate_a and gate_b drive the gates of an NMOS differential pair. The
pair steers ILS (four sink units on NB_LS, 1 mA) between two rppd loads RLS of
250 ohm to VCC. Two npn13G2 emitter followers, each with a sink of four units
on NB_EF, give SEL_A and SEL_B one VBE below those nodes. CTRL = 0 leaves
load_a at VCC, so SEL_A is high and port A is selected.

The two levels are complementary by construction, since the load currents
always add up to ILS. What skews them is the tail node of the pair. The
16-finger ILS sink puts most of the tail capacitance there, and any slope of
the tail voltage while the pair crosses adds a common-mode current to both
loads, so one level crosses early and the other late (design-review finding
R4). With plain complementary gates crossing at mid-supply, both pair devices
turn nearly off and the tail falls by about 0.7 V. The NAND latch prevents
that. A gate can only fall once the other gate is high, so the pair always
crosses with both gates near VCC and the tail moves by under 0.2 V. The pass
gate matches the inverter only roughly, and the latch absorbs the difference
because its output order does not depend on which input arrives first. The
width of the cross-coupled NMOS (5 um against 8 um) sets how long the falling
gate waits and trims the remaining skew.

The mode logic is three stages of sg13_hv CMOS on VCC for every output:
EN_TAIL and PDB are not PD, and EN_FULL is not PD and not ECO. Every current
sink has its source switch on PDB. Each switch is four replica switches
(w=24u l=0.45u ng=4), matching the 6 um replica under the gate-line diode.

2. Devices
----------

The sizes below are those of the schematic. Every MOS device has the
minimum length of its type (0.45 um NMOS, 0.4 um PMOS).

===========================  ======================  ===========================
Devices                      Size                    Reason
===========================  ======================  ===========================
MP0, MN0 (receiver)          10u ng=2, 5u            one stage to the latch, 22 to 32 fF at CTRL
MP1, MN1 (split inverter)    8u ng=2, 6u             arrives with the pass gate
MTP, MTN (pass gate)         8u ng=2, 4u             stands in for one inverter
MPGA, MPGB (NAND pull-up)    16u ng=4                gate edges of 70 to 105 ps at tt
MNGA, MNGB (NAND input)      8u ng=2                 fast fall once enabled
MNXA, MNXB (NAND cross)      5u ng=2                 sets the wait of the falling gate
MPXA, MPXB (NAND cross)      1u                      completes the gates, holds only
MDA, MDB (pair)              10u ng=2                keeps MLS saturated at slow_hot
RLA, RLB (RLS)               rppd 4u by 3.6u         250 ohm
MLS, MLSS (ILS, switch)      96u ng=16, 24u ng=4     four units, four replica switches
QFA, QFB (followers)         npn13G2 Nx=2            VBE 0.85 V at 1 mA
MEA, MEB, MEAS, MEBS         96u ng=16, 24u ng=4     four units, four replica switches
Mode logic                   1u/2u to 6u/12u         small receivers, buffers for the switches
===========================  ======================  ===========================

Wire loads are estimated with cparasitic: 10 fF on each load node, 5 fF on
each pair gate and on the tail, and 20 fF on SEL_A and SEL_B for the route to
the quad.

3. Simulated figures
--------------------

The figures below come from the schematic netlist in the skew testbench,
with a steering quad of the planned devices as the load, its emitter nodes
held at 0.85 VCC minus 0.9 V, and each gate line from one diode unit over its
replica switch fed by 250 uA. CTRL comes through 50 ohm with a 30 ps edge.
The supply current is the current into the VCC pin of ctrl_driver alone.

======================================  =======  =========  ========  ========  =========
Figure                                  tt       slow_cold  fast_hot  slow_hot  fast_cold
======================================  =======  =========  ========  ========  =========
SEL high level (V)                      1.652    1.464      1.873     1.598     1.732
SEL swing (V)                           0.247    0.261      0.230     0.262     0.234
Skew, CTRL rising (ps)                  4.3      4.0        3.1       1.0       4.5
Skew, CTRL falling (ps)                 3.0      4.1        0.9       2.7       4.5
Delay to crossing, CTRL rising (ps)     276      275        313       374       222
Delay to crossing, CTRL falling (ps)    294      318        296       422       217
SEL 10-90 edges (ps)                    52-54    49-60      60-66     83-102    33-52
Follower VCE, low state (V)             1.095    1.173      0.982     1.039     1.126
Supply current, awake (mA)              3.12     3.04       3.17      3.03      3.24
======================================  =======  =========  ========  ========  =========

At 2.625 V and -40 C the largest follower VCE, transients included, is 1.18 V
(tt), 1.21 V (ss) and 1.14 V (ff). In power-down the block draws 0.25 uA at
tt and 27 C, EN_TAIL, EN_FULL and PDB sit at ground, and SEL_A and SEL_B float
to 1.91 V. After PD falls, EN_FULL, EN_TAIL and PDB reach 90 percent in 0.57,
0.71 and 0.80 ns at tt, so the ILS switch closes last.

4. Design failures
------------------

4.1 Skew of 40 to 55 ps with complementary gates
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

Symptom. With balanced final inverters and cross-coupled keepers on the pair
gates, the skew was 40 and 55 ps at tt, and the rising level took up to
140 ps (10-90).

Cause. The gates crossed at mid-supply, where both pair devices are nearly
off. The tail fell from 1.09 V to 0.41 V, the sink left saturation, and the
tail capacitance fed a common-mode current into both loads during the edge.

Fix. The final stage became a latch of cross-coupled NAND gates, so the
rising gate leads and the falling gate waits for it, and the pair crosses
with both gates near VCC.

Run. Latch versions gave 3.7 to 15 ps at tt, depending on sizes, before the
sizes of section 2 were reached. The schematic gives at most 4.5 ps at the
five corners.

4.2 Delay of 840 ps through the first chain
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

Symptom. A receiver of 1u and 3u followed by three stages took 840 ps from
CTRL to the crossing at tt, 265 ps of it in the receiver.

Cause. An sg13_hv inverter takes about 75 ps at a fanout of one and 115 to
165 ps at a fanout of three, and the receiver drove a fanout near nine.

Fix. The chain is three levels (receiver, split, latch) with the receiver at
5u and 10u. The input load is still 32 fF at most, under 2 ps behind 50 ohm.
A four-level chain with a receiver of 2u and 4u was tried and added about
120 ps.

Run. The schematic gives 276 and 294 ps at tt.

4.3 Skew of 15 to 19 ps at slow_hot
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

Symptom. With a pair of 6u, the skew held 5 ps at tt, slow_cold and fast_hot
but reached 14.7 and 19.2 ps at slow_hot.

Cause. The pair needed 1.84 V of VGS at 1 mA (tt), so at slow_hot the tail
sat near 0.5 V and fell to 0.35 V during the edge, which left MLS at the edge
of saturation and ILS changed during the crossing.

Fix. The pair is 10u, which raises the tail to 0.58 V at its lowest at
slow_hot, and the cross NMOS of the latch went from 6u to 5u to recentre the
skew at the other corners.

Run. The schematic gives 1.0 and 2.7 ps at slow_hot, and at most 4.5 ps at
every corner.

5. Open items
-------------

The delay from CTRL to the crossing is 217 to 422 ps over the corners.
This alone exceeds the 250 ps budget for the delay to the envelope, because
each sg13_hv stage costs about 100 ps. The two edge directions differ by up to
48 ps (slow_hot), so wavelets for port A and port B differ in width by that
much.

The swing is 0.230 to 0.262 V against 0.25 V, because ILS follows the drain
voltage of MLS, which sits lower than that of its gate-line diode.

In power-down the followers keep SEL_A and SEL_B one leakage VBE below VCC,
which forward-biases the base-collector junctions of the quad towards the
emitter nodes. With the emitter nodes held by sources, 24 uA (tt, 125 C) and
34 uA (fast_hot) flow that way. In the macro nothing sinks this current, so it
can lift the emitter nodes above VB minus a leakage VBE during power-down.
The vce testbench from the power-down operating point shows whether this
matters. A switch on the follower collectors would remove the path.

The skew testbench was run with a steering quad of the planned devices and,
at tt, with the steer_quad schematic. No corner was run with mismatch.
