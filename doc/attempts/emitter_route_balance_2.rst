.. ===========================================================================
.. emitter_route_balance_2.rst  Second emitter route layout of kisteer_active
.. ===========================================================================

Emitter route balance, attempt 2
================================

The EB stub came straight down from pair B's own emitter strap at 20.15 um
from the axis, and the EA stub ran outside pair B's plate at 27 to 29 um,
with jogs on TopMetal2 at both ends. The quad's row A was still uppermost,
so the EB stub crossed it. Same private extraction of cb_pairs and
steer_quad as attempt 1.

==========================  ==========
Figure                      Attempt 2
==========================  ==========
EA route                    4.69 fF
EB route                    2.59 fF
A against B                 2.10 fF
EA to EB coupling, whole    1.8 fF
==========================  ==========

Both routes met 5 fF, but pair A's emitter is one pair height farther from
the quad than pair B's, so its stub is about 30 um longer. Most of the
remaining coupling was the EB stub crossing the quad's row A.
