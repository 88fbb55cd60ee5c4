.. ===========================================================================
.. design_review.rst        Findings of the plan's review and their cover
.. ===========================================================================

1. Design review
================

Before design work the plan was worked through against the specification
alone, case by case, by hand calculation from the kit's npn13G2 VBIC and
sg13_hv PSP parameters, so each case below was an estimate until the named
bench ran. A second pass over the plan added case S1. A reading of the first
cut's netlists and waveforms added cases C1 to C7, a pass over the changes to
the plan that followed added cases P1 to P5, and the new control driver was
worked through once more, from the specification, the plan and the driver's
own design notes alone, for cases D1 to D5. The built switch was then read
and run as at a design review, with its figures read again by independent
measurements, for cases B1 to B7, and the plan's answer to them was worked
through by hand for cases A1 to A10, of which A2, A3, A4, A8 and A10 concern
the drawing of the whole macro. The following table gives each failing case, its severity, its fix and the test
or run that now covers it.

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
     - Edges at four carrier phases, and the envelope detected at the
       carrier. The three-boxcar quadrature detector first used here was
       replaced by the analytic-signal detector of case B4.
     - tests/envelope_test.tcl: 40, 60 and 100 ps logistic and first-order
       edges at eight phases within 5 percent (the first-order 40 ps edge at
       135 and 315 degrees is a listed miss at 8 percent), unequal rise and
       fall on both ports, delay, contrast, wake-up, and bad inputs.
   * - R4
     - Complementary steering levels from one extra inversion differ by a
       stage delay (40 to 70 ps at slow_cold), which splits the tail during
       the edge and can take both levels low.
     - Serious
     - The levels come from a differential pair steering ILS between two
       load resistors, so they are complementary by construction. Since case
       C1 the pair is an npn13G2 current-mode pair behind one receiver.
     - Project row steering_skew of at most 10 ps at every corner, read
       from SEL_A and SEL_B in the macro's own rise_fast run; vce bench.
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
   * - U1
     - A 1 us ramp with PD high, released 1 us after VCC is up, gives
       2.10 V of VCE (slow_cold, -40 C).
     - Serious
     - Power-up sequence stated in datasheet section 3.
     - vce bench power-up runs, every corner.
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
     - The fault entries in signoff/kisteer.toml and signoff/kisteer_drawn.toml.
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
   * - C1
     - Three sg13_hv CMOS levels and an overlap latch put the CTRL-to-envelope
       delay at 245 to 477 ps, and the two directions differed by up to
       77 ps at slow_hot, so a 502 ps CTRL period cut wavelets of about 425
       and 580 ps.
     - Serious
     - One sg13_hv receiver, its output scaled by an rppd divider into a
       window just below VCC against a matched reference divider, then an
       npn13G2 current-mode pair with a cascoded ILS into the followers.
       Each isolated wavelet is measured from its own idle operating point.
     - Project rows delay_fast (at most 250 ps, rise_fast), wavelet_width_difference
       (at most 10 ps, both modes) and wavelet_offset_fast (a 30 ps band)
       from the isolated bench at every corner; steering_skew from the
       macro's own SEL_A and SEL_B.
   * - C2
     - The bases of both pairs reached AC ground only through the VB line.
       With the 0.3 nH route the common-mode input reflection reached 2.3
       near 35 GHz and the common-mode mu was -1.2.
     - Serious
     - A 0.8 pF cap_cmim bypass at each pair's bases inside cb_pairs, drawn
       and extracted, fed from VB through 40 ohm of rppd a pair (now
       0.66 pF and 61 ohm). The VB route is drawn and its estimate spliced
       into the extraction (case A2).
     - stability bench, differential and common mode of every port, 1 to
       200 GHz, four project rows at every corner; sparam and isolation.
   * - C3
     - In power-down the emitter nodes, TAIL_P, TAIL_N, SEL_A and SEL_B were
       held only by the option rshunt (TAIL_P at 1.397 V against 1.917 V
       between 1e12 and 1e15 at slow_cold).
     - Serious
     - Four trickle sinks of about 1 uA in steer_quad, mirrored from the
       IREF line, hold SEL_A, SEL_B and both tails, so the followers and the
       quad set every emitter node. rshunt left the sign-off options.
     - Every bench runs without rshunt; the vce and wakeup benches start from
       the power-down operating point; supply_pd_stretch with CTRL low and
       high.
   * - C4
     - The vce bench covered PD exit and one edge only.
     - Moderate
     - PD entry, an ECO change both ways and a 500 ps edge train added, at
       the rated maximum input of each mode, with the driver's new pair in
       the skew bench.
     - vce_limit and driver_vce at 2.625 V, -40 C and 125 C, every corner.
   * - C5
     - No bench checked the bias that the operating point reached, and every
       run prints that the temperature limiting function received NaN.
     - Moderate
     - The bias bench prints the tail current per side in each mode, VB,
       both steering levels, NB_TAIL and the junction biases, with project
       rows. The NaN comes from ngspice's first plain Newton iteration from
       the all-zero start: the CMOS outputs of the control and power-down
       logic start undefined and swing by kilovolts, and the HBTs whose
       current paths they drive take it into self-heating. It is not
       removed (open item, out of reach after three recorded attempts).
     - Eight bias rows at every corner; the Newton trace and the device
       trace in the whole-switch notes, section 5; the attempt notes on
       the first operating point, attempts 1 to 3.
   * - C6
     - A symbol renamed in a copy of base_bias.sch left make netlist passing
       and moved the power-down current from 2.99 to 6.67 uA. A wrong
       PDK_ROOT gave an empty log.
     - Serious
     - The netlist rule fails on "IS MISSING", deletes its output and checks
       the kit before xschem runs.
     - tests/netlist_test.tcl in make test, with PDK_ROOT set to nokit.
   * - C7
     - Edge levels were read 150 to 210 ps before the next transition or in
       the record's last 60 ps, on settling outputs, and the half-period
       detector rippled at twice the carrier.
     - Serious
     - Both levels at fixed offsets from each output transition, and a
       detector without ripple at twice the carrier (case R3, now case B4).
     - tests/envelope_test.tcl, including a creeping train whose three equal
       edges must read within 0.5 percent of each other.
   * - P1
     - A rail-to-rail receiver output on an HBT base gives 2.26 V VCE at
       2.625 V and -40 C, and moves the pair's emitter node by 0.55 to 1.3 V.
     - Serious
     - The receiver drives only the divider window, whose top is VCC, so the
       pair's node moves by half the window (about 0.18 V).
     - driver_vce (skew bench) and vce_limit; steering_skew.
   * - P2
     - The core makes an isolated wavelet nominally short, and nothing
       measured its width.
     - Serious
     - Isolated bench printing the 50 percent width of each port and mode
       and its offset from the CTRL width.
     - wavelet_width_difference and wavelet_offset_fast at every corner.
   * - P3
     - Rail clamps in power-down give about 1.9 V quad VCE, or 24 to 34 uA
       at 125 C.
     - Serious
     - Trickle sinks instead of clamps (case C3).
     - vce bench from the power-down operating point; supply bench.
   * - P4
     - A larger tail for a stronger source forward-biases the CB
       base-collector junction (0.54 V at 4 mA and 2.375 V).
     - Moderate
     - The tail stays at 2 mA a side with the rated input of case S1. A
       larger tail needs RL scaled as 1/IT and new matches.
     - bias_cb_vbc at every corner; compression rows.
   * - P5
     - A bypass of 0.1 to 0.3 pF resonates with a 0.3 nH route at 17 to
       29 GHz.
     - Moderate
     - 0.8 pF a pair, so the resonance lies near 10 GHz, with the route
       damped by the two 40 ohm resistors in parallel.
     - stability bench at every corner.
   * - D1
     - The receiver's threshold follows VCC and its own device ratio, not
       vctl, so the A and B widths of isolated wavelets part by about 12 ps
       where vctl and VCC differ by 0.25 V.
     - Moderate
     - Receiver ratio centred between the corners where vctl is above and
       below VCC, the best of three ratios run, and centred again for the
       drawn load on ctrl_n. The difference stays at up to 13.16 ps at
       slow_cold and 12.86 ps at fast_hot on the drawn macro, unmet and
       listed, because the spread between those corners is about 26 ps.
     - wavelet_width_difference at every corner, with its three attempts in
       the control driver notes, section 4.6, and the re-centring in
       section 4.8.
   * - D2
     - Nothing in the driver itself orders ILS after the tail current at
       wake-up. The order rests on the gate lines' charging.
     - Moderate
     - bias_gen loads NB_LS with a MOS capacitor, so NB_LS settles after
       NB_TAIL. Measured in the driver's own runs, ILS reaches 50 and 90
       percent after the tail at every corner and temperature tried.
     - vce bench from the power-down operating point at every corner.
   * - D3
     - Nodes between two off devices in the driver (the pair's tail, the
       sink and switch stacks, a NAND stack) move with rshunt in power-down.
     - Minor
     - None. Each is set by the subthreshold leakage of the devices on
       either side and bears on no VCE or current.
     - Power-down operating point without rshunt at every corner.
   * - D4
     - The driver draws 3.2 mA with CTRL low and 4.5 mA with CTRL high,
       above the plan's 3.0 mA, because the window divider conducts only with
       the receiver output low.
     - Minor
     - Plan figures superseded by the supply bench.
     - supply bench in every state, each mode with CTRL low and high;
       supply_fast holds the worst fast-mode state, CTRL high.
   * - D5
     - The window was stated as 0.36 V at every corner. It runs from 0.32 to
       0.40 V.
     - Minor
     - Control driver notes corrected.
     - Reading only.
   * - B3
     - The old pair's current decays as CE VT / t after each edge, so at
       slow_hot the old port still carried 1.2 mV 500 ps after a train edge
       against 0.32 mV static: about 32 dB of isolation during a train
       against the static 42.6 dB, and nothing read it.
     - Moderate
     - None needed in the circuit, because the train figure holds 25 dB at
       every corner (case A5 gives the levers). Both figures are stated in
       the datasheet.
     - rise_fast and rise_eco at every corner: train_isolation_fast and
       train_isolation_eco, the old port against the new port over the
       carrier period that ends 500 ps after each CTRL edge, at least 25 dB.
   * - B4
     - The boxcar detector read the fast-mode falls 7 to 15 percent longer
       than an analytic-signal envelope, on a fast drop into a slow tail
       whose carrier phase turns, and a record cut short was read without
       complaint with 3 or 4 of its 5 edges.
     - Low
     - The envelope is the analytic signal by FFT, flat over the envelope's
       band, with no root-sum-square step (measurement notes, section 1).
       Every reading takes its record's planned end and CTRL edge count and
       fails on a short record.
     - tests/envelope_test.tcl: the drop-plus-tail shape at eight phases as
       a fall and a rise (-1.6 to +2.5 percent), records cut to 4500 and
       5500 lines, a record with four of five edges.
   * - B5
     - In the economy train at tt the model's delay was 120.7 ps on every
       edge against 83.3 ps in the transistors on the first train edge,
       because the model held no state for the partly recovered deselected
       emitter node, and no parameter set existed for a parent netlist.
     - Moderate
     - A recovery section per port that follows the node's logarithmic
       recovery, with its time constant and delay advance from the core
       block runs; comparisons on the economy rise and every train edge's
       delay in both modes (model notes).
     - model bench at every corner: model_rise_eco (at most 20 percent) and
       model_delay (at most 20 ps); tests/model_test.tcl.
   * - B1
     - Every stability row was worst at the 200 GHz top of its sweep,
       because the matching inductors were ideal with a fixed series
       resistance, so the ports became lossless opens. With drawn-spiral
       inductors and the strap inductances spliced in, fast_cold showed
       -2.76 ohm into the selected collectors in common mode near 201 GHz
       (common-mode reflection 1.164, mu -0.99), and every corner showed
       about -1 mohm into the device bases in differential mode.
     - Serious
     - Each matching inductor is modelled as the kit's inductor2 spiral
       with skin-effect loss, turn and substrate capacitance and a
       self-resonance, Q 12 at 24.125 GHz. Each bypass returns to ground
       through 10 ohm and the base bar carries 100 ohm between its ends, in
       the schematic and the drawing (whole-switch notes, sections 7 and 9).
     - stability bench, 1 to 450 GHz, every state and mode at every corner:
       mu and the port reflections in both modes, and the least real part
       into the emitters, collectors, device bases and tails (node rows, at
       least 0 ohm); spiral bench (Q of each inductor). The least mu sits at
       the top of the sweep, so the two rows that ask for it inside the
       sweep stay open with three recorded attempts.
   * - B2
     - At -40 C and 2.625 V both steering levels rose from 1.87 V to 1.98 V
       about 2.6 ns after PD fell, while the emitter nodes sat at 1.48 V,
       because the followers carried only their trickle and NB_EF's rise
       coupled into SEL through the sinks. The quad's forward VBC reached
       0.531 V against 0.45 V (vce bench, slow_cold, before the fix).
     - Moderate
     - A 15 kohm bleed from each steering level to its sink's switched
       source conducts with PDB, ahead of NB_EF and NB_TAIL (control driver
       notes, section 4.7). 0.402 V at slow_cold after the fix.
     - vce bench at every corner, 2.625 V, -40 C and 125 C: dynamic_quad_vbc
       (at most 0.45 V) and dynamic_cb_vbc (at most 0.3 V) over PD exit, the
       train and both mode changes, with the carrier's peaks printed apart.
   * - B6
     - Economy mode with CTRL high draws 7.9 mA at tt against 6.6 mA with
       CTRL low, and only the latter was read.
     - Low
     - None needed in the circuit.
     - supply bench, every state (idd_fast_a_ma, idd_fast_b_ma,
       idd_eco_a_ma, idd_eco_b_ma, idd_pd_a_ua, idd_pd_b_ua); the rows take
       the worst state of each mode.
   * - B7
     - An unset PDK_ROOT failed deep in Magic's log; ``make plots`` installed
       gnuplot with its recommends and reran the spectra every time; the
       input level was defined per pin in one place and differentially in
       another; the README claimed mirror-image buses in steer_quad and a
       delay under 100 ps; the datasheet lacked the CMOS thresholds and
       capacitance, the IREF pin voltage and the RF pins' DC paths; the
       figure tables read the sign-off configuration with a TOML parser of
       their own.
     - Low
     - The Makefile checks the kit first; gnuplot without recommends; the
       spectra are a file target; one input-level definition (available
       power of the 100 ohm differential source); README corrected from the
       extraction of steer_quad; the configuration is read through Python's
       TOML reader and tcllib's json, because sign-off's report.json names
       no figure for a row.
     - pins bench at every corner (ctrl_threshold_v, eco_threshold_v,
       pd_threshold_v, the input capacitances, iref_v, rfin_dc_ohm,
       rfa_dc_na); ``make`` with PDK_ROOT unset.
   * - A1
     - Letting the followers trail the tail forward-biases the quad, by
       0.47 to 0.56 V with a follower at its trickle.
     - Serious
     - The follower bleeds of case B2 conduct from PDB on, so both followers
       carry current before NB_TAIL rises. The bleeds leave the gate lines
       alone, so ILS keeps its order after the tail (case D2).
     - vce bench rows of case B2; wakeup bench (nb_tail_ns).
   * - A7
     - 0.32 pF in cb_pairs, 0.03 pF of quad collector and a 10 fF route add
       to more than the 0.35 pF budget of an emitter node.
     - Minor
     - cb_pairs alone is held to 0.31 pF.
     - cb_pairs_alone bench, idle_emitter_capacitance at most 0.31 pF, 0.300
       pF at slow_cold.
   * - A5
     - A trickle on the old emitter node only slows its release (CE dV/dt =
       I_cb - I_sink), and a source drives the deselected quad device to
       about 1.8 V VCE.
     - Moderate
     - No trickle is used as a release lever. The levers left are a smaller
       CE and a charge of at most 70 fC injected at the edge, and neither is
       needed while the train isolation holds 25 dB.
     - train_isolation_fast and train_isolation_eco of case B3.
   * - A9
     - Benches write no cache and CI commits nothing, so a parameter set
       for a parent netlist must be kept by hand and can go stale.
     - Minor
     - ``make model-params`` writes model/kisteer_params.lib outside CI, a
       section per corner; the model bench derives its own parameters in CI
       and prints params_drift_pct against the committed set, failing when
       the set or a corner is missing.
     - model bench at every corner (params_drift_pct); parent-deck and
       parameter-set tests in tests/model_test.tcl.
   * - A2
     - An inductance inside a drawn cell fails LVS and Magic extracts none,
       so the base straps, the bypass returns and the VB route between
       base_bias and the pairs had no place in any netlist once both were
       inside kisteer_active.
     - Serious
     - ``make splice`` (tcl/splice.tcl) moves named device terminals of
       sign-off's flat extraction of kisteer_active to new nets and joins
       them with the estimated inductances of layout/kisteer_active.splice,
       failing on a missing net or device. The VB route is spliced as
       21 pH from base_bias's decoupling to its pin, then 5 pH to pair A's
       damping resistor and 73 pH to pair B's (1 nH/mm). kisteer.toml gives
       the spliced netlist to every bench through its netlist key, and
       kisteer_drawn.toml keeps DRC and LVS on the drawing.
     - tests/splice_test.tcl; routes bench of the drawn configuration
       (route_vb_*_ph and route_vb_*_um).
   * - A3
     - Every 10 pH of RFIN route adds j1.5 ohm to the input, and the return
       loss in fast mode at fast_cold reaches -8 dB at 40 to 60 pH.
     - Serious
     - The Cp input plates lie at cb_pairs's sides, and the RFIN_P and
       RFIN_N pins sit straight out from them at the macro's left and right
       edges, 22.8 um of 6 um Metal5, estimated at 11.3 pH and spliced into
       the extraction. The route from each pin to its shunt spiral, outside
       the cell, is 10 pH in the input match's netlist.
     - rfin_route row of the drawn configuration (11.3 pH, at most 15); the
       return-loss rows of the switch on the spliced macro.
   * - A4
     - Once the benches run the drawing, a fault that patches only a
       schematic changes no bench, and the layout fault patched a script
       that is now replaced.
     - Serious
     - follower_base_copied patches cells/ctrl_driver.sch and
       layout/ctrl_driver.tcl alike, and tail_source_short patches
       cells/bias_gen.sch and layout/bias_gen.tcl alike; both are built by
       ``make netlist layout splice``. tail_source_short also moves the
       gain and time constants that the model takes from its block runs.
       base_strap_missing now patches layout/cb_pairs.tcl.
     - The faults of kisteer.toml (isolation, bias_tail_fast) and of
       kisteer_drawn.toml (lvs).
   * - A6
     - Gear integration at a 0.5 ps step damps a 300 GHz mode by a damping
       ratio of about 0.06, so a slowly growing mode would read as decaying.
     - Moderate
     - The step deck runs trapezoidal integration with at most 0.1 ps a step,
       set in the deck over the configuration's gear.
     - stability_step bench at every corner: a 1 mA, 1 ps kick on VB and on
       RFIN_P in every state, step_decay at most 1 (late against early
       slope).
   * - A8
     - A 40 to 100 um VB route puts the bypass resonance at 18 to 28 GHz,
       against the rule of 12 GHz or below.
     - Minor
     - The rule is a damping rule. With the drawn route, 26 pH to pair A's
       bypass and 94 pH to pair B's, each 0.66 pF bypass resonates at 38 and
       20 GHz behind 61 ohm and its 10 ohm return, a Q of 0.09 and 0.17
       (hand calculation from the splice table).
     - stability and stability_step benches on the spliced macro, kick on VB.
       No simulation reads the Q itself.
   * - A10
     - The model's core run included kisteer_core.spice with a 0.3 nH route
       of its own, apart from what the benches ran.
     - Minor
     - benches/core_rig.sp, which the model's block runs include, places
       kisteer_active behind the input match as spice/kisteer.spice does, so
       sign-off gives it the same spliced extraction as every bench, and
       kisteer_core.spice is gone.
     - model bench at every corner; its command lists kisteer_active as its
       only cell.
