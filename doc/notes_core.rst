Core design notes
=================

1. Operating point lost at fast_hot
-----------------------------------

Symptom. The emitter-capacitance testbench of kisteer_core stopped at the
operating point at fast_hot (ff, bcs, 2.625 V, 125 C) in economy mode. Gmin
stepping, source stepping and the transient operating point all failed, and
ngspice reported that the temperature limiting function of the npn13G2
received NaN. The AC testbench at fast_hot reached its operating point only
through true gmin stepping. Both converged at typical and slow_cold.

Cause. The npn13G2 model carries a self-heating thermal node. Started from
zero on every node at 125 C, the Newton iterations pass through states where
that node evaluates to NaN, and no stepping method recovers from it. The
circuit was not changed to reach convergence.

Fix. The testbenches set nodesets on SEL_A, SEL_B, NB_TAIL and the four
emitter nodes (the selected pair at VB minus 0.82 V, the idle pair 0.25 V
higher), which start the solver near the real state. Every testbench that
simulates the core should carry the same nodesets, or start from a known
state in another way.

Run. With the nodesets the emitter-capacitance deck at fast_hot in economy
mode converged, with the idle emitter node at 1.76 V and 1.03 mA in each tail
half. The same deck without them still fails.

2. Tail halves 43 percent above their current
----------------------------------------------

Symptom. With the gate line taken from a diode whose replica source switch is
one 6 um finger per unit, each tail half carried 1.43 mA at typical instead
of 1 mA.

Cause. The first cut gave each half a source switch of four full units
(w=96u, 16 fingers), four times the replica's width for the same current. Its
drop was 25 mV against 71 mV in the replica, and the difference went to
the gate overdrive of the half.

Fix. Each half now has a switch of four replica switches (w=24u l=0.45u ng=4),
so it runs at the replica's current density and drops the same voltage.

Run. The AC testbench at typical then gave 0.985 mA in each half in fast mode
and 0.988 mA in economy mode, with NB_TAIL at 0.965 V.

3. Loss resistor of the inductor model not evaluated
----------------------------------------------------

Symptom. Every deck that included the matching networks stopped while it was
read, with "Undefined parameter [pi]" on the series resistor of lq12.

Cause. ngspice does not know pi inside a brace expression of a netlist
line.

Fix. The resistor is written with the numeric value of 2 pi, so R is still
2 pi 24.125 GHz L / 12.

Run. A deck with the two inductors of the networks alone (0.26 nH and
0.63 nH) gave a Q of 12.0 at 24.125 GHz, and the AC testbench at typical then
ran.
