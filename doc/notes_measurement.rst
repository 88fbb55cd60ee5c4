.. ===========================================================================
.. notes_measurement.rst    Envelope measurement and its design failures
.. ===========================================================================

Envelope measurement notes
==========================

1. Measurement
--------------

tcl/envelope.tcl reads the ngspice records of the benches and prints the
figures. Each differential output is resampled onto a grid of 402 points a
carrier period and detected in quadrature at 24.125 GHz. Both products pass
three boxcars of half a carrier period in cascade, so the detector has a
triple zero at twice the carrier and its own 10-90 time is 27.2 ps. This is
taken out of every edge reading in root-sum-square.

Every output transition is placed where the selected port crosses the
middle of its whole range. Both levels of an edge are then read at fixed
offsets from that point, the same for every edge, as listed in the
following table.

.. list-table::
   :header-rows: 1
   :widths: 35 65

   * - Reading
     - Window, relative to the output transition
   * - Old level, both ports
     - Mean from -210 to -150 ps
   * - New level, both ports
     - Mean from +150 to +210 ps
   * - 10, 50 and 90 percent points
     - Searched from -150 to +150 ps
   * - Common mode before
     - Mean over one carrier period centred at -180 ps
   * - Common mode after
     - Mean over one carrier period centred at +25 ps

An edge whose windows leave the record, or overlap the windows of the next
edge, stops the measurement. The steering skew is read from SEL_A and
SEL_B inside the macro. Each level crosses the mean of its own settled
values, read 100 to 160 ps either side of the point where the two levels
cross each other. The width of an isolated wavelet is taken at 50 percent
between the idle level before its CTRL pulse and the envelope's peak.

The commands and their figures are given in the following table.

.. list-table::
   :header-rows: 1
   :widths: 30 30 40

   * - Command
     - Figures
     - Benches
   * - edges
     - rise_ps, fall_ps, delay_ps, cm_step_mv (port A, then port B)
     - rise_fast, rise_eco
   * - steering
     - skew_ps
     - rise_fast, rise_eco
   * - width FILE MODE
     - width_MODE_a_ps, width_MODE_b_ps, offset_MODE_ps, width_difference_ps
     - isolated
   * - contrast, dip, wake
     - contrast_db, eco_dip_db, wake_ns
     - wavelet, wakeup

`make test` runs tests/run.tcl, which ends with the counts of passed and
failed cases. Four first-order 40 ps cases are listed misses in
tests/misses.txt (section 3.4).

2. Figures
----------

The following figures come from `signoff sim` on the schematic of the first
cut, at tt and slow_hot only, at the default input of -20 dBm. The other
corners were not run. Each range covers every edge or wavelet of the run.

.. list-table::
   :header-rows: 1
   :widths: 34 16 16 17 17

   * - Figure
     - Bench
     - tt
     - slow_hot
     - Worst
   * - Rise time, fast mode
     - rise_fast
     - 40.6 to 47.8 ps
     - 48.8 to 55.9 ps
     - 55.9 ps, slow_hot
   * - Fall time, fast mode
     - rise_fast
     - 56.3 to 69.2 ps
     - 90.1 to 95.0 ps
     - 95.0 ps, slow_hot
   * - Rise time, economy mode
     - rise_eco
     - 47.8 to 48.5 ps
     - 59.7 to 64.7 ps
     - 64.7 ps, slow_hot
   * - Fall time, economy mode
     - rise_eco
     - 82.2 to 92.0 ps
     - 119.9 to 129.4 ps
     - 129.4 ps, slow_hot
   * - Delay, fast mode
     - rise_fast
     - 305.6 to 330.7 ps
     - 385.4 to 463.2 ps
     - 463.2 ps, slow_hot
   * - Delay, economy mode
     - rise_eco
     - 316.4 to 357.1 ps
     - 398.7 to 478.4 ps
     - 478.4 ps, slow_hot
   * - Common-mode step at the pins, fast mode
     - rise_fast
     - 54.2 to 76.0 mV
     - 52.9 to 76.6 mV
     - 76.6 mV, slow_hot
   * - Common-mode step at the pins, economy mode
     - rise_eco
     - 24.4 to 36.2 mV
     - 23.4 to 35.2 mV
     - 36.2 mV, tt
   * - SEL_A to SEL_B skew in the macro, fast mode
     - rise_fast
     - 6.9 to 9.0 ps
     - 1.1 to 6.3 ps
     - 9.0 ps, tt
   * - Isolated wavelet width, fast mode, A and B
     - isolated
     - 463.1, 499.5 ps
     - 401.5, 524.2 ps
     -
   * - Width difference A to B, fast mode
     - isolated
     - 36.4 ps
     - 122.8 ps
     - 122.8 ps, slow_hot
   * - Isolated wavelet width, economy mode, A and B
     - isolated
     - 445.8, 469.3 ps
     - 377.7, 491.0 ps
     -
   * - Width difference A to B, economy mode
     - isolated
     - 23.5 ps
     - 113.3 ps
     - 113.3 ps, slow_hot
   * - Wavelet contrast, both modes
     - wavelet
     - 29.4 to 34.1 dB
     - 26.0 to 31.4 dB
     - 26.0 dB, slow_hot

