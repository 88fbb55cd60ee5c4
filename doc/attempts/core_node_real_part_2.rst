.. ===========================================================================
.. core_node_real_part_2.rst  Second attempt on the core nodes' real part
.. ===========================================================================

Core nodes' real part, attempt 2
================================

Attempt 1 with 200 ohm added between the device-side bases of the P and N
device of each pair, in the same scratch deck (tt, fast mode, CTRL low).

========================  ============  ============
Figure                    As built      Attempt 2
========================  ============  ============
re_collector_cm_ohm       -0.343        0.256
re_base_dm_ohm            -7.34e-4      2.35e-5
re_collector_dm_ohm       0.856         0.693
re_emitter_dm_ohm         1.77          1.78
mu_dm_min                 1.00114       1.00106
========================  ============  ============

Every node is positive in this state. The change is not in the schematic or
the drawing yet, and the other three states and the other corners were not
run with it.
