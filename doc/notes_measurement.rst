.. ===========================================================================
.. notes_measurement.rst    Envelope measurement and its design failures
.. ===========================================================================

Envelope measurement notes
==========================

1. Measurement
--------------

tcl/envelope.tcl reads the ngspice records of the benches and prints the
figures. Each differential output is resampled onto a grid of 64 points a
carrier period, and its envelope is the magnitude of its analytic signal,
taken by FFT. The record is first continued by 400 ps of its own first and
last carrier periods, faded out, so that its ends do not ring. Only
positive frequencies are kept, between two raised-cosine shoulders, as
listed in the following table.

.. list-table::
   :header-rows: 1
   :widths: 40 60

   * - Band, in units of the carrier
     - Gain
   * - Below 0 and above 2.8
     - 0
   * - 0 to 0.4
     - Rising shoulder
   * - 0.4 to 2.4
     - 2, flat
   * - 2.4 to 2.8
     - Falling shoulder

The flat band holds the envelope's own spectrum to 0.6 of the carrier below
it and 1.4 above it, so an edge is read without a detector rise time to
remove. The lower shoulder takes out the outputs' baseband transients and
the upper one the third harmonic.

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
edge, stops the measurement. Every command is also given the end that its
bench plans for each record (-end, in seconds) and the number of edges that
the bench drives on the record's control signal (-edges). A record that
stops short of that end, or holds a different number of edges, stops the
measurement with a message that names the file and both figures. The steering skew is read from SEL_A and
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
   * - train
     - train_isolation_edge_db for each edge, train_isolation_db (the lowest)
     - rise_fast, rise_eco
   * - contrast, dip, wake
     - contrast_db, eco_dip_db, wake_ns
     - wavelet, wakeup

The isolation during a train is the contrast between the newly selected
port and the old one, read 500 ps after each CTRL edge. Each port's carrier
amplitude is taken in quadrature over the one carrier period that ends
there, which takes out baseband and every harmonic exactly. In the rise
benches the next CTRL edge follows 502.6 ps after the last one, so the
reading ends 2.6 ps before the next CTRL crossing, and the old port rises
again only after the driver's delay. The reading must end at least 40 ps
before the 10 percent point of that rise, or the measurement stops. A
40 ps rise is within 0.1 percent of its start 43 ps before its 10 percent
point.

`make test` runs tests/run.tcl, which ends with the counts of passed and
failed cases. No case is a listed miss in tests/misses.txt.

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

The isolation during a train was read by `signoff sim` of rise_fast and
rise_eco at five corners, on the extracted core with ctrl_driver,
base_bias and bias_gen as schematics, at the default input of -20 dBm. The
following table gives the lowest of the five edges of each run and the old
port's amplitude there. The new port carries 51 to 61 mV in fast mode and
38 to 49 mV in economy mode. Each reading ended 43 to 84 ps ahead of the
next rise's 10 percent point.

.. list-table::
   :header-rows: 1
   :widths: 20 20 20 20 20

   * - Corner
     - Fast mode
     - Old port, fast
     - Economy mode
     - Old port, economy
   * - tt
     - 34.4 dB
     - 1.06 to 1.08 mV
     - 31.8 dB
     - 1.10 to 1.12 mV
   * - slow_hot
     - 31.3 dB
     - 1.36 to 1.39 mV
     - 28.5 dB
     - 1.40 to 1.42 mV
   * - slow_cold
     - 34.4 dB
     - 1.07 to 1.11 mV
     - 32.0 dB
     - 1.12 to 1.18 mV
   * - fast_hot
     - 33.2 dB
     - 1.10 to 1.14 mV
     - 30.7 dB
     - 1.08 to 1.11 mV
   * - fast_cold
     - 36.2 dB
     - 0.90 to 0.94 mV
     - 34.3 dB
     - 0.91 to 0.94 mV

The five edges of a run differ by less than 0.5 dB, the first one from the
static state included. The static isolation of the isolation bench is at
least 42.6 dB (fast_hot), against 28.5 dB here at worst.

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
were listed misses until the detector of section 3.9 replaced this one.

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

3.9 A fast drop into a slow tail read long
------------------------------------------

Symptom. An analytic-signal envelope of the rise_fast records at tt read
the fast-mode falls 35.5 to 43.7 ps, while the boxcar detector of section
3.4 read 40.8 to 48.2 ps, 7 to 15 percent longer. The rises agreed within
2.5 percent.

Cause. The old pair's envelope drops by about 88 percent within 40 ps and
then tails slowly, while its carrier phase turns by about 30 degrees. The
10 percent point falls where the drop bends into the tail, and the tail
lies just below that level, so the 27 ps smoothing of the detector moved
that point late. Root-sum-square removal of the detector's own rise time
holds for edges of one shape only.

