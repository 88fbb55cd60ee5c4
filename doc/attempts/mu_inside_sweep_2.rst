.. ===========================================================================
.. mu_inside_sweep_2.rst    Second attempt on the least mu inside the sweep
.. ===========================================================================

Least mu inside the sweep, attempt 2
====================================

The sweep widened to 1 GHz to 3 THz, in a copy of the deck that signoff
wrote for ``stability --corner tt``, fast mode with CTRL low, run with
ngspice in the same folder.

==========  ==========  ===========  ==========  ===========
Corner      mu, dm      at           mu, cm      at
==========  ==========  ===========  ==========  ===========
tt          1.00018     3000 GHz     1.00018     3000 GHz
==========  ==========  ===========  ==========  ===========

mu keeps falling toward 1 as the frequency rises, because every port turns
into its pin capacitance and reflects almost all of the incident wave
(largest reflection 0.99982 at 3 THz). A wider sweep moves the minimum
along with its top edge.
