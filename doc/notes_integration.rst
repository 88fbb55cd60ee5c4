.. ===========================================================================
.. notes_integration.rst    Design failures met with the whole switch
.. ===========================================================================

Whole-switch notes
==================

1. CTRL-to-envelope delay over the plan's budget
------------------------------------------------

Symptom. The rise benches print delay_ps of 304 to 334 ps in fast mode at tt,
and up to 477 ps in economy mode at slow_hot, against the 250 ps that the
architecture budgets so that a 500 ps wavelet keeps its shape. The delay has
no limit of its own in the specification.

Cause. The control driver is three sg13_hv CMOS levels and an overlap latch
ahead of the level-shift pair, and each sg13_hv stage costs about 100 ps on
the main supply. The rising and falling paths differ by up to 48 ps at
slow_hot, which makes A and B wavelets differ in width by as much.

Fix. None yet. The wavelet contrast is read at the centre of each output
wavelet, so the rows it feeds hold (function_typical at tt, 29.3 dB). A
shorter driver is work for the corner closure.

2. Input level not rated
------------------------

Symptom. The specification drives every bench at -20 dBm and rates no input
level. With 2 mA per side the compression bench at tt puts the input 1 dB
compression point at -8.1 dBm in fast mode and -12.8 dBm in economy mode
(-7.5 and -11.5 dBm at slow_hot).

Cause. The emitter current of a common-base pair reaches zero on the RF peaks
once the input swing approaches the tail current times the input
resistance.

Fix. The macro is rated for at most -10 dBm in fast mode and -14 dBm in
economy mode. Rows of the project hold the compression point above these at
every corner, the vce bench drives each mode at its rated maximum, and the
rise and wavelet benches run at the rated maximum at tt as rows of their own.

3. Operating point lost at the extremes
---------------------------------------

Symptom. In the first whole sign-off run the operating point failed in two
runs, isolation at fast_hot with mismatch sample 7 and the power-down run of
the wakeup bench at slow_cold. ngspice reported that the npn13G2
temperature function received NaN, and gmin and source stepping gave up.

Cause. In power-down several nodes had no path through a device (section 4),
and the Newton iterations from the all-zero start reach NaN (section 5).

Fix. The simulator option rshunt=1e12 was added first, and was withdrawn once
every node was set by a device. The [spice] options are now
``method=gear reltol=1e-4``.

4. Power-down state held by a simulator option
----------------------------------------------

Symptom. With rshunt=1e12 the power-down operating point at slow_cold put
TAIL_P at 1.397 V and EA_P at 1.518 V. With rshunt=1e15 they moved to
1.917 V and 1.611 V, and without the option the operating point failed with
NaN on every node.

Cause. In power-down the tail mirror and both follower sinks are off, so the
emitter nodes, TAIL_P, TAIL_N, SEL_A and SEL_B had no DC path through any
device, and their level was set by the option. Clamping them to a rail does
not work. SEL held low leaves the quad near 1.9 V VCE over a grounded tail,
and emitter nodes held at their on level draw 24 to 34 uA through the quad at
125 C.

Fix. Four trickle sinks of about 1 uA in steer_quad, mirrored from the IREF
line, hold SEL_A, SEL_B, TAIL_P and TAIL_N. The followers then set both
steering levels and the quad sets every emitter node, with all HBTs in their
normal region. rshunt was removed from the [spice] options.

Run. The power-down operating point of the whole switch converges without
rshunt at all five corners. At slow_cold and fast_hot every node of the core
agrees within 5 mV between no rshunt, 1e12 and 1e15, except the source nodes
of the four tail halves, which lie between two off transistors and sit at
0.068, 0.001 and 0.062 V at slow_cold (no effect on any other node). Nodes of
ctrl_driver between off devices (tail, stack_b, ls_source, ef_source_a and
ef_source_b) still move with the option. The following table gives the
power-down levels without rshunt (scratch operating points of the committed
netlists).

