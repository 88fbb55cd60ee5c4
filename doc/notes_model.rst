.. ===========================================================================
.. notes_model.rst          Verilog-A model and its parameters
.. ===========================================================================

Model notes
===========

1. Model
--------

model/kisteer.va is the macro as a behavioural module for OpenVAF, with the
macro's twelve pins. ``make model`` compiles it into build/model/kisteer.osdi,
which the sign-off configuration loads into every simulation, and
model/kisteer.spice wraps it as the subcircuit ``kisteer``, so it drops into
the same fixture as the transistors (benches/model_fixture.sp in place of
benches/fixture.sp, both around benches/ports.sp).

Each output is the differential input scaled by the pass gain and the
envelope state of its port, plus the isolation leakage. Each port's
envelope comes from a chain of first-order sections, each written as
``I(node) <+ ddt(V(node))`` with a conductance to its input, as in the
kit's own mosvar model:

=============  ==========================================================
Stage          Content
=============  ==========================================================
Receiver       A tanh step of CTRL at half of VCC, with 30 fF of input
Delay          Three equal sections, then a tanh step at half the swing,
               for the new pair's turn-on
Release        The same, shorter, for the old pair's turn-off
Core           One section per port, its time constant blended between
               turn-on and turn-off by the sign of the step
Network        One section per port for the output matching network
Power-down     One section with its own wake and entry time constants
=============  ==========================================================

A port's target is on only when both chains select it, so it turns on
after the delay chain and off after the release chain. Every time
constant, the gain and the isolation are blended between fast
and economy mode by the ECO input. The module uses no transition, cross,
timer, absdelay or idtmod. The RF pins are 50 ohm per pin, the outputs as
Thevenin sources, so the output across matched loads is the scaled input.

2. Parameters from block runs
-----------------------------

The command bench ``model`` (tcl/model.tcl) derives every parameter at the
corner it runs, from the cells that sign-off hands it (the extracted core
and the other cells as schematics), and writes them to
model_parameters.spice in its run folder. It keeps no cache between
corners. Each generated deck states the corner's vdd and vctl and the
model's parameters after the bench file, because the bench files set
defaults and the last .param of a name wins.

=====================  ==================================================
Parameter              Block run and rule
=====================  ==================================================
tau_on, tau_off        benches/model_core.sp: the core, its driver, bias
                       and input network, with every collector held at a
                       fixed voltage by a bench source, under the edge
                       train of rise_fast. The envelope of the collector
                       currents gives the worst 10-90 rise and fall, and
                       one section's 10-90 time is ln 9 tau.
tau_delay              The same run: the delay from CTRL to the new
                       current's 50 percent point on the first edge, which
                       starts from the static state as every wavelet
                       does, less ln 2 tau_on, over the median of three
                       sections (2.674 tau).
tau_release            The mean delay to the old current's 50 percent
                       point over the train's edges, because a wavelet
                       ends a pulse width after it starts, less
                       ln 2 tau_off.
tau_network            benches/model_network.sp: AC transimpedance from
                       the collectors of port A to its pins through the
                       output network, with the core biased. The section
                       has the narrower -3 dB half bandwidth about the
                       carrier.
gain, isolation        benches/model_gain.sp: S21 of the macro to the
                       selected and the off port at 24.125 GHz, each mode.
idd_fast, idd_eco      The same run's operating point.
=====================  ==================================================

The model's rise time therefore comes from the core's current and the
network's bandwidth, and never from the macro's own envelope, which the
bench runs afterwards for the comparison. The power-down time constants
(1.5 ns wake, 100 ps entry) are the module's defaults and are not derived
or compared.

3. Agreement
------------

The bench runs the model and the transistors under the rise_fast stimulus
(benches/model_rise.sp and benches/rise_fast.sp) and reads both with the
same envelope measurement. The rise and fall figures are the worst edge of
each, the delay error is the largest difference at any one edge, and the
gain error compares the selected envelope before the first edge. The
following table gives ``signoff sim signoff/kisteer.toml model --corner C
-j 1`` at each corner, on the drawn core extracted.

