.. ===========================================================================
.. emitter_route_balance_3.rst  Third emitter route layout of kisteer_active
.. ===========================================================================

Emitter route balance, attempt 3
================================

The quad's rows were swapped, so that row B faces pair B and the EB stub
lands on it without crossing row A. Row A's collector bar runs on past the
rows to meet the EA stub outside them, so the EA stub needs no jog at its
lower end. The EA stub was moved out to 28 to 30 um and then to 30.5 to
32.5 um from the axis, away from pair B's plate. The last step is the
committed drawing, in the whole kisteer_active of five leaves (routes
bench of the drawn configuration at tt).

==============================  ==============  ==============
Figure                          28 to 30 um     30.5 to 32.5 um
==============================  ==============  ==============
EA route                        4.94 fF         4.945 fF
EB route                        1.74 fF         1.39 fF
A against B                     3.20 fF         3.55 fF
EA to EB coupling, whole        1.51 fF         0.72 fF
==============================  ==============  ==============

The EA route stays under 5 fF and the stubs no longer run over each other,
but the difference is the EA stub's extra length over the substrate, about
0.05 fF/um over 55 um more. It cannot shrink while pair A's emitter lies a
pair height farther from the quad than pair B's, and padding the EB route to
match would take about 3.5 fF of metal on an emitter node. The row stays
open with its best figure, 0.3 fF, which came only with both routes over
5 fF and 3.8 fF of coupling between the emitters (attempt 1).
