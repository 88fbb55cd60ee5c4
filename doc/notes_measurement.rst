.. ===========================================================================
.. notes_measurement.rst    Design failures of the envelope measurement
.. ===========================================================================

Envelope measurement notes
==========================

1. Half-period RMS read edges long
----------------------------------

Symptom. The first envelope measurement took the RMS of the differential
output over a sliding half carrier period, times the square root of 2. In
tests/envelope_test.tcl it read a 60 ps logistic edge as 60.0 to 63.5 ps and a
60 ps first-order edge as 62.9 to 65.6 ps, depending on the carrier's phase,
so 12 of the 16 phase cases missed the 5 percent bound.

Cause. On an edge the squared output has a term at twice the carrier whose
amplitude follows the envelope's slope, and a half-period window does not
cancel it. The window also widens the edge, as any detector does.

Fix. The envelope is now detected in quadrature at the carrier, averaged over
the same sliding half period, which has no ripple at twice the carrier. The
detector's own 10-90 time (0.8 of the window, 16.6 ps) is taken out of each
reading in root-sum-square, as an oscilloscope's rise time is.

Run. tests/envelope_test.tcl then read the logistic edges as 59.5 to 60.7 ps
and the first-order edges as 57.9 to 62.1 ps at all eight phases.

2. Levels read on the transition at slow_hot
--------------------------------------------

Symptom. rise_eco at slow_hot stopped with "an edge of 7.95 ps is within the
detector's own 16.6 ps".

Cause. The levels of each edge were read just before the CTRL edge and just
before the next one. The driver delays the output by up to 480 ps at
slow_hot, so the window before the next CTRL edge fell on the output's own
transition.

Fix. Each output transition is first placed where the selected port crosses
the middle of its whole range, and the levels are read over a 60 ps plateau
that ends 150 ps before this transition and before the next. The record of
the edge benches was lengthened to 4 ns, so the last edge has a plateau too.
A test case with the output 450 ps behind CTRL in a 500 ps train was added.

Run. rise_eco at slow_hot (signoff sim, schematic) then read rise times of
61.9 to 73.8 ps and delays of 399 to 477 ps.

3. Contrast read on the old state
---------------------------------

Symptom. With the transistor-level driver, the wavelet bench at tt read five
of its ten contrasts near -80 dB.

Cause. The contrast was read at the centre of each CTRL interval, 250 ps
after a 500 ps edge, while the output follows CTRL by about 320 ps at tt, so
the reading fell on the previous state.

Fix. Contrast is read at the centre of each output wavelet, between the new
envelope's 50 percent points after two successive CTRL edges.

Run. The wavelet bench at tt (signoff sim, schematic) then read 29.3 to
34.2 dB, and 26.0 to 31.5 dB at slow_hot.
