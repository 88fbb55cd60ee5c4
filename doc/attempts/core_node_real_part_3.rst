.. ===========================================================================
.. core_node_real_part_3.rst  Third attempt on the core nodes' real part
.. ===========================================================================

Core nodes' real part, attempt 3
================================

Attempt 1 with 30 ohm in place of 10 ohm in each side's bases and no
resistor between P and N, in the same scratch deck (tt, fast mode, CTRL
low).

========================  ============  ============
Figure                    As built      Attempt 3
========================  ============  ============
re_collector_cm_ohm       -0.343        0.256
re_base_dm_ohm            -7.34e-4      -5.60e-4
re_collector_dm_ohm       0.856         0.633
========================  ============  ============

A larger series resistance barely moves the bases, because the negative
conductance of the device path is about 1 mS against a 16 pH strap.
