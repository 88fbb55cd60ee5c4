.. ===========================================================================
.. emitter_route_balance_1.rst  First emitter route layout of kisteer_active
.. ===========================================================================

Emitter route balance, attempt 1
================================

Both TopMetal2 stubs ran straight down from their Cp top plates, side by
side over pair B: EA at 23 um from the axis, EB at 17 um, with the quad's
row A uppermost under cb_pairs. The top cell held cb_pairs and steer_quad
only, extracted by ``signoff extract`` on a private configuration, and the
route capacitance is the top's net less the two leaves' own.

==========================  ==========
Figure                      Attempt 1
==========================  ==========
EA route                    5.2 fF
EB route                    5.5 fF
A against B                 0.3 fF
EA to EB coupling, whole    3.8 fF
==========================  ==========

A and B were balanced, but both routes were over 5 fF, and the A stub ran
over pair B's Cp plate, so EA and EB coupled by 3.8 fF against 0.5 fF in
cb_pairs alone. That coupling feeds the input into the idle emitter.