==========  ========  ========  ========  ========  ==========
Corner      VCC       VB        SEL       EA_P      TAIL_P
==========  ========  ========  ========  ========  ==========
slow_cold   2.375 V   2.016 V   1.623 V   1.293 V   0.900 V
fast_hot    2.625 V   2.232 V   2.136 V   1.793 V   1.695 V
==========  ========  ========  ========  ========  ==========

The supply bench takes the power-down current from 80 to 90 ns with CTRL low
and from 140 to 150 ns with CTRL high, because it settles over about 50 ns.
The following table gives it from ``signoff sim supply`` on the schematic.

==========  ==============  ==============  ==============  ==============
Corner      CTRL low,       CTRL high,      CTRL low,       CTRL high,
            corner temp.    corner temp.    125 C           125 C
==========  ==============  ==============  ==============  ==============
tt          4.73 uA         4.65 uA         4.89 uA         4.69 uA
slow_cold   5.01 uA         4.98 uA         4.76 uA         4.51 uA
slow_hot    4.76 uA         4.51 uA         4.76 uA         4.51 uA
fast_cold   5.30 uA         5.29 uA         5.25 uA         5.21 uA
fast_hot    5.25 uA         5.21 uA         5.25 uA         5.21 uA
==========  ==============  ==============  ==============  ==============

The trickle sinks account for about 5 uA and the keeper divider in base_bias
for 0.6 uA, against 20 uA at 125 C in the stretch row.

5. Temperature limiting function receiving NaN
----------------------------------------------

Symptom. Every run prints "The temperature limiting function received NaN"
once, at the first operating point. In the bias bench the plain Newton
iteration fails in all four states, and dynamic gmin stepping then completes
each of them. The message is printed once per ngspice process only, so later
failures of the plain iteration stay silent.

Cause. The plain Newton iteration from the all-zero start diverges, and the
npn13G2 self-heating node is the first code that checks for NaN. No single
device causes it. The iteration was followed with a scratch Verilog-A probe
(compiled with OpenVAF) that prints the voltage of every node at each
evaluation of the devices, in the bias bench at tt in fast mode with CTRL
low and with gmin and source stepping turned off. The first linear solve
starts from the VBIC junctions at their critical voltage and every sg13_hv
device at 0 V on all terminals, where its only conductance is subthreshold
leakage. Two things go wrong in that solve:

- The bench's ideal 50 uA source pushes its current into the IREF line, on
  which every device (the reference diode, the first mirror and the four
  trickle sinks of steer_quad) is off, so IREF lands at 5.03e7 V.
- The CMOS nodes settle at ratios of leakage conductances. The power-down
  inverter output of bias_gen sits at 1.98 V although PDB is at 2.13 V and
  should make it 0 V, the three gate lines at 2.305 V and pgate at 2.387 V.

At that point both devices of each inverter conduct and the diodes are in
subthreshold, and the PSP model has no step limiting, so the second solve
overshoots to tens of kilovolts. The iteration then wanders, VB reaches
3.6e15 V at the tenth evaluation, and at the eleventh every node other than
the source nodes is NaN at once. The following table gives the probe
readings of the committed bench.

==========  =========  =========  =========  =========  ===========
Evaluation  IREF       VB         pd of      NB_TAIL    dT of QSAP
                                  bias_gen
==========  =========  =========  =========  =========  ===========
1           5.03e7 V   1.64 V     1.98 V     2.305 V    64 K
2           -3.17e7 V  -2.0e4 V   -1.65e4 V  4.5e5 V    -1.48e6 K
6           -4.28e7 V  9.05e12 V  -2319 V    1.66e4 V   380 K
10          6.60e6 V   3.60e15 V  -1362 V    4071 V     1135 K
11          NaN        NaN        NaN        NaN        NaN
==========  =========  =========  =========  =========  ===========

