.. ===========================================================================
.. mu_inside_sweep_3.rst    Third attempt on the least mu inside the sweep
.. ===========================================================================

Least mu inside the sweep, attempt 3
====================================

Attempt 2 at fast_cold, the one corner where the 450 GHz sweep found a
differential minimum inside it (318 GHz), fast mode with CTRL low.

==========  ==========  ===========  ==========  ===========
Corner      mu, dm      at           mu, cm      at
==========  ==========  ===========  ==========  ===========
fast_cold   1.00019     3000 GHz     1.00019     3000 GHz
==========  ==========  ===========  ==========  ===========

The dip near 318 GHz (1.001) lies above the value at 3 THz, so the least
mu is again on the top edge. A passive port tends to a lossless reactance,
so mu tends to 1 from above at any corner, and its minimum over a sweep
falls on the sweep's top edge unless a resonance dips it below that value.
