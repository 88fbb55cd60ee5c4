.. ===========================================================================
.. notes_core.rst           Design notes of the common-base core
.. ===========================================================================

Core design notes
=================

1. Design
---------

The core is cb_pairs and steer_quad, placed side by side in kisteer_active. Each common-base
pair has its own base node, strapped to a local cap_cmim bypass and fed from
VB through a short rppd. The bypass is inside cb_pairs, so it is drawn and
extracted with the pairs. The route from the 7.4 pF decoupling in base_bias
to the core is estimated at 0.3 nH in the macro netlist, because Magic
extracts no inductance.

In power-down the tail mirror and the follower sinks are off. Four trickle
sinks in steer_quad, mirrored from the IREF diode, then hold SEL_A, SEL_B,
TAIL_P and TAIL_N. The followers set both steering levels one VBE below VCC,
and the quad draws about 0.5 uA from each emitter node, so every emitter node
sits one small-current VBE below VB. The IREF line is routed to steer_quad as
the port NB_REF for this.

The elements added to the core are listed in the following table.

==========  ==========  ======================  ============================================
Element     Cell        Size                    Reason
==========  ==========  ======================  ============================================
CVA, CVB    cb_pairs    cap_cmim 23 x 23 um     0.8 pF, resonance with 0.3 nH near 10 GHz
RVA, RVB    cb_pairs    rppd w=5u l=0.5u        40 ohm each, so 20 ohm damps the route
MKSA, MKSB  steer_quad  sg13_hv_nmos 0.3/4 um   1.2 to 1.5 uA on SEL_A and SEL_B
MKTP, MKTN  steer_quad  sg13_hv_nmos 0.3/4 um   1.2 to 1.5 uA on TAIL_P and TAIL_N
Lroute      kisteer     0.3 nH estimate         VB route, which Magic does not extract
==========  ==========  ======================  ============================================

2. Results
----------

All figures in this section come from ``signoff sim`` on the schematic, one
bench at a time. The stability bench drives every port in differential and
in common mode from 1 to 200 GHz, in both states and modes. The lowest mu and
the highest port reflection fall at 200 GHz at every corner, where the output
series inductors make the ports almost purely reactive.

The following table gives the stability figures.

==========  ==========  ==========  ===========  ===========
Corner      mu, diff.   mu, common  max abs S,   max abs S,
                                    diff.        common
==========  ==========  ==========  ===========  ===========
tt          1.00062     1.00062     0.99939      0.99939
slow_cold   1.00061     1.00061     0.99940      0.99940
slow_hot    1.00061     1.00061     0.99939      0.99939
fast_cold   1.00062     1.00063     0.99937      0.99937
fast_hot    1.00063     1.00064     0.99937      0.99937
==========  ==========  ==========  ===========  ===========

The bias bench reads each collector current from a replica of its load
resistor held at the same two voltages, so it still runs once the core is
extracted. The tail current of a side is the sum of its two collector
currents, which reads about 1 percent low against the emitter current.

The following table gives the bias at each corner, worst over both sides and
states.

==========  ==========  ==========  ========  ========  =========  =========
Corner      Tail, fast  Tail, eco.  VB/VCC    Swing     NB_TAIL    Quad VBC
==========  ==========  ==========  ========  ========  =========  =========
tt          2.008 mA    1.008 mA    0.848     0.252 V   0.971 V    0.376 V
slow_cold   1.877 mA    0.943 mA    0.847     0.262 V   1.029 V    0.358 V
slow_hot    1.943 mA    0.976 mA    0.841     0.262 V   1.085 V    0.372 V
fast_cold   2.092 mA    1.050 mA    0.850     0.244 V   0.876 V    0.389 V
fast_hot    2.129 mA    1.068 mA    0.849     0.239 V   0.917 V    0.393 V
==========  ==========  ==========  ========  ========  =========  =========

3. Design failures
------------------

3.1 Common-mode negative resistance with an inductive base
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

Symptom. With the bases of both pairs on VB and the 0.3 nH route estimate in
the macro netlist, the stability bench at tt gave a common-mode input
reflection of 2.3 near 35 GHz and a common-mode mu of -1.2. The differential
figures did not move (mu 1.0006 at 200 GHz). With 0.6 nH and 1 nH the
reflection rose to 5.0 and 19.7.

Cause. In common mode the base currents of a pair add, so the route
inductance appears in series with the base. A common-base stage with an
inductive base shows negative resistance at its emitter. The decoupling in
base_bias is behind the route and cannot help, and no bench had looked at the
common mode or above 100 GHz.

Fix. Each pair has a 0.8 pF bypass at its bases inside cb_pairs, fed through
40 ohm. With it the common-mode reflection stays at or below 0.9994 and mu at
or above 1.0006 at every corner, for a route of 0.3, 0.6 or 1 nH at tt. A
bypass of 0.2 pF with the same resistor also held at tt, so the 0.8 pF is
margin for the drawn route.

Run. stability bench at tt, scratch copies of the netlist with the bases on
VB and the route at 0.001, 0.3, 0.6 and 1 nH, then the committed cells at
every corner. The sparam bench at tt with the bypass gave gain_fast_db of
1.93 dB, return loss of -16.9 dB at worst and mu_min of 1.0064, and the
isolation bench 67.7 dB at worst, 59.9 dB with mismatch.

3.2 Operating point lost at fast_hot
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

Symptom. The emitter-capacitance testbench of kisteer_core stopped at the
operating point at fast_hot in economy mode, after gmin stepping, source
stepping and the transient operating point had all failed.

Cause. Started from zero on every node, the Newton iterations passed through
states where the solution held NaN, and the npn13G2 thermal limiter reported
it first.

Fix. That block bench started from nodesets. The project benches carry no
nodesets, and the whole switch reaches its operating point through gmin
stepping (whole-switch notes, section 5).

3.3 Tail halves 43 percent above their current
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

Symptom. With the gate line taken from a diode whose replica source switch is
one 6 um finger per unit, each tail half carried 1.43 mA at typical instead
of 1 mA.

Cause. Each half had a source switch of four full units (w=96u, 16 fingers),
four times the replica's width for the same current. Its drop was 25 mV
against 71 mV in the replica, and the difference went to the gate overdrive
of the half.

Fix. Each half now has a switch of four replica switches (w=24u l=0.45u ng=4),
so it runs at the replica's current density and drops the same voltage.

Run. The AC testbench at typical then gave 0.985 mA in each half in fast mode
and 0.988 mA in economy mode, with NB_TAIL at 0.965 V.

3.4 Loss resistor of the inductor model not evaluated
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

Symptom. Every deck that included the matching networks stopped while it was
read, with "Undefined parameter [pi]" on the series resistor of lq12.

Cause. ngspice does not know pi inside a brace expression of a netlist line.

Fix. The resistor is written with the numeric value of 2 pi, so R is still
2 pi 24.125 GHz L / 12.

Run. A deck with the two inductors of the networks alone (0.26 nH and
0.63 nH) gave a Q of 12.0 at 24.125 GHz, and the AC testbench at typical then
ran.
