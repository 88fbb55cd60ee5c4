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

Cause. The npn13G2 model carries a self-heating node. Newton iterations from
a poor start pass through states where that node has no value, and in
power-down several emitter nodes are held only by junction leakage.

Fix. The simulator option rshunt=1e12 puts 1 Tohm from every node to ground
in every bench. It adds at most a few pA a node, against microamperes of
power-down current, and it gives the floating nodes a path for the solver.
Self-heating stays on.

Run. The same two decks with the option converged (isolation at fast_hot with
mismatch, 40.3 to 64.0 dB over 8 samples, and wakeup at slow_cold, 5.14 ns,
both from signoff sim on the schematic).
