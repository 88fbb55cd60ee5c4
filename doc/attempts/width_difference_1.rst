.. ===========================================================================
.. width_difference_1.rst   First attempt on the isolated width difference
.. ===========================================================================

Isolated width difference, attempt 1
====================================

The control driver with its receiver at MP0 4.5u ng=2 and MN0 10.5u, on the
drawn core with the collector bars lifted off the emitters. Each line below
is what ``signoff sim signoff/kisteer.toml isolated --corner C -j 1``
printed, at each of the five corners.

::

    isolated tt: width_fast_b_ps=481.25, offset_fast_ps=-21.313..-19.04, width_fast_a_ps=478.4, width_difference_ps=2.304..2.844, width_eco_b_ps=452.98, offset_eco_ps=-49.035..-47.302, width_eco_a_ps=450.68
    isolated slow_cold: width_fast_b_ps=481.68, offset_fast_ps=-30.246..-18.596, width_fast_a_ps=469.48, width_difference_ps=11.277..12.195, width_eco_b_ps=445.48, offset_eco_ps=-65.52..-54.788, width_eco_a_ps=434.21
    isolated slow_hot: width_fast_b_ps=486.97, offset_fast_ps=-20.326..-13.289, width_fast_a_ps=479.41, width_difference_ps=6.369..7.563, width_eco_b_ps=457.17, offset_eco_ps=-48.936..-43.094, width_eco_a_ps=450.8
    isolated fast_cold: width_fast_b_ps=481.8, offset_fast_ps=-18.492..-16.26, width_fast_a_ps=483.44, width_difference_ps=1.64..2.095, width_eco_b_ps=457.39, offset_eco_ps=-42.907..-40.22, width_eco_a_ps=459.48
    isolated fast_hot: width_fast_b_ps=481.65, offset_fast_ps=-18.646..-9.391, width_fast_a_ps=490.32, width_difference_ps=8.671..9.605, width_eco_b_ps=459.49, offset_eco_ps=-40.807..-30.618, width_eco_a_ps=469.09

Worst 12.2 ps at slow_cold, with port A the shorter. Port A is the longer at
fast_hot, so the receiver ratio was moved to raise its threshold.