The common-mode step has opposite signs on the two ports. The isolated
wavelets, the delay and the width rows miss their limits on the control
driver of the first cut, whose two directions differ by up to 77 ps at
slow_hot.

3. Design failures
------------------

3.1 Half-period RMS read edges long
-----------------------------------

Symptom. The first envelope measurement took the RMS of the differential
output over a sliding half carrier period, times the square root of 2. In
tests/envelope_test.tcl it read a 60 ps logistic edge as 60.0 to 63.5 ps and a
60 ps first-order edge as 62.9 to 65.6 ps, depending on the carrier's phase,
so 12 of the 16 phase cases missed the 5 percent bound.

Cause. On an edge the squared output has a term at twice the carrier whose
amplitude follows the envelope's slope, and a half-period window does not
cancel it. The window also widens the edge, as any detector does.

Fix. The envelope is now detected in quadrature at the carrier, averaged over
the same sliding half period, which has no ripple at twice the carrier. The
detector's own 10-90 time (0.8 of the window, 16.6 ps) is taken out of each
reading in root-sum-square, as an oscilloscope's rise time is.

Run. tests/envelope_test.tcl then read the logistic edges as 59.5 to 60.7 ps
and the first-order edges as 57.9 to 62.1 ps at all eight phases.

3.2 Levels read on the transition at slow_hot
---------------------------------------------

Symptom. rise_eco at slow_hot stopped with "an edge of 7.95 ps is within the
detector's own 16.6 ps".

Cause. The levels of each edge were read just before the CTRL edge and just
before the next one. The driver delays the output by up to 480 ps at
slow_hot, so the window before the next CTRL edge fell on the output's own
transition.

Fix. Each output transition is first placed where the selected port crosses
the middle of its whole range, and the levels are read over a 60 ps plateau
that ends 150 ps before this transition and before the next. The record of
the edge benches was lengthened to 4 ns, so the last edge has a plateau too.
A test case with the output 450 ps behind CTRL in a 500 ps train was added.

Run. rise_eco at slow_hot (signoff sim, schematic) then read rise times of
61.9 to 73.8 ps and delays of 399 to 477 ps.

3.3 Contrast read on the old state
----------------------------------

Symptom. With the transistor-level driver, the wavelet bench at tt read five
of its ten contrasts near -80 dB.

Cause. The contrast was read at the centre of each CTRL interval, 250 ps
after a 500 ps edge, while the output follows CTRL by about 320 ps at tt, so
the reading fell on the previous state.

Fix. Contrast is read at the centre of each output wavelet, between the new
envelope's 50 percent points after two successive CTRL edges.

Run. The wavelet bench at tt (signoff sim, schematic) then read 29.3 to
34.2 dB, and 26.0 to 31.5 dB at slow_hot.

3.4 Edge levels read at moving points
-------------------------------------

Symptom. An independent envelope detection on the same waveforms read the
worst rise of each run 7 to 13 percent below the printed figure, one edge
12 percent above it, and the last edge's fall up to 24 percent shorter.

