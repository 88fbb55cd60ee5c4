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
kit's own mosvar model. The stages are listed in the following table.

=============  ==========================================================
Stage          Content
=============  ==========================================================
Receiver       A tanh step of CTRL at half of VCC, with 30 fF of input
Delay          Three equal sections, then a tanh step for the new pair's
               turn-on, at a level that each port's recovery state sets
Release        Three equal sections, shorter, then a tanh step at half
               the swing for the old pair's turn-off
Core           One section per port, its time constant blended between
               turn-on and turn-off by the sign of the step
Recovery       One section per port for its emitter node after the port
               lets go
Network        One section per port for the output matching network
Power-down     One section with its own wake and entry time constants
=============  ==========================================================

A port's target is on only when both chains select it, so it turns on
after the delay chain and off after the release chain. Every time
constant, the gain and the isolation are blended between fast
and economy mode by the ECO input. The module uses no transition, cross,
timer, absdelay or idtmod. The RF pins are 50 ohm per pin, the outputs as
Thevenin sources, so the output across matched loads is the scaled input.

The recovery section holds the share r of the idle level that a port's
emitter node has regained since its port let go. In the core that node is
charged only by its own pair, whose current decays as CE VT / t, so the
node rises as VT ln(1 + t / tau0) and never follows one exponential. The
section has the same law, dr/dt = exp(-n r) / (n tau_recovery) less its
value at r = 1, where n is the node's excursion over VT. While the port is
selected the section is pulled to 0 at the core's turn-on rate. A train
edge that selects a port whose node has not come back starts early by
advance times (1 - r), because the node has that much less to fall before
its pair conducts. The model applies the advance by moving the level at
which the delay chain selects the port to the level that the chain reaches
that much earlier, so the delay chain itself is unchanged and an edge from
the static state (r = 1) keeps the first-edge delay. That level is kept
above about a tenth of the chain's swing, clear of its idle level, which
limits the advance only for an edge that comes soon after its port let go.

The supply current has its own value in each state: fast and economy mode
with port A or port B selected, and power-down. The receiver's state picks
port A or B, ECO blends the modes, and the power-down section moves the
current to its power-down value. The entry time constant follows PD, so
the supply settles at the power-down value within about 2 ns of PD rising.

2. Parameters from block runs
-----------------------------

The command bench ``model`` (tcl/model.tcl) derives every parameter at the
corner it runs, from the cells that sign-off hands it (the extracted core
and the other cells as schematics), and writes them to
model_parameters.spice in its run folder. It keeps no cache between
corners. Each generated deck states the corner's vdd and vctl and the
model's parameters after the bench file, because the bench files set
defaults and the last .param of a name wins. The block runs include
$SIGNOFF_HEADER and $SIGNOFF_NETLIST as every other bench does, and
benches/core_rig.sp places kisteer_active behind the input match as
spice/kisteer.spice does, so sign-off gives the block runs the same spliced
extraction of the drawn macro as every bench.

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
excursion              The same run: the idle emitter node (port B) less
                       the selected one (port A) before the first edge,
                       over kT/q at the corner's temperature.
tau_recovery           The same run: at each train edge, the share r that
                       the node of the port about to be selected has
                       regained since the old current's 50 percent point
                       of the edge before, a time t earlier, gives
                       t / (exp(n r) - 1). The mean over the edges is
                       taken.
advance                The same run: the first edge's delay less each
                       train edge's, over the shortfall that the recovery
                       section holds where the model's delay chain
                       crosses, averaged over the train's edges.
tau_network            benches/model_network.sp: AC transimpedance from
                       the collectors of port A to its pins through the
                       output network, with the core biased. The section
                       has the narrower -3 dB half bandwidth about the
                       carrier.
gain, isolation        benches/model_gain.sp: S21 of the macro to the
                       selected and the off port at 24.125 GHz, each mode.
idd                    The same run's operating points, fast and economy
                       mode with CTRL low and high, and power-down.
=====================  ==================================================

