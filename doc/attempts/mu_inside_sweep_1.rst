.. ===========================================================================
.. mu_inside_sweep_1.rst    First attempt on the least mu inside the sweep
.. ===========================================================================

Least mu inside the sweep, attempt 1
====================================

The stability bench from 1 to 450 GHz, 40 points a decade, on the extracted
core with the spliced straps, the spiral inductors and the base damping of
the whole-switch notes, section 9. ``signoff sim signoff/kisteer.toml
stability --corner C -j 1`` printed the following frequencies of the least
mu over the four states.

==========  ================  ================
Corner      mu_dm_fmin_ghz    mu_cm_fmin_ghz
==========  ================  ================
tt          450               450
slow_cold   450               450
slow_hot    450               450
fast_cold   318.4 to 450      450
fast_hot    450               450
==========  ================  ================

mu itself is at least 1.0008 everywhere. The least value sits on the top
edge except in two states at fast_cold, where a dip near 318 GHz is lower
than the edge.