Fix. The envelope is the magnitude of the analytic signal, flat over the
envelope's band (section 1), so nothing is smoothed or removed. A test
shape fitted to the fall of edge 2 of rise_fast at tt was added at eight
carrier phases, as a fall and as a rise. It drops by 88.5 percent in a
34 ps logistic, and a tail of 11.5 percent, turned 35 degrees in phase,
stays flat for 70 ps and then decays as 1/t. Its exact 10-90 times, with
the levels read over the measurement's own windows, are 41.74 ps (fall)
and 40.32 ps (rise).

Run. The following table gives the errors of tests/run.tcl over eight
phases, both directions, against the nominal 10-90 time or the exact one
of the drop into a tail.

.. list-table::
   :header-rows: 1
   :widths: 40 30 30

   * - Test edge
     - Boxcar detector
     - Analytic signal
   * - Drop into a tail, fall
     - +3.1 to +6.4 %
     - -0.7 to +2.5 %
   * - Drop into a tail, rise
     - +3.3 to +6.3 %
     - -1.6 to +1.3 %
   * - Logistic, 40, 60 and 100 ps
     - within 2 %
     - -0.6 to +1.4 %
   * - First-order, 40 ps
     - up to +8.1 %
     - -4.3 to +4.6 %
   * - First-order, 60 ps
     - within 5 %
     - +2.7 to +4.8 %
   * - First-order, 100 ps
     - within 5 %
     - -4.9 to -3.2 %

The first-order 100 ps edge has not settled in the window of its new
level, and its exact 10-90 time there is 96.0 ps, which it meets within
1 percent. The four first-order 40 ps cases listed as misses now pass.

The following table gives the fall times of rise_fast and rise_eco from
`signoff sim` at four corners (extracted core, other cells as schematics),
read by the boxcar detector and by the analytic signal from the same
records. The rise times moved by 3.1 percent at most.

.. list-table::
   :header-rows: 1
   :widths: 28 24 24 24

   * - Run
     - Boxcar
     - Analytic signal
     - Rise, analytic signal
   * - rise_fast, tt
     - 40.8 to 48.2 ps
     - 38.2 to 44.5 ps
     - 38.3 to 43.5 ps
   * - rise_fast, slow_hot
     - 68.1 to 73.7 ps
     - 65.7 to 73.4 ps
     - 46.9 to 49.6 ps
   * - rise_fast, slow_cold
     - 41.1 to 50.4 ps
     - 38.0 to 45.8 ps
     - 37.8 to 44.2 ps
   * - rise_fast, fast_hot
     - 42.3 to 49.9 ps
     - 39.9 to 45.5 ps
     - 40.7 to 43.7 ps
   * - rise_eco, tt
     - 61.1 to 78.9 ps
     - 55.8 to 79.5 ps
     - 45.7 to 48.6 ps
   * - rise_eco, slow_hot
     - 89.0 to 96.3 ps
     - 90.1 to 96.0 ps
     - 58.7 to 64.6 ps

Edge 2 of rise_fast at tt now reads a 38.2 ps fall, against 35.5 ps from a
full-band analytic signal. The difference lies below 0.4 of the carrier,
which holds the old port's differential baseband transient (about 0.6 mV
below 5 GHz, against a tail of 2 to 6 mV) and the far lower sideband of
its envelope. With only the band below 0.2 of the carrier taken out, the
same edge reads 36.5 ps.

3.10 Records cut short were read
--------------------------------

Symptom. The edges.dat of a rise bench cut to its first 4500 or 5500
lines was read without complaint, with 3 or 4 of its 5 edges.

Cause. The measurement read whatever edges a record held, so a run that
stopped early lost its last edges without a word.

Fix. Every command takes the planned end of each record and the number of
edges its bench drives (section 1), and signoff/kisteer.toml gives them in
each post command, as listed in the following table.

.. list-table::
   :header-rows: 1
   :widths: 30 30 20 20

   * - Bench
     - Record
     - Edges
     - End
   * - rise_fast, rise_eco
     - edges.dat, steering.dat (CTRL)
     - 5
     - 4.0 ns
   * - isolated
     - each of four records (CTRL)
     - 2
     - 7.5 ns
   * - wavelet
     - wavelet_fast.dat (CTRL)
     - 6
     - 4.4 ns
   * - wavelet
     - wavelet_eco.dat (CTRL)
     - 6
     - 6.9 ns
   * - wavelet
     - eco_toggle.dat (ECO)
     - 2
     - 4.0 ns
   * - wakeup
     - wake_reference.dat
     - not read
     - 3 ns
   * - wakeup
     - wake.dat (PD)
     - 1
     - 13 ns

Run. tests/run.tcl writes a five-edge train like the rise benches', cuts
it to 4500 and 5500 lines and checks that the edges, train, contrast and
width commands stop with "short of its planned end", and that a full
record with four CTRL edges stops with "its bench drives 5 CTRL edges,
the record holds 4". The steering, dip and wake commands are checked on
records cut to half their lines.