The model's rise time and delay therefore come from the core's current,
its emitter nodes and the network's bandwidth, and never from the macro's
own envelope, which the bench runs afterwards for the comparison. The
power-down time constants (1.5 ns wake, 100 ps entry) are the module's
defaults and are not derived or compared.

3. Agreement
------------

The bench runs the model and the transistors under the stimuli of
rise_fast and rise_eco (benches/model_rise.sp with ECO low and high,
benches/rise_fast.sp and benches/rise_eco.sp) and reads both with the same
envelope measurement. The rise and fall figures are the worst edge of
each. The delay and release errors are the largest difference at any one
edge of the train, in each mode and over both, and the first-edge error is
that of the edge from the static state. The gain errors compare the
selected envelope before the first edge. The following table gives
``signoff sim signoff/kisteer.toml model --corner C -j 1`` at each corner,
the model against the drawn core extracted with the other cells as
schematics.

=======================  =======  =========  ========  =========  ========
Figure                   tt       slow_cold  slow_hot  fast_cold  fast_hot
=======================  =======  =========  ========  =========  ========
Model rise (ps)          49.3     51.1       55.9      46.3       48.8
Transistor rise (ps)     43.7     44.2       49.5      40.8       43.8
rise_error_pct           13.0     15.6       13.1      13.6       11.5
fall_error_pct           10.0     8.6        8.2       24.0       15.4
Model rise, eco (ps)     54.1     55.6       70.0      49.3       54.7
Transistor rise, eco     47.9     48.5       64.5      43.2       49.9
rise_eco_error_pct       13.0     14.6       8.5       14.1       9.7
fall_eco_error_pct       3.6      5.2        3.8       6.1        2.9
delay_fast_error_ps      2.1      2.4        2.6       3.4        3.1
delay_eco_error_ps       1.9      2.1        2.4       3.3        3.6
delay_error_ps           2.1      2.4        2.6       3.4        3.6
first_delay_error_ps     1.9      0.8        1.3       3.3        3.6
release_error_ps         4.3      3.9        4.4       4.0        3.7
gain_error_db            0.07     0.07       0.08      0.07       0.08
gain_eco_error_db        0.22     0.24       0.20      0.24       0.19
params_drift_pct         0.0004   0.0002     0.0005    0.0004     0.0005
=======================  =======  =========  ========  =========  ========

On the whole drawn macro, in the sign-off run of .ci/run on a clean clone
of commit 5810bec, the model's rise differs from the transistors' by 3.2 to
10.9 percent in fast mode and 2.9 to 7.8 percent in economy mode, and its
delay by 3.6 to 5.7 ps, over the five corners; the table above was not run
again. The committed parameter set, derived before the macro was drawn,
differed from that run's derivation by 17.7 to 26.6 percent
(params_drift_pct), so it was written again by ``make model-params`` from
the drawn macro after that run.

In the table above the rise reads 11 to 16 percent slow in fast mode and 9
to 15 percent in economy mode, against rows of 20 percent on each. The worst edge of the
core sets tau_on, and the network is taken at its narrower half bandwidth.
Both rules lean to the slow side, so the error has the same sign
everywhere. The fall error reaches 24 percent at fast_cold, where the
transistors' worst fall (34.7 ps) is faster than the core's own worst fall
plus the network section. The delay of every edge agrees within 3.6 ps in
both modes, against a row of 20 ps. At tt the transistors' economy-mode
delays are 118.4 ps on the first edge and 82.4 to 83.9 ps on the four
train edges, and the model's are 120.4 ps and 84.1 to 84.2 ps.

The recovery rule takes its time constant at the 500 ps spacing of the
train. A scratch run of the same decks at tt with the spacing set to
800 ps (model against extracted core, not a bench) read the train edges at
73.4 to 74.6 ps in the transistors and 75.3 to 75.6 ps in the model in
fast mode, and at 85.3 to 86.8 ps against 87.7 to 87.8 ps in economy mode.
The parameters of the five runs are given in the following table.

