.. ===========================================================================
.. width_difference_2.rst   Second attempt on the isolated width difference
.. ===========================================================================

Isolated width difference, attempt 2
====================================

MP0 widened from 4.5u to 6.5u (ng=2), which raises the receiver's threshold
and lengthens port A against port B, on the same drawn core. Each line below
is what ``signoff sim signoff/kisteer.toml isolated --corner C -j 1``
printed. slow_hot was not run, because attempt 1 placed it between
slow_cold and tt.

::

    isolated tt: width_fast_b_ps=479.46, offset_fast_ps=-20.806..-19.478, width_fast_a_ps=480.26, width_difference_ps=0.801..1.092, width_eco_b_ps=451.31, offset_eco_ps=-48.949..-47.33, width_eco_a_ps=452.41
    isolated slow_cold: width_fast_b_ps=480.04, offset_fast_ps=-28.31..-20.217, width_fast_a_ps=471.44, width_difference_ps=8.026..8.598, width_eco_b_ps=443.97, offset_eco_ps=-63.805..-56.284, width_eco_a_ps=435.94
    isolated fast_cold: width_fast_b_ps=480.47, offset_fast_ps=-19.806..-15.063, width_fast_a_ps=484.66, width_difference_ps=4.195..4.348, width_eco_b_ps=456.15, offset_eco_ps=-44.125..-39.229, width_eco_a_ps=460.5
    isolated fast_hot: width_fast_b_ps=479.76, offset_fast_ps=-20.51..-7.454, width_fast_a_ps=492.27, width_difference_ps=12.506..13.305, width_eco_b_ps=457.71, offset_eco_ps=-42.564..-28.709, width_eco_a_ps=471.02

Worst 13.3 ps at fast_hot. slow_cold moved by +3.6 ps and fast_hot by
+3.7 ps, so the 22 ps between them cannot be brought within 10 ps of zero
at both.