The r3_cmc warnings on the resistors at VB (voltage above vmax, which is
9.9e9 V) come from the same evaluations. With self-heating off in every HBT
the plain iteration still fails, but no node reaches NaN within its 100
iterations, so the NaN itself comes from the self-heating evaluation of the
HBTs at the diverged voltages.

Clamping the bench reference to its own supply with an ideal diode keeps
IREF at 3.2 V in the first solve, but the second solve diverges in the same
way and the message stays. The divergence is not tied to one block either.
The following table gives the plain iteration of the bias bench deck with
blocks replaced by ideal sources (IREF clamped in every row but the first
two).

================================================  ========  ==============
Circuit                                           Message   Plain Newton
================================================  ========  ==============
Whole switch, bench as committed                  yes       fails
Whole switch, self-heating off                    no        fails
Whole switch                                      yes       fails
ctrl_driver alone, ideal gate lines               yes       fails
Core, bias_gen and base_bias, ideal driver        yes       fails
Core and bias_gen, ideal driver and VB            yes       fails
Core and base_bias, ideal driver and gate lines   no        converges
bias_gen and base_bias, ideal PDB, no core        no        converges
================================================  ========  ==============

The trace was then taken down to the devices, in scratch decks built from
the bias bench at tt (cells as in that run, one operating point each). In
ctrl_driver alone, with VCC, NB_EF and NB_LS from sources and CTRL, ECO and
PD at 0 V, the message and gmin stepping go away when PDB comes from a
source instead of its output inverter (MPPB, MNPB). They stay when only
some of the five switches on PDB are moved to a source: MN0S, MRS or MLSS
alone, both follower switches (MEAS, MEBS), or all but those two. The
smallest circuit found that prints it has six devices: one follower (RLA,
QFA) with its sink (MEA, gate from a source) and PD switch
(MEAS), and the PDB inverter with its input from a source. It converges
without the message with self-heating off in QFA (selft=0), with the NMOS of
the inverter left out, or with PDB pulled to VCC through 1, 10 or 100 kohm.
In the whole driver a pull-up of 100 ohm, 1 kohm, 10 kohm or 1 Mohm on PDB
leaves the message, and so does driving pd_i (the inverter's input) from a
source; both together remove it (pull-ups of 1 kohm, 100 kohm and 1 Mohm
run). Both inverter outputs tried start undefined, and each needed a level
of its own in the first step; the other logic nodes were not tried one by
one. A resistor that gives a node such a level draws current in the other
state, 2.5 uA a node at 1 Mohm in power-down.

In the whole switch the following gates were then moved from the logic that
drives them to sources at their operating levels: the five PDB switches of
ctrl_driver, M5 and M7 of bias_gen and its three gate-line pull-downs (M17
to M19), M3 and M4 of base_bias, and every EN_TAIL and EN_FULL gate of the
extracted steer_quad. The following table gives the result, one operating point in
each of the bench's four states (CTRL and ECO low or high).

================================  =========  ===========  =============
Circuit                           Corner     Message      Gmin stepping
================================  =========  ===========  =============
Bench as committed                tt         4 of 4       4 of 4
Every logic-driven gate a source  tt         3 of 4       3 of 4
Bench as committed                slow_cold  4 of 4       4 of 4
Every logic-driven gate a source  slow_cold  4 of 4       4 of 4
Bench as committed                fast_hot   4 of 4       4 of 4
Every logic-driven gate a source  fast_hot   4 of 4       4 of 4
================================  =========  ===========  =============

The one clean state is CTRL and ECO low at tt. Leaving out any one group of
those gates (the driver's switches, the steer_quad enables, the base_bias
switches, M5 and M7 of bias_gen, or its pull-downs) brings the message back
in that state too. With CTRL high the receiver's output, a CMOS node as well,
feeds the level-shift pair through the window resistors.

Cause, as far as traced. A CMOS output starts the plain Newton iteration
undefined, at a ratio of leakage conductances, and the PSP model of the
sg13_hv devices has no step limiting, so it swings by kilovolts in the first
steps. Wherever such a node drives a device in the current path of an
npn13G2, that HBT's self-heating evaluation sees the swing and its
temperature node goes to NaN. In this macro every current path of an HBT
has such a device (the PD switches, the enables of the tail, the gate lines
of bias_gen) and the receiver on CTRL is one, so the failure moves with the
state and the corner instead of staying with one device.

Fix. None, and the message stays an open item, out of reach after three
recorded attempts (the attempt notes on the first operating point, attempts
1 to 3). Removing it would need every current path of an HBT free of
CMOS-driven devices in the first Newton steps. The specification's control
driver is an sg13_hv inverter chain, and the plan's has ECO and PD logic
and switched NMOS sinks (kisteer architecture, section 3). Even with every
such gate held exactly the message stays in eleven of the twelve states
run. A
shunt of 10 kohm on every node (a diagnostic run only) also removes it,
while 1 Mohm does not.
Solver options were tried and rejected: noopiter, source stepping alone,
KLU and nodesets on the gate lines each leave the message at some corner or
state. Two more were run on the bias bench at tt (scratch
copies of its deck). True gmin stepping started at 1e-6, 1e-4 and 1e-2 S
(noopiter with gminsteps of 6, 8 and 10) still prints the message, fails, and falls back
to source stepping. Skipping plain Newton, gmin and source stepping
(noopiter gminsteps=0 srcsteps=0) leaves ngspice's transient operating
point, which removes the message and gives the same bias figures to five
digits, but its result is the state at the end of a 10 us transient from
zero and not a DC solution, so a node with a longer time constant (a
leakage-held node in power-down) would be read unsettled. It was not
adopted. Nodesets on all 159 named nodes of the macro, at their values
from the operating point itself, still print the message, and two of the
four states still start gmin stepping. The operating point that gmin stepping reaches is checked by the
bias bench at every corner (tail currents, VB, steering levels, NB_TAIL and
the base-collector bias of the conducting devices). In the scratch decks of
the whole switch above, the bias figures agreed with the bench as committed
to seven digits or better, whether gmin stepping was needed or not.

Run. ``signoff sim bias`` at tt, slow_cold and fast_hot (drawn core
extracted, the other cells on the schematic) prints the message once and
starts gmin stepping four times per corner, and every bias row is met. The Newton trace and the block table come from
scratch decks built from the tt run of the bias bench.

6. Collector-emitter voltage through every event
------------------------------------------------

The vce bench starts from the power-down operating point at 2.625 V, at
-40 C and 125 C. Each mode runs with CTRL at 0 and at 1 when PD is released.
With CTRL at 0 the first opposite edge comes 25 ns after the release and
starts a train of 500 ps, economy mode then changes to fast mode and back,
and PD is asserted again. With CTRL at 1 the run ends after the first two
edges, because the later events are the same from either side. The carrier
is at the rated maximum input of each mode (-10 dBm fast, -14 dBm economy),
which the economy runs keep through their change to fast mode. It is gated
off from 6 to 24 ns, where nothing switches, which keeps a corner near
3 minutes instead of 5.

The bench reads the VCE of the four common-base devices, the four quad
devices and the two followers of ctrl_driver (VCC minus SEL_A and SEL_B). The
following table gives the largest VCE of each group from ``signoff sim vce``
on the schematic.

==========  =====  ========  ========  ==========
Corner      Temp.  CB pairs  Quad      Followers
==========  =====  ========  ========  ==========
tt          -40 C  1.273 V   0.855 V   1.181 V
tt          125 C  1.116 V   0.760 V   1.038 V
slow_cold   -40 C  1.288 V   0.865 V   1.207 V
slow_cold   125 C  1.143 V   0.788 V   1.071 V
fast_hot    -40 C  1.263 V   0.819 V   1.155 V
fast_hot    125 C  1.096 V   0.740 V   1.007 V
==========  =====  ========  ========  ==========

The earlier sequence, PD exit and one edge only, gave 1.2879 V at slow_cold
and -40 C with the same netlists, against 1.2877 V with the added events, so
the largest VCE still comes from PD exit and the first edge.

7. Matching inductors as drawn spirals
--------------------------------------

Symptom. With an ideal inductor and a fixed series resistance in each
matching network, every stability row was worst at 200 GHz, the top of its
sweep, where the output ports had become near-lossless opens.

Cause. The model had no loss that rises with frequency and no capacitance,
so it had no self-resonance.

Fix. Each matching inductor is the kit's inductor2 spiral, 2 turns of 5 um
TopMetal2 at 2.1 um spacing, sized by the current-sheet expression of Mohan
et al. and modelled in spice/rf_match.spice with a skin-effect ladder,
crossing and side-wall capacitance, and oxide and substrate elements at each
end from the kit's layer stack (sg13g2_typ.itf). The substrate (50 ohm cm,
50 um to the nearest tie) is an estimate, because the kit's files do not
give it. The following table gives each inductor from ``benches/spiral.sp``
run alone in ngspice (the model, no corner dependence). The area is the
cell's keep-out square, the outer diameter plus 30 um on each side.