=======================  =======  =========  ========  =========  ========
Parameter                tt       slow_cold  slow_hot  fast_cold  fast_hot
=======================  =======  =========  ========  =========  ========
tau_on_fast (ps)         16.8     16.4       19.1      16.3       17.7
tau_off_fast (ps)        18.9     18.6       31.8      14.3       22.4
tau_delay_fast (ps)      23.6     26.1       27.6      19.6       22.1
tau_release_fast (ps)    16.1     17.3       18.6      13.2       15.0
tau_recovery_fast (ps)   1.56     0.98       2.78      0.96       2.45
excursion_fast           9.71     12.93      6.89      12.06      6.88
advance_fast (ps)        36.2     37.9       33.5      33.9       42.9
tau_on_eco (ps)          19.4     18.9       26.8      17.9       20.8
tau_off_eco (ps)         33.9     38.8       42.1      24.2       32.4
tau_delay_eco (ps)       34.9     40.2       38.1      29.4       30.8
tau_release_eco (ps)     13.3     13.2       17.2      11.7       13.6
tau_recovery_eco (ps)    4.48     3.36       7.17      2.86       5.87
excursion_eco            9.73     12.94      6.90      12.09      6.90
advance_eco (ps)         69.5     80.4       70.9      61.8       64.5
tau_network (ps)         11.6     13.2       13.7      10.0       10.3
gain_fast_db             2.22     2.50       1.27      2.84       1.48
gain_eco_db              0.06     0.71       -1.26     1.00       -1.13
iso_fast_db              44.0     44.1       42.9      43.8       42.7
iso_eco_db               43.5     43.5       42.9      43.9       43.4
=======================  =======  =========  ========  =========  ========

The supply currents of the same runs are given in the following table.

=======================  =======  =========  ========  =========  ========
Supply current           tt       slow_cold  slow_hot  fast_cold  fast_hot
=======================  =======  =========  ========  =========  ========
idd_fast_a (mA)          8.44     7.97       8.03      8.90       8.87
idd_fast_b (mA)          9.81     9.21       9.16      10.50      10.33
idd_eco_a (mA)           6.44     6.10       6.08      6.81       6.74
idd_eco_b (mA)           7.80     7.33       7.21      8.42       8.20
idd_pd (uA)              4.66     4.99       4.49      5.31       5.05
=======================  =======  =========  ========  =========  ========

The power-down current is read at the operating point of model_gain.sp,
while the supply bench reads it at the end of a 50 ns transient.

4. Parameter sets
-----------------

``make model-params`` runs the model bench at each corner of the
specification with MODEL_PARAMETERS_ONLY=1, which stops the bench once its
parameters are written, and collects them into model/kisteer_params.lib,
one .lib section a corner. tcl/model_params.tcl is the generator, named at
the top of the file, and replaces the file only when every corner has read
back whole. It is run outside CI, after any change to the cells or the
benches that the parameters come from, and took 3 min 51 s on this machine.
A parent netlist takes the model with its parameters as follows.

.. code-block:: spice

   .lib /path/to/kisteer/model/kisteer_params.lib tt
   .include /path/to/kisteer/model/kisteer.spice
   xswitch RFIN_P RFIN_N RFA_P RFA_N RFB_P RFB_N CTRL ECO PD IREF VCC GND kisteer

build/model/kisteer.osdi must be loaded (``pre_osdi`` in the deck's
.control section, or ``osdi`` in .spiceinit). tests/cases/model_parent.sp
is such a deck. The model's tests run it at tt and check that the model
draws the set's supply current in each of the five states and switches its
carrier from port A to port B.

In CI the bench still derives its own parameters and then prints
params_drift_pct, the largest difference from the committed set at the same
corner. A gain or isolation is compared as a linear ratio and every other
parameter relative to its committed value, and a second line of the log
names the parameter. A missing file, a missing corner or parameter, or an
unreadable line stops the bench with an error, so every row of the bench
fails. The runs above, on the set committed with them, read at most
0.0005 percent, the rounding of the file's six digits.

