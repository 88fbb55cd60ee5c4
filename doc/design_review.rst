.. ===========================================================================
.. design_review.rst        Findings of the plan's review and their cover
.. ===========================================================================

1. Design review
================

Before design work the plan was worked through against the specification
alone, case by case, by hand calculation from the kit's npn13G2 VBIC and
sg13_hv PSP parameters, so each case below was an estimate until the named
bench ran. A second pass over the plan added case S1. The following table
gives each failing case, its severity, its fix and the test or run that now
covers it.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - NB_TAIL (1.2 to 1.4 pF of tail gates) charged from 0 V by the 50 uA
       reference takes 15 to 26 ns at slow_cold, against the 20 ns wake-up
       limit.
     - Serious
     - Every gate line is driven by a diode of at least 200 uA (250 uA units)
       from a first mirror, and budgeted as C VGS / I plus three C / gm,
       at most 10 ns at slow_cold.
     - wakeup bench at every corner, printing nb_tail_ns beside wake_ns.
   * - R2
     - The idle emitter node sits one steering swing above its on level. With
       0.45 to 0.6 pF on it the first edge comes 80 to 170 ps late and the
       old pair turns off as IT / (1 + t / (CE re)), so contrast read 250 ps
       after the edge is 4.7 to 14 dB against 20 dB.
     - Serious
     - Steering swing of 0.25 V from the level-shift pair, emitter nodes at
       most 0.35 pF with Cp as the input match's series element, contrast read
       at the centre of each wavelet, economy wavelets of 1 ns.
     - wavelet bench in both modes at every corner (function_typical,
       function_corners), delay_ps printed by rise_fast and rise_eco.
   * - R3
     - Reading one peak per half carrier period moves the 10-90 time of a
       40 to 60 ps edge by -18 to +45 percent with the carrier's phase.
     - Serious
     - Edges at four carrier phases and an envelope averaged over a sliding
       half carrier period. The plain half-period RMS still moved a 60 ps
       first-order edge by up to 9 percent with phase, so the envelope is
       detected in quadrature at the carrier over the same window, and the
       detector's own 10-90 time is taken out in root-sum-square.
     - tests/envelope_test.tcl: 60 ps logistic and first-order edges at eight
       phases within 5 percent, a 120 ps edge, unequal rise and fall on both
       ports, delay, contrast, wake-up, and bad inputs.
   * - R4
     - Complementary steering levels from one extra inversion differ by a
       stage delay (40 to 70 ps at slow_cold), which splits the tail during
       the edge and can take both levels low.
     - Serious
     - The levels come from an NMOS differential pair steering ILS between
       two load resistors, so they are complementary by construction, driven
       by chains of equal depth.
     - skew bench (ctrl_driver loaded by steer_quad), project row
       steering_skew of at most 10 ps at every corner; vce bench.
   * - R5
     - With VB raised to VCC in power-down both emitter nodes float near
       2.15 V, and after PD exit the deselected quad device sits at 1.42 to
       1.57 V VCE.
     - Serious
     - A keeper divider holds VB at 0.85 VCC in power-down, and the
       level-shift current comes up no earlier than the tail current.
     - vce bench from the power-down operating point, PD released with CTRL
       at 0 and at 1, the first opposite edge 25 ns later, both modes, at
       2.625 V, -40 C and 125 C at every corner.
   * - R6
     - Grounding the gates of the switched tail half pulls NB_TAIL below
       threshold, so both ports go dark for about 7.5 ns on a mode change.
     - Serious
     - The economy half is cut by a source switch, and NB_TAIL is never
       touched.
     - wavelet bench: ECO toggled both ways under CW, printing eco_dip_db.
   * - R7
     - The real part of the emitter input resistance spans 18 to 48 ohm, not
       21 to 44 ohm.
     - Minor
     - Match centred on the geometric mean, about 29 ohm.
     - sparam bench at fast_cold and slow_hot (return_loss).
   * - R8
     - An edge from a settled state reads 10 to 15 percent faster than one
       inside a 500 ps train.
     - Minor
     - Rise benches take a first edge and then a train, and print every edge.
     - rise_fast, rise_eco.
   * - R9
     - A final gain taken from the end of the same 30 ns run lowers the
       reference when settling is late.
     - Minor
     - The reference comes from an awake run in the same deck.
     - wakeup bench.
   * - R10
     - One time constant per edge cannot follow the old pair's 1/t decay, so
       long pulse-train spectra understate the leakage.
     - Minor
     - Separate turn-on and turn-off time constants for each mode.
     - Model bench, not built yet (listed in signoff/pending).
   * - R11
     - A whole CI run is 100 to 140 CPU-minutes, most of it in vce.
     - Minor
     - Planted faults aim at short benches, never at vce or wakeup.
     - The fault entries in signoff/kisteer.toml.
   * - S1
     - No RF input level is agreed. With 2 mA per side the emitter current
       reaches zero on peaks near -9 dBm (fast) and -13 dBm (economy), and
       the VCE budget leaves out the RF swing.
     - Serious
     - The macro is rated for at most -10 dBm in fast mode and -14 dBm in
       economy mode, below the 1 dB compression point at every corner. The
       tail current stays at 2 mA per side, because no oscillator level is
       specified to size it for.
     - compression bench, project rows compression_fast and compression_eco
       at every corner; vce bench at the rated maximum of each mode; project
       rows rise_fast_max_input, rise_eco_max_input and function_max_input
       at tt.