==========  =====  ======  ======  ========  ======  ======  =====  =========
Inductor    Count  Inner   Outer   L at f0   Q, f0   SRF     Rdc    Area
==========  =====  ======  ======  ========  ======  ======  =====  =========
shunt       2      32.1    56.3    0.260 nH  12.0    168 G   0.60   13500 um2
series      4      67.4    91.6    0.630 nH  12.0    87 G    1.27   23000 um2
==========  =====  ======  ======  ========  ======  ======  =====  =========

Diameters are in um and Rdc in ohm. The six inductors take about 0.12 mm2.
Per end, the shunt inductor has 2.85 fF of oxide over 1.86 fF and 28 kohm of
silicon, and 2.55 fF across its turns. The series inductor has 4.75 fF over
3.09 fF and 17 kohm, and 4.06 fF across its turns. The series arm's loss is
scaled so that each inductor reads Q 12 at 24.125 GHz at its pins (q of
12.34 and 13.37 in the series arm). No retuning was needed beyond sizing each
spiral for its inductance at 24.125 GHz, self-resonance included. The
following table gives the locked RF rows from ``signoff sim sparam`` on the
extracted core with the spliced straps and the base damping of section 9.

==========  ==========  ===============  =======
Corner      gain_fast   Worst RL         mu_min
==========  ==========  ===============  =======
tt          2.25 dB     -14.7 dB         1.0087
slow_cold   2.52 dB     -16.6 dB         1.0087
slow_hot    1.29 dB     -10.8 dB         1.0087
fast_cold   2.87 dB     -14.0 dB         1.0087
fast_hot    1.51 dB     -11.6 dB         1.0087
==========  ==========  ===============  =======