5. Planted fault
----------------

tests/faults/tail_source_short.patch draws the tail-line source M8 of
bias_gen with three fingers instead of five. At tt the bias bench reads
1.22 mA of tail current per side against the bias_tail_fast row of 1.7 to
2.3 mA, and the model bench's parameters move with the core: tau_off_fast
from 18.9 to 28.0 ps, tau_on_eco from 19.4 to 28.2 ps and gain_fast_db from
2.22 to 0.76 dB (signoff sim of bias and model at tt on the patched
netlist). The model still agrees within 13.2 percent there, because the
transistors slow down with it.

6. Design failures
------------------

6.1 A stray fixture in the working folder
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

Symptom. A scratch run of benches/model_gain.sp returned the model's
default gain and 9 mA of supply current instead of the transistors'.

Cause. ngspice looks for a relative .include in the working folder before
the folder of the including file, and the scratch folder held a fixture of
the same name that wrapped the model.

Fix. tcl/model.tcl writes and runs every deck in the run folder that
sign-off empties first, and includes the bench files by absolute path.

6.2 Model wavelets 21 ps too wide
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

6.3 One delay for every edge
~~~~~~~~~~~~~~~~~~~~~~~~~~~~

Symptom. The model bench read the model's delay as 88.7 ps at every edge of
the fast-mode train at tt, against 86.9 ps on the first edge and 71.5 to
73.5 ps on the train edges in the transistors, so delay_error_ps reached
17.2 ps at tt and 22.3 ps at slow_cold. In economy mode the model gave
120.7 ps on every edge against 83.3 ps on the first train edge.

Cause. A deselected emitter node comes back to its idle level only as its
own pair's current decays, and 500 ps later it has regained about 60
percent of its excursion (core_fast and core_eco runs at tt). The new pair
conducts once its node has fallen by the steering swing, so a train edge
that finds its node short of the idle level comes early. The model had no
state for the node.

Fix. The recovery section and the advance of section 1, from the emitter
nodes of the same core runs, and the comparison of every edge's delay in
both modes with a row of 20 ps. The runs of section 3 read 1.9 to 3.6 ps.

6.4 One exponential for a logarithmic recovery
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

Symptom. The first recovery section was one exponential, with its time
constant matched to the shortfall at the 500 ps train's edges (510 ps fast
and 690 ps economy at tt). It met the train at tt within 2.3 ps, but a
scratch run at tt with the spacing set to 800 ps read the model's economy
train edges at 97.6 to 97.8 ps against 85.3 to 86.8 ps in the transistors.

Cause. The node's regained share rises as ln(1 + t / tau0), so its
shortfall falls only from 0.41 to 0.31 between 415 and 1095 ps after the
edge in fast mode at tt, while an exponential matched at 500 ps falls from
0.41 to 0.15 over the same time.

Fix. The section follows the node's own law, dr/dt proportional to
exp(-n r), with n from the node's excursion and the corner's temperature.
The same 800 ps check then read the model within 2.5 ps in both modes.

6.5 Fast rise 23 percent slow after the spiral inductors
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

Symptom. With the spiral inductors in the output networks, the model bench
read model_rise at 23.2 percent at slow_cold and 23.6 percent at fast_cold
(``make figures``), against 20 percent, and 18.5 percent at tt.

Cause. The envelope section of the output network took the narrower of the
two -3 dB half bandwidths about the carrier. The spiral network is flat down
to the bottom of the 4 to 44 GHz sweep, so only the edge above the carrier
was found, 12.1 GHz away at tt, and the section's time constant rose from
11.6 to 13.2 ps, although the network passes the envelope's lower side
almost unfiltered.

Fix. The section is taken from the mean of both half bandwidths, a side
with no edge in the sweep counting to the sweep's end, which still
overstates the time constant. model_rise then read 6.9 percent at slow_cold
and 15.8 percent at fast_cold (``signoff sim signoff/kisteer.toml model``
at each corner).
