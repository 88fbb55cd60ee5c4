.. ===========================================================================
.. notes_bias.rst           Design notes of base_bias and bias_gen
.. ===========================================================================

Bias blocks design notes
========================

1. Design
---------

base_bias sets the common-base bias VB at 0.85 VCC from an rppd divider of
1 kohm Thevenin resistance. Both legs are cut in power-down (M3 to VCC, M4 to
ground) and an rhigh keeper of the same ratio and 490 kohm holds VB, so no
emitter node is left near VCC at wake-up. Four cap_cmim of 1.84 pF decouple VB.

bias_gen mirrors the 50 uA reference to 100 uA into a PMOS diode, which drives
one 250 uA PMOS source for each gate line. Each line is set by one sink unit
(sg13_hv_nmos, w=24u l=0.45u ng=4), diode-connected over an always-on replica
of the source switch. The replica is w=6u l=0.45u for one unit, so a sink of N
units must use a source switch N times as wide. In power-down the PMOS gate is
pulled to VCC, the first mirror's drain is opened and the three lines are
pulled to ground. The reference diode stays connected because the external
source keeps driving it.

The reference diode's gate line is the IREF pin itself. It is also routed to
steer_quad, where four sinks of about 1 uA each hold the steering levels and
the tail nodes in power-down, so the reference must flow whenever VCC is up.
In power-down M4 stays on from the IREF line and holds mirror_drain at 0 V, so
that node has a path through a device in every state. The power-down
operating point without rshunt converges at slow_cold and fast_hot with
mirror_drain at 0.000 V.

2. Simulated figures
--------------------

The figures below come from transients of the two schematics together, with
16 units and four source switches on NB_TAIL, 8 units on NB_EF, 4 units on
NB_LS, a 20 uA sink on VB while awake, and PD falling with a 30 ps edge into an
inverter that makes PDB. They are scratch runs and no project testbench holds
them yet. Supply currents include the base current drawn through the divider.

=================================  =========  =========  =========  =========
Figure                             tt 27 C    tt 125 C   slow_cold  fast_hot
=================================  =========  =========  =========  =========
VB / VCC awake, 20 uA load         0.8422     0.8420     0.8402     0.8438
VB / VCC in power-down             0.8499     0.8503     0.8500     0.8505
Gate-line voltage (V)              0.971      1.000      1.029      0.917
Tail unit current (uA)             250        255        236        266
NB_TAIL at 90 %, from PD (ns)      4.6        5.1        4.8        4.7
NB_LS at 90 %, from PD (ns)        5.7        6.6        5.8        6.2
bias_gen supply, awake (mA)        0.870      0.869      0.853      0.887
bias_gen supply, power-down (nA)   0.008      4.3        0.000      11.9
base_bias supply, awake (mA)       0.336      0.327      0.296      0.379
base_bias supply, power-down (uA)  0.59       0.75       0.39       1.05
=================================  =========  =========  =========  =========

The tail units sit at 0.75 V drain (0.58 V at slow_cold, 1.08 V at fast_hot).
Units with a higher drain carry more, because the unit has a short channel.
The follower units carry 271 uA at 1.5 V and the level-shift units 268 uA at
1.4 V, at tt.

3. Design failures
------------------

3.1 NB_LS ahead of NB_TAIL at wake-up
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

With the three lines driven alike, NB_LS reached 90 % of its final value at
3.1 ns after PD fell and NB_TAIL only at 4.5 ns, at tt.

NB_LS carries five unit gates (four in ILS and its own diode) against seventeen
on NB_TAIL, and both are charged by the same 250 uA, so NB_LS slewed about three
times faster.

Twenty unit gates with the channel at ground now load NB_LS (M20). Fourteen
were enough with the bench loads, but lost the order once 100 fF was added on
NB_TAIL.

The wake-up transient at tt, tt 125 C, slow_cold and fast_hot shows the ILS
current reaching 10, 50 and 90 % of its final value after the tail current,
at 10 % by 0.48 ns or more. With 100 fF more on NB_TAIL, at tt and slow_cold,
the margin at 10 % is still 0.2 ns.

3.2 VB step at power-down entry
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

VB overshot its power-down level by 45 mV at entry and fell 26 mV below its
awake level at wake-up, at tt.

The first inverter in base_bias (2u and 1u) switched the 80u PMOS M3 well after
M4, so one leg of the divider pulled on VB alone in that time.

The inverter is now 8u and 6u, and M3 switches 0.27 to 0.37 ns after M4 over
the corners simulated.

The transient at tt with the inverter at 2u/1u, 4u/4u and 8u/6u gave a rise at
entry of 45, 22 and 9 mV above the power-down level. The dip at wake-up is now
5 mV at tt and none at slow_cold.

4. Open items
-------------

The awake current of bias_gen is 0.87 mA against the 0.4 mA in the current
budget of the kisteer architecture (section 5), because three lines of 250 uA
take 0.75 mA alone. Both cells are now drawn (layout notes, sections 5 and
7), and the figures of section 2 come from the schematics before that, with
R2 as one resistor of 50.1 um where the drawing has six units of 8.2 um. No
mismatch run was made, and slow_hot and fast_cold were not simulated in
those runs. The NB_LS order rests on the bench
loads plus at most 100 fF of extra route on NB_TAIL.