The return loss goal of -12 dB is missed at slow_hot and fast_hot, as it was
with the ideal inductors.

8. First operating point lost with the spiral model
---------------------------------------------------

Symptom. With the first version of the spiral model, the sparam bench at
slow_hot found no operating point with CTRL high. Dynamic gmin stepping,
true gmin stepping and source stepping all failed, and the rows of that run
were not measured. With the model's shunt elements listed first it failed
instead at fast_hot in economy mode with CTRL low.

Cause. The model adds no DC path of its own (each end's shunt branch starts
with an oxide capacitor), and the same deck converged with either the shunt
branches or the skin-effect ladder left out, or with one more element in
the bench. The plain Newton iteration of this switch starts from the NaN of
section 5, and where gmin stepping lands depends on the order of the matrix
rather than on the circuit.

Fix. None of its own. With the base damping of section 9 in cb_pairs, the
sparam and stability benches find every operating point at all five
corners, but any change to the netlists can move the failure again until
the logic-driven nodes start from a defined level (section 5).

9. Negative real part into the core nodes
-----------------------------------------

Symptom. With the spiral inductors and the spliced straps, the stability
bench read a negative real part into two core nodes at every corner. At
fast_cold the selected collectors showed -2.76 ohm in common mode near
201 GHz, where the largest common-mode port reflection reached 1.164 and mu
-0.99, so the switch could oscillate in common mode there. At every corner
the device bases showed -0.3 to -1.0 mohm in differential mode near 17 GHz.