Cause. The levels were read 150 to 210 ps before the next transition, so at
a different distance from each edge, and over the record's last 60 ps for
the last edge. The envelope still creeps by a few percent over 300 ps after
a transition, and the old pair's tail decays as 1/t, so every edge had its
own 90 percent level. The half-period detector also rippled at twice the
carrier with the envelope's slope. A boxcar of any whole number of half
periods leaves this ripple at the envelope's slope over twice the carrier
frequency, so a longer boxcar alone does not remove it.

Fix. Both levels are read at fixed offsets from each output transition, as
in section 1, and the detector uses three half-period boxcars in cascade.
tests/envelope_test.tcl reads 40, 60 and 100 ps logistic and first-order
edges at eight carrier phases, rise and fall, and a train with uneven
spacing whose envelope creeps by 15 percent. On that train the previous
measurement read 64.8, 82.6 and 65.2 ps for three equal edges. The rise
benches now read the last edge at 4.0 ns with its windows inside the
record.

Run. tests/run.tcl reads the logistic edges within 2 percent and the
first-order 60 and 100 ps edges within 5 percent at every phase. rise_fast at
tt (signoff sim, schematic) read 40.6 to 47.8 ps where the previous
measurement read 40.1 to 55.7 ps on the same circuit.

The first-order 40 ps edge is still read up to 8.1 percent long at two of
the eight phases. Its corner lies within 2 ps of its 10 percent point, and
the corner leaks past the detector at twice the carrier. These four cases
are listed misses.

3.5 A missing symbol passed the netlist rule
--------------------------------------------

Symptom. With rppd.sym renamed in a copy of base_bias.sch, `make netlist`
passed and the supply bench printed the power-down current as 6.67 uA
instead of 2.99 uA, within its limit.

Cause. xschem writes "IS MISSING" into the netlist for a symbol it cannot
find, leaves the device out, and exits 0. The rule checked only for the
.subckt line and for errors in the log, which stays empty.

Fix. The rule fails on "IS MISSING" in the netlist, and the Makefile
deletes the target of every failed rule (.DELETE_ON_ERROR), so no stale
netlist is left for signoff. tests/netlist_test.tcl renames rppd.sym in a
scratch copy of the cells and checks that the rule fails and leaves no
netlist.

Run. tests/run.tcl, cases netlist_missing_symbol_fails and
netlist_missing_symbol_deleted.

3.6 A wrong PDK_ROOT gave an empty log
--------------------------------------

Symptom. With PDK_ROOT pointing at no kit, xschem exited 1 and its log was
empty, so the cause was not named.

Fix. The rule checks that the kit's xschemrc is readable before xschem
runs, and otherwise stops with a message that names PDK_ROOT and the
missing file.

Run. tests/run.tcl, cases netlist_wrong_pdk_fails and
netlist_wrong_pdk_message, with PDK_ROOT=/tmp/nokit.

3.7 Wavelet records too short for the fixed windows
---------------------------------------------------

Symptom. With the levels read at fixed offsets, the wavelet bench at
slow_hot stopped with "the output transition at 3.784e-09 s is too close to
the end of the record".

Cause. The last CTRL edge of the fast-mode run is at 3.3 ns and the output
follows it by up to 480 ps, so its new level window ended after the 4.0 ns
record.

Fix. The fast-mode run of the wavelet bench is 4.4 ns long and the
economy-mode run 6.9 ns.

Run. The wavelet bench at slow_hot (signoff sim, schematic) then read 26.0
to 31.4 dB, and 29.4 to 34.1 dB at tt.

3.8 Isolated wavelets of port A read long after a short idle
-------------------------------------------------------------

Symptom. With both isolated wavelets in one record, economy mode read port
A 18.6 ps longer than port B at tt, while fast mode read 4.8 ps.

Cause. Port B's pulse started from the operating point, but port A's came
5.5 ns after CTRL had rested high. The idle emitter node of pair A was
deselected at that rest and still crept up, as its pair's current fell as
1/t, so pair A waited less for its node to fall. A pulsed radar idles for
microseconds, which the operating point stands for.

Fix. The isolated bench runs each wavelet in its own transient from its own
idle operating point, and the width command reads both records together.

Run. isolated at tt (signoff sim, extracted core, the receiver of that
time): 2.3 ps in economy mode and 3.3 ps in fast mode. Tests
isolated_records_ba, isolated_records_ab and isolated_records_bb read the two
records in both orders and refuse two of one port.
