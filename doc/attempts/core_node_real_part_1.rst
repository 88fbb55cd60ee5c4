.. ===========================================================================
.. core_node_real_part_1.rst  First attempt on the core nodes' real part
.. ===========================================================================

Core nodes' real part, attempt 1
================================

A resistor of 10 ohm in series with the bases of each side of each pair
(XQAP, XQAN, XQBP and XQBN), between the spliced strap and the device, in a
scratch copy of the stability deck at tt, fast mode, CTRL low. The extracted
core and every other element were as committed.

========================  ============  ============
Figure                    As built      Attempt 1
========================  ============  ============
re_collector_cm_ohm       -0.343        0.256
re_base_dm_ohm            -7.34e-4      -6.69e-4
re_collector_dm_ohm       0.856         0.766
mu_dm_min                 1.00114       1.00111
========================  ============  ============

The collectors were cured, the bases were not.