Cause. The collectors of a common-base device whose base returns through an
inductance show a negative real part, and the common-mode base loop (straps,
bypass, ground return) had no loss but the transistors'. At the bases, the
emitters see Cp and the input match as a capacitance below 24 GHz, and a
transistor with a capacitive emitter load presents about -gm / (w^2 Cpi CE)
at its base, near -0.9 kohm here. The base bar's 16 pH from the P to the N
devices shunts it to about -1 mohm.

Fix. Each pair's bypass returns to ground through 10 ohm (rppd 20 by
0.5 um, between its bottom plate and the ground plate bridge), which damps
the common-mode loop, and 50 ohm at the outer end of each half of the base
bar, joined at the axis, spans the bar with 100 ohm differentially. The
bypass is 21 um square (0.66 pF) to make room for the return resistor. Both
are in cells/cb_pairs.sch and its layout script, and the drawn cells
pass DRC and LVS. Three earlier attempts on a scratch copy of the netlist
are in the attempt notes on the core nodes' real part. The following table
gives the least figures of ``signoff sim stability`` over the four states
and modes, on the extracted core with the spliced straps, before and after
the fix.

==========  ============  ============  ============  ============
Corner      Collector,    Collector,    Base, dm,     Base, dm,
            cm, before    cm, after     before        after
==========  ============  ============  ============  ============
tt          -0.347 ohm    0.286 ohm     -7.4e-4 ohm   5.1e-5 ohm
slow_cold   -0.145 ohm    0.271 ohm     -6.4e-4 ohm   4.8e-5 ohm
slow_hot    not run       0.278 ohm     not run       4.8e-5 ohm
fast_cold   -2.76 ohm     0.301 ohm     -1.03e-3 ohm  5.5e-5 ohm
==========  ============  ============  ============  ============

The base's differential figure is least at 1 GHz, where every real part
tends to zero, and is positive over the whole sweep.

10. Bypass resonance with the VB route
--------------------------------------

The VB route (0.3 nH estimated in spice/kisteer.spice) and the two base
bypasses in series with the 7.4 pF of base_bias form one series loop, damped
by the VB resistor and the return resistor of each pair, the two pairs in
parallel. The following table gives it by hand calculation, with
Q = sqrt(L / C) / R.

==============================  ==========  ==========
Element                         Before      After
==============================  ==========  ==========
Bypass a pair                   0.80 pF     0.66 pF
Loop capacitance                1.31 pF     1.12 pF
Damping, both pairs             20 ohm      35.5 ohm
Resonance                       8.0 GHz     8.7 GHz
Q                               0.76        0.46
==============================  ==========  ==========

With 40 ohm alone the loop's Q was 0.76, above the damping rule of 0.5, so
the VB resistor is now 61 ohm (rppd 5 by 0.9 um), which drops about 1 mV of
base current. The stability_step bench kicks VB, then RFIN_P, each with 1 mA
for 1 ps, in every state and mode, and reads the largest slope 90 to 130 ps
after each kick against 2 to 30 ps after it, at the selected collectors
(differential and common mode), emitters and P bases and at VB. Its worst
ratio is 1.8e-3 at tt, 1.9e-3 at slow_cold, 2.5e-3 at slow_hot, 1.0e-3 at
fast_cold and 1.2e-3 at fast_hot, with trapezoidal integration and at most
0.1 ps a step (2933 points in 290 ps). The bench costs about 25 s a corner
and the stability bench about 70 s.