=====================  =======  =========  ========  =========  ========
Figure                 tt       slow_cold  slow_hot  fast_cold  fast_hot
=====================  =======  =========  ========  =========  ========
Model rise (ps)        49.4     51.1       56.2      46.3       48.7
Transistor rise (ps)   43.7     44.2       49.5      40.8       43.8
rise_error_pct         13.2     15.6       13.6      13.6       11.3
fall_error_pct         10.0     8.6        8.4       24.1       15.5
first_delay_error_ps   1.8      1.0        1.0       3.4        3.2
delay_error_ps         17.2     22.3       12.0      19.4       13.0
release_error_ps       3.5      3.2        4.4       2.8        3.3
gain_error_db          0.07     0.07       0.08      0.07       0.08
=====================  =======  =========  ========  =========  ========

The model reads 11 to 16 percent slow at every corner, against the row of
20 percent. The worst edge of the core sets tau_on, and the network is
taken at its narrower half bandwidth. Both rules lean to the slow side, so
the error has the same sign everywhere. The fall error reaches 24 percent at
fast_cold, where the transistors' worst fall (34.7 ps) is faster than the
core's own worst fall plus the network section. The delay and release
errors are the largest difference at any one edge. The model has one
delay, that of the first edge from the static state, and the transistors'
later edges of the 500 ps train come 12 to 22 ps sooner, because the
emitter node has not reached its idle excursion again. The parameters of the
five runs are given in the following table.

=====================  =======  =========  ========  =========  ========
Parameter              tt       slow_cold  slow_hot  fast_cold  fast_hot
=====================  =======  =========  ========  =========  ========
tau_on_fast (ps)       16.8     16.4       19.1      16.3       17.7
tau_off_fast (ps)      18.9     18.6       31.8      14.3       22.4
tau_delay_fast (ps)    23.6     26.1       27.6      19.6       22.1
tau_release_fast (ps)  16.1     17.3       18.6      13.2       15.0
tau_on_eco (ps)        19.4     18.9       26.8      17.9       20.8
tau_off_eco (ps)       33.9     38.8       42.1      24.2       32.4
tau_delay_eco (ps)     34.9     40.2       38.1      29.4       30.8
tau_release_eco (ps)   13.3     13.2       17.2      11.7       13.6
tau_network (ps)       11.6     13.2       13.7      10.0       10.3
gain_fast_db           2.22     2.50       1.27      2.84       1.48
gain_eco_db            0.06     0.71       -1.26     1.00       -1.13
iso_fast_db            44.0     44.1       42.9      43.8       42.7
iso_eco_db             43.5     43.5       42.9      43.9       43.4
=====================  =======  =========  ========  =========  ========

4. Planted fault
----------------

tests/faults/tail_source_short.patch draws the tail-line source M8 of
bias_gen with three fingers instead of five. At tt the bias bench reads
1.22 mA of tail current per side against the bias_tail_fast row of 1.7 to
2.3 mA, and the model bench's parameters move with the core: tau_off_fast
from 18.9 to 28.0 ps, tau_on_eco from 19.4 to 28.2 ps and gain_fast_db from
2.22 to 0.76 dB (signoff sim of bias and model at tt on the patched
netlist). The model still agrees within 13.2 percent there, because the
transistors slow down with it.

5. Design failures
------------------

5.1 A stray fixture in the working folder
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

Symptom. A scratch run of benches/model_gain.sp returned the model's
default gain and 9 mA of supply current instead of the transistors'.

Cause. ngspice looks for a relative .include in the working folder before
the folder of the including file, and the scratch folder held a fixture of
the same name that wrapped the model.

Fix. tcl/model.tcl writes and runs every deck in the run folder that
sign-off empties first, and includes the bench files by absolute path.

5.2 Model wavelets 21 ps too wide
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

Symptom. ``make spectra`` timed an isolated wavelet on the model and on the
transistors side by side at tt and read the model's fast-mode wavelets 21
to 22 ps wider, and its economy-mode wavelets 58 to 59 ps wider.

Cause. Both edges of a wavelet went through one delay chain. In the core
the old pair lets go as soon as the steering moves, while the new pair
waits for its emitter node to fall by the steering swing, so every
transistor wavelet is short by that wait. The model bench compared only
the new envelope's delay.

Fix. A second chain for the release, with its time constant from the old
current's 50 percent point in the same core run, and a release_error_ps
figure in the model bench. A rerun still read the wavelets 14 to 15 ps
wide in fast mode and 30 ps in economy mode, because the delay was the
mean over the train, whose edges come sooner than the first edge from the
static state. The delay chain now takes the first edge, as every wavelet
starts from the static state, and the pulse-train spectra report gives the wavelets of
the rerun.

