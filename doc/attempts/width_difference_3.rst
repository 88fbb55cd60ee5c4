.. ===========================================================================
.. width_difference_3.rst   Third attempt on the isolated width difference
.. ===========================================================================

Isolated width difference, attempt 3
====================================

MP0 at 5.2u (ng=2), the ratio that puts slow_cold and fast_hot equally far
from zero by the two attempts before, on the same drawn core. It is the
ratio kept. Each line below is what ``signoff sim signoff/kisteer.toml
isolated --corner C -j 1`` printed, at each of the five corners.

::

    isolated tt: width_fast_b_ps=480.57, offset_fast_ps=-20.633..-19.708, width_fast_a_ps=479.09, width_difference_ps=1.04..1.48, width_eco_b_ps=452.35, offset_eco_ps=-48.41..-47.925, width_eco_a_ps=451.31
    isolated slow_cold: width_fast_b_ps=481.06, offset_fast_ps=-29.52..-19.204, width_fast_a_ps=470.21, width_difference_ps=10.071..10.847, width_eco_b_ps=444.92, offset_eco_ps=-64.887..-55.346, width_eco_a_ps=434.85
    isolated slow_hot: width_fast_b_ps=486.29, offset_fast_ps=-19.625..-13.963, width_fast_a_ps=480.12, width_difference_ps=5.081..6.175, width_eco_b_ps=456.51, offset_eco_ps=-48.315..-43.748, width_eco_a_ps=451.43
    isolated fast_cold: width_fast_b_ps=481.31, offset_fast_ps=-18.973..-15.799, width_fast_a_ps=483.91, width_difference_ps=2.598..2.936, width_eco_b_ps=456.94, offset_eco_ps=-43.345..-39.833, width_eco_a_ps=459.88
    isolated fast_hot: width_fast_b_ps=480.96, offset_fast_ps=-19.329..-8.678, width_fast_a_ps=491.04, width_difference_ps=10.079..10.974, width_eco_b_ps=458.83, offset_eco_ps=-41.459..-29.914, width_eco_a_ps=469.8

Worst 11.0 ps at fast_hot and 10.8 ps at slow_cold. The difference follows
the control level against VCC (control driver notes, section 4.6) and stays
unmet.