11. Strap inductances spliced into cb_pairs
-------------------------------------------

Magic extracts no inductance, so ``make splice`` adds the straps and the
bypass return of the drawing to sign-off's extraction of cb_pairs
(tcl/splice.tcl, then a table of cb_pairs alone), and kisteer.toml gave
cb_pairs to every bench through its netlist key, while the drawn cells'
configuration kept DRC and LVS on the drawing. The same inductances now
stand in layout/kisteer_active.splice, spliced into the whole macro
(section 13). Each inductance is that of a straight bar of the
drawn length, width and thickness (Grover's expression), as the following
table gives for each pair.

==================================  ============  ========  ========
Piece                               Layer         Length    L
==================================  ============  ========  ========
Bypass top plate to the base bar    TopMetal1     4.1 um    3.2 pH
Base bar, axis to each side         Metal2        10.2 um   8.1 pH
Return plate of the bypass          Metal5        21 um     2.0 pH
Ground bridge, shared               Metal5        10 um     4.6 pH
==================================  ============  ========  ========

The base bar's length is weighted by the share of base current that each
segment carries (1, 3/4, 1/2 and 1/4), and the plate counts a third of its
bar inductance because its current is spread over it. The stack of vias
(about 5 um) is counted in the first row.

12. Operating point lost in the vce bench at tt and 125 C
---------------------------------------------------------

Symptom. With the merged netlists (spiral inductors, spliced straps, base
damping and the follower bleeds), ``make figures`` stopped in the vce bench
at tt, 2.625 V and 125 C, in fast mode with CTRL low: dynamic gmin, true
gmin and source stepping all failed, and then the transient operating point
(timestep too small at q.xdut.xcore.xpairs.xqan). The -40 C run of the same
deck converged.

Cause. The first operating point starts with plain Newton from the all-zero
start, which sends the outputs of the control and power-down logic astray
(section 5), and gmin stepping then starts from that point, so whether it
lands depends on details of the matrix, as section 8 found for the sparam
bench.

Fix. The [spice] options of kisteer.toml raise gmin from 1e-12 to 1e-11 S,
which passes at most tens of pA through a junction at these voltages,
against the 5 uA of power-down current, and the vce bench, whose operating
point is the power-down state, also sets noopiter, so its stepping starts
without plain Newton. With gmin alone, the sign-off run of .ci/run on a
clean clone still found the first state at slow_cold and -40 C only through
ngspice's transient fallback, which left the quad at 0.85 V of forward VBC.
Copies of that run's vce decks at every corner and both temperatures, with
the transients cut to 20 ps, found all 40 operating points by gmin stepping
with gmin=1e-11 and noopiter, and also with gmin of 3e-11 or 1e-10 with or
without noopiter. The NaN message of section 5 is still printed once, so
that item stays open.

13. The whole macro in the benches
----------------------------------

Every bench now runs kisteer_active flat as extracted, five leaves and their
routes with capacitance, with the inductances of layout/kisteer_active.splice
(layout notes, section 8). Against the switch with only cb_pairs and
steer_quad extracted, the drawn driver adds about 7 ps of CTRL-to-envelope
delay at tt, because its inner nodes carry more wiring than the first cut
estimated (14.4 fF on ctrl_n against 5 fF), and the envelope edges are
unchanged to within about 1 ps (rise_fast at tt, ctrl_driver drawn against
its schematic with estimated loads).

Magic writes each finger of a MOS device as a device of its own, so the
macro's extraction held 330 MOS instances, 80 of them the fingers of the
NB_LS gate capacitor in bias_gen, and 67 once the fingers of each device are
joined. PSP
costs the same for one finger as for sixteen, so the spliced netlist joins
the fingers of each device again (tcl/fingers.tcl), one instance of ng
fingers with the summed width and junction areas, as LVS joins them.
Every node and capacitor of the extraction stays. rise_fast at tt took 85 s
a run with the fingers apart and 53 s joined, and its figures moved by at
most 1.1 ps (delay 79.3 to 93.9 ps apart against 80.4 to 94.8 ps joined,
rise 39.0 to 45.8 ps against 39.0 to 45.5 ps). A first whole CI run with the
fingers apart had not finished its transient benches after 26 minutes, and
was stopped.

The wake-up record now ends 12 ns after PD is released, where it ended 30 ns
after. A wake-up later than about 11.5 ns then reads as no wake-up at all and
fails the 20 ns row, so the shorter record can only fail a switch that the
row would pass, never the reverse. The drawn macro wakes in 4.1 to 6.0 ns
(wakeup bench, every corner, fingers apart) and in 4.84 ns at tt with the
fingers joined and the short record.

In the first whole CI run with the fingers joined, the second state of the
isolated bench at slow_cold ran for more than 15 minutes, where the first
had taken under 3. A copy of its deck spent that time in the operating
point: plain Newton from the all-zero start ended in singular matrices at
the keeper and divider nodes of base_bias before gmin stepping began, and
with ``noopiter`` that state's operating point came at once. The whole
isolated bench at slow_cold then took 116 s (``signoff sim`` with
``noopiter`` in a copy of the configuration). The [spice] options of kisteer.toml now set
``noopiter`` for every bench, as the vce bench set it alone before, so
every operating point is found by gmin stepping from the start. rise_fast
at tt then took 15 s a run against 53 s, and its figures moved by at most
1.3 ps (delay 80.7 to 96.0 ps, rise 39.1 to 45.2 ps). The NaN message of
section 5 is still printed.

14. Power-up sequence not stated
--------------------------------

Symptom. The README and the datasheet stated no supply ramp and no power-up
sequence, and every bench started from a DC operating point, the vce bench
from the power-down point, so no run powered the macro up. With VCC, IREF
and the control level rising together in 1 us with PD high, and PD released
1 us after VCC is up, the largest VCE reaches 2.10 V at slow_cold and
-40 C.

Cause. The collectors follow VCC at once through their 200 ohm loads. VB
follows through the main divider (1 kohm on 7.4 pF) when the macro is awake,
but only through the 490 kohm rhigh keeper in power-down, which takes tens
of microseconds. Until VB is up the emitter nodes sit low, so an off device
sees nearly VCC less its emitter. When PD falls before VB has settled, the
tail current is on within nanoseconds, long before the main divider lifts
VB, and the selected pair conducts with its emitter far below its level and
its collector near VCC.

Fix. The circuit is unchanged, and the power-up sequence is stated in
datasheet section 3: VCC rises in 1 us or more with PD low, or in 100 us or
more with PD high, after which PD stays high for at least 50 us. The
fixture's supplies take a ramp, and the vce bench runs both sequences in
fast mode without the carrier, with CTRL at 0 and 1, to 20 ns after the
release. vce_max_v, the specification's row, covers each record whole, ramp
included. The release 1 us after a 1 us ramp is printed apart as
vce_early_release_v. The bias rows hold the budget of the running switch,
so they are read from 1 ns before the release, and the quad's forward bias
during the ramp and hold is printed as vbc_quad_ramp_v.

Run. ``signoff sim signoff/kisteer.toml vce --at vdd=2.625 --at
temp=-40,125`` at every corner on commit 016502a gives a largest VCE of
1.192 V with PD low and 1.290 V with PD high, both at slow_cold and -40 C,
and 1.77 to 2.10 V for the early release. vce_limit is met at 1.2907 V,
from the release out of the power-down point. With PD high the quad's
base-collector junctions are forward-biased by up to 0.538 V during the
ramp and hold (slow_cold, -40 C), against 0.405 V at most from 1 ns before
the release on. The bench at slow_cold and -40 C took 3 minutes 12 s
against 2 minutes 7 s before.
