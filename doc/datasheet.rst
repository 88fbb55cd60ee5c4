.. ===========================================================================
.. datasheet.rst            Datasheet of the kisteer switch
.. ===========================================================================

kisteer datasheet
=================

24.125 GHz differential absorptive SPDT switch, hard macro on IHP SG13G2.

1. Description
--------------

kisteer routes a differential 24.125 GHz carrier from one input to one of
two output ports and cuts it into sub-nanosecond wavelets for a pulsed
short-range radar. Two differential common-base pairs of npn13G2 share the
input through 0.25 pF coupling capacitors. A steering quad sends the tail
current into the emitters of one pair, which passes the carrier to its
200 ohm collector load, while the other pair carries no current and isolates
its port. The input sees the emitter resistance of the pair that is on, and
each output sees its collector resistor in both states, so every port stays
matched and the oscillator is not load-pulled when the switch changes state.
The steering step is common mode on each pair and does not reach the
differential output.

The tail current is 2 mA a side in fast mode and 1 mA a side in economy
mode. CTRL passes through one sg13_hv receiver into a current-mode pair of
npn13G2, whose followers give the complementary steering levels SEL_A and
SEL_B. bias_gen derives every gate line from the 50 uA reference, and
base_bias holds the common-base bias VB at 0.85 VCC, also in power-down.
The lumped matching networks, with inductors of Q 12 at 24.125 GHz, lie
outside the drawn core. The block diagram is shown below.

::

    RFIN_P/N --[shunt L]--+--Cp--> pair A --> RL to VCC --[C, series L, DC block]--> RFA_P/N
                          +--Cp--> pair B --> RL to VCC --[C, series L, DC block]--> RFB_P/N
                                     ^   ^        bases on a local 0.8 pF bypass, 40 ohm from VB
                  steering quad -----+---+  <---- SEL_A, SEL_B
                  switched tail mirror, 2 x 1 mA a side  <---- EN_TAIL, EN_FULL

    CTRL --> receiver --> window below VCC --> npn13G2 current-mode pair --> followers --> SEL_A, SEL_B
    ECO, PD --> mode logic --> EN_TAIL, EN_FULL, PDB
    IREF --> bias_gen --> NB_TAIL, NB_EF, NB_LS, 1 uA trickle sinks
    PDB --> base_bias --> VB = 0.85 VCC

The five leaf cells are listed below.

===========  ====================================================================  =========
Cell         Contents                                                              View
===========  ====================================================================  =========
cb_pairs     Two npn13G2 common-base pairs, RL, Cp, base bypass and damping        drawn
steer_quad   Steering quad, sg13_hv tail mirror in switched halves, trickle sinks  drawn
ctrl_driver  Receiver, window dividers, current-mode pair, followers, mode logic   schematic
base_bias    Switched VB divider, rhigh keeper, 7.4 pF decoupling                  schematic
bias_gen     IREF diode, first mirror, three 250 uA gate-line diodes               schematic
===========  ====================================================================  =========

2. Pins
-------

The macro has the following pins. The CMOS inputs swing from 0 V to the
control level, which comes from another supply domain and need not equal
VCC.

==============  =========  ===============================================================
Pin             Direction  Function
==============  =========  ===============================================================
RFIN_P, RFIN_N  input      Common RF input, 100 ohm differential
RFA_P, RFA_N    output     Port A, 100 ohm differential, selected with CTRL low
RFB_P, RFB_N    output     Port B, 100 ohm differential, selected with CTRL high
CTRL            input      Port select, CMOS
ECO             input      Economy mode (half the tail current) when high, CMOS
PD              input      Power-down when high, CMOS
IREF            input      50 uA reference current sunk by the macro, needed in power-down
VCC             supply     Main supply
GND             supply     Ground
==============  =========  ===============================================================

3. Operating conditions
-----------------------

The macro is specified under the following conditions.

=================================  =======  =======  =======  ====
Parameter                          Minimum  Typical  Maximum  Unit
=================================  =======  =======  =======  ====
Supply VCC                         2.375    2.5      2.625    V
Temperature                        -40      27       125      C
Control level of CTRL, ECO and PD  2.375    2.5      2.625    V
Carrier frequency                  23.5     24.125   24.5     GHz
RF input, fast mode                                  -10      dBm
RF input, economy mode                               -14      dBm
Reference current IREF                      50                uA
=================================  =======  =======  =======  ====

Every input level of this datasheet is the available power of the
differential source, 100 ohm differential: each pin is driven through 50 ohm
with half the open-circuit voltage, in antiphase, so -10 dBm is 141 mV peak
open-circuit on each pin. The rated input lies below the input 1 dB
compression point of each mode at every corner (section 4). Unless stated
otherwise, the figures of this datasheet are taken at -20 dBm, each output
pin loaded with 50 ohm and 20 fF of wiring, and CTRL driven through 50 ohm
with a 30 ps edge (10 to 90 percent). IREF comes
from its own bench supply, so the supply currents exclude it.

The five corners below bound the operating conditions. The control level
is taken at the opposite end of its range from VCC, because that is where
the receiver's threshold and the control midpoint lie furthest apart.

=========  =======  =======  ===========  =======  =============
Corner     Process  VCC      Temperature  Control  Passives, HBT
=========  =======  =======  ===========  =======  =============
tt         tt       2.5 V    27 C         2.5 V    typical
slow_cold  ss       2.375 V  -40 C        2.625 V  wcs
slow_hot   ss       2.375 V  125 C        2.625 V  wcs
fast_cold  ff       2.625 V  -40 C        2.375 V  bcs
fast_hot   ff       2.625 V  125 C        2.375 V  bcs
=========  =======  =======  ===========  =======  =============

4. Electrical characteristics
-----------------------------

Every figure of this section comes from transistors, with the drawn core
(cb_pairs and steer_quad) extracted from its layout with capacitance and
ctrl_driver, base_bias and bias_gen as schematics. Each was printed by
``signoff sim signoff/kisteer.toml BENCH --corner CORNER -j 1`` at each of
the five corners and is copied from the report of figures over the
corners, written by ``make figures`` on commit 76ac026. The Run column
names the bench and the section of that report. The minimum and maximum are taken over the five
corners and over every state, mode, edge or seed that the bench prints, and
the typical value is that of tt, given as a range where the bench prints
several. A limit in parentheses belongs to the project and not to the
specification, and a stretch limit gates nothing.

4.1 RF path
~~~~~~~~~~~

The following table gives the RF figures at 24.125 GHz, or over 23.5 to
24.5 GHz for return loss, with 100 ohm differential ports.

==========================================  =======  ====================  =======  ====  ====================  =============
Parameter                                   Minimum  Typical               Maximum  Unit  Limit                 Run
==========================================  =======  ====================  =======  ====  ====================  =============
Pass gain, fast mode                        1.2601   2.2124 to 2.2241      2.8353   dB    at least -1           sparam, 1
Pass gain, economy mode                     -1.2694  0.046758 to 0.059924  1.0001   dB                          sparam, 1
Isolation to the off port                   42.576   43.339 to 43.947      43.983   dB    at least 25           isolation, 2
Isolation with mismatch, 8 seeds a corner   41.194   43.227 to 43.974      43.995   dB    at least 25           isolation, 2
Return loss, every port, state and mode     -25.588  -24.47 to -14.749     -10.863  dB    at most -8            sparam, 1
Return loss goal                                                                          at most -12, stretch  sparam, 1
mu of the selected path, 1 to 100 GHz       1.0065   1.007 to 1.0072       1.008          at least 1            sparam, 1
mu, differential mode, 1 to 200 GHz         1.0006   1.0006                1.0007         (at least 1)          stability, 12
mu, common mode, 1 to 200 GHz               1.0006   1.0006                1.0007         (at least 1)          stability, 12
Largest port reflection, differential mode  0.99933  0.99935               0.99937        (at most 1)           stability, 12
Largest port reflection, common mode        0.99933  0.99935               0.99937        (at most 1)           stability, 12
==========================================  =======  ====================  =======  ====  ====================  =============

The lowest gain and the worst return loss fall at slow_hot, and the lowest
isolation at fast_hot, 41.194 dB in the worst of its eight seeds. The return
loss goal of -12 dB is missed at slow_hot (-10.86291 dB) and fast_hot
(-11.65852 dB) and met at the other corners (figures over the corners,
section 15).
The stability figures fall at 200 GHz, where the output series inductors
leave the ports almost purely reactive.

4.2 Envelope edges and wavelets
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The edge figures below are read on a CW carrier with a first CTRL edge from
the static state followed by a 500 ps train, with edges at four carrier
phases. Rise and fall run from 10 to 90 percent of the envelope, and the
delay from CTRL at half its swing to the new envelope's 50 percent point.
The steering skew is read between the SEL_A and SEL_B crossings in the
macro, and the contrast at the centre of each wavelet (500 ps in fast mode,
1 ns in economy mode).

==============================================  =======  ================  =======  ====  =============  ============
Parameter                                       Minimum  Typical           Maximum  Unit  Limit          Run
==============================================  =======  ================  =======  ====  =============  ============
Rise time, fast mode                            34.376   37.154 to 43.665  49.473   ps    at most 100    rise_fast, 3
Fall time, fast mode                            30.383   40.753 to 48.172  73.654   ps                   rise_fast, 3
Delay, fast mode                                55.943   71.511 to 86.888  99.968   ps    (at most 250)  rise_fast, 3
Steering skew, fast mode                        0.095    0.095 to 5.185    5.419    ps    (at most 10)   rise_fast, 3
Common-mode step at the outputs, fast mode      53.79    54.922 to 77.123  77.123   mV                   rise_fast, 3
Rise time, economy mode                         37.026   45.04 to 47.902   64.518   ps    at most 250    rise_eco, 4
Fall time, economy mode                         38.465   61.078 to 78.874  96.278   ps                   rise_eco, 4
Delay, economy mode                             65.518   82.352 to 118.44  133.55   ps                   rise_eco, 4
Steering skew, economy mode                     0.103    0.388 to 5.363    5.715    ps                   rise_eco, 4
Common-mode step at the outputs, economy mode   23.324   23.943 to 36.559  37.067   mV                   rise_eco, 4
Wavelet contrast, both modes                    28.008   30.557 to 34.037  36.182   dB    at least 20    wavelet, 6
Gain change of the selected port on ECO change  -0.354   -0.205 to 0       0        dB                   wavelet, 6
==============================================  =======  ================  =======  ====  =============  ============

Every maximum of the edges and the delay falls at slow_hot. The economy fall
time is the longest edge, because the old pair's current decays as 1/t.

The same benches were run at the rated maximum input (rf_dbm condition of
the figures over the corners). The specification's limits apply, and the
sign-off holds these rows at tt, while the table covers all five corners.

======================================  =======  ================  =======  ====  =============  ============
Parameter                               Minimum  Typical           Maximum  Unit  Limit          Run
======================================  =======  ================  =======  ====  =============  ============
Rise time, fast mode, -10 dBm input     32.796   37.27 to 41.573   48.203   ps    (at most 100)  rise_fast, 3
Rise time, economy mode, -14 dBm input  37.899   45.806 to 49.876  66.977   ps    (at most 250)  rise_eco, 4
Wavelet contrast, -14 dBm input         28.538   31.483 to 34.861  37.449   dB    (at least 20)  wavelet, 6
======================================  =======  ================  =======  ====  =============  ============

4.3 Isolated wavelets
~~~~~~~~~~~~~~~~~~~~~

In a pulsed radar each wavelet starts from the idle state, so the width of
an isolated wavelet is the figure that matters. The isolated bench forms one
wavelet on each port from its own idle operating point with a 500 ps CTRL
pulse in each mode, and reads its width at half of its peak above the idle
level. The core shortens every wavelet, because the new pair conducts only
once its emitter node has fallen by the steering swing, so the width is
stated as an offset from the CTRL pulse width.

=============================================  =======  ==================  =======  ====  ============  ============
Parameter                                      Minimum  Typical             Maximum  Unit  Limit         Run
=============================================  =======  ==================  =======  ====  ============  ============
Width less the CTRL pulse width, fast mode     -29.52   -20.633 to -19.708  -8.678   ps    (-35 to -5)   isolated, 11
Width less the CTRL pulse width, economy mode  -64.887  -48.41 to -47.925   -29.914  ps                  isolated, 11
Width of port A against port B, both modes     1.04     1.04 to 1.48        10.974   ps    (at most 10)  isolated, 11
=============================================  =======  ==================  =======  ====  ============  ============

The width difference is unmet. It reaches 10.847 ps at slow_cold and
10.974 ps at fast_hot against 10 ps, and is 6.175 ps or less at the other
three corners. The receiver switches at a fraction of VCC, while CTRL
crosses half of the control level, and the control level lies 0.25 V above
VCC at the slow corners and 0.25 V below it at the fast corners. Three receiver
ratios were run, and the one kept has the lowest worst case (the attempt
notes on the width difference, and the control driver design notes, section
4.6). A receiver that tracks the control level would need that level on a
pin. The fast-mode offset spreads over
20.8 ps across the corners.

4.4 Supply, power-down and wake-up
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The supply figures exclude IREF. The fast-mode current is printed with CTRL
low and high, and the power-down current with CTRL low and high, at the
corner's own temperature and again at 125 C. Wake-up runs from PD falling
in fast mode until the gain is within 1 dB of that of an awake run in the
same deck.

========================================  =======  ================  =======  ====  ===================  =========
Parameter                                 Minimum  Typical           Maximum  Unit  Limit                Run
========================================  =======  ================  =======  ====  ===================  =========
Supply current, fast mode                 7.9696   8.4409 to 9.8085  10.507   mA    at most 18 at tt     supply, 7
Supply current, economy mode              6.087    6.4396            6.8135   mA                         supply, 7
Power-down current                        4.5169   4.6581 to 4.7258  5.3048   uA                         supply, 7
Power-down current at 125 C               4.5169   4.6983 to 4.8921  5.2403   uA    at most 20, stretch  supply, 7
Wake-up to within 1 dB of the final gain  4.4336   5.1174            6.1631   ns    at most 20           wakeup, 5
NB_TAIL at 90 percent after PD falls      3.9361   4.5211            5.461    ns                         wakeup, 5
========================================  =======  ================  =======  ====  ===================  =========

The largest supply current, 10.507 mA, is drawn at fast_cold with CTRL high,
and the longest wake-up falls at slow_hot.

4.5 Compression and device voltages
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The input 1 dB compression point is read with a stepped input power in each
mode. The VCE figures run at 2.625 V and at -40 C and 125 C at each corner,
from the power-down operating point through PD exit with CTRL at 0 and at 1,
the first opposite edge, a 500 ps train and the mode changes, with the
carrier at the rated maximum input.

============================================  =======  ===============  =======  ====  ==============  ==============
Parameter                                     Minimum  Typical          Maximum  Unit  Limit           Run
============================================  =======  ===============  =======  ====  ==============  ==============
Input 1 dB compression, fast mode             -8.951   -8.5517          -7.8835  dBm   (at least -10)  compression, 9
Input 1 dB compression, economy mode          -13.686  -12.769          -11.717  dBm   (at least -14)  compression, 9
Largest VCE of any npn13G2, -40 C             1.2389   1.247 to 1.2802  1.2905   V     at most 1.5     vce, 8
Largest VCE of any npn13G2, 125 C             1.0695   1.0847 to 1.116  1.1424   V     at most 1.5     vce, 8
VCE of the driver's current-mode pair, -40 C  1.1584   1.1726           1.1867   V     (at most 1.5)   skew, 10
VCE of the driver's followers, -40 C          1.1459   1.1723           1.1986   V                     skew, 10
============================================  =======  ===============  =======  ====  ==============  ==============

The lowest compression points fall at fast_cold, 1.049 dB above the rated
input in fast mode and 0.314 dB above it in economy mode. The largest VCE,
1.2905 V, is that of a common-base device at slow_cold and -40 C.

4.6 Operating point
~~~~~~~~~~~~~~~~~~~

The bias bench reads the operating point of the core in each state and
mode. Each collector current is read from a replica of its load resistor.

==========================================  ========  ====================  ========  ====  ==============  ========
Parameter                                   Minimum   Typical               Maximum   Unit  Limit           Run
==========================================  ========  ====================  ========  ====  ==============  ========
Tail current a side, fast mode              1.8774    2.0077                2.1283    mA    (1.7 to 2.3)    bias, 13
Tail current a side, economy mode           0.94308   1.0078                1.0679    mA    (0.85 to 1.15)  bias, 13
Collector current of the deselected pair    0.003719  0.090907 to 0.25044   4.2317    uA    (at most 20)    bias, 13
VB over VCC                                 0.84141   0.84796 to 0.84914    0.85047         (0.83 to 0.87)  bias, 13
Steering swing                              0.23856   0.25442 to 0.25481    0.2628    V     (0.2 to 0.3)    bias, 13
NB_TAIL                                     0.8759    0.97061               1.0848    V     (0.8 to 1.15)   bias, 13
Forward VBC of the conducting quad devices  0.32061   0.34582 to 0.37491    0.38967   V     (at most 0.45)  bias, 13
VBC of the conducting common-base devices   -0.202    -0.17536 to 0.021917  0.051516  V     (-0.3 to 0.3)   bias, 13
==========================================  ========  ====================  ========  ====  ==============  ========

5. Modes and power-down
-----------------------

The mode pins set the state of the macro as follows. The supply currents
are those of the supply bench at tt (figures over the corners, section 7,
extracted core).

==  ===  ====  ==============  ===========  ====================
PD  ECO  CTRL  Selected port   Tail a side  Supply current at tt
==  ===  ====  ==============  ===========  ====================
0   0    0     A               2 mA         8.4409 mA
0   0    1     B               2 mA         9.8085 mA
0   1    X     A or B by CTRL  1 mA         6.4396 mA
1   X    X     none            off          4.6581 to 4.7258 uA
==  ===  ====  ==============  ===========  ====================

With CTRL high the window divider of the receiver draws about 1.4 mA more,
so the fast-mode current is higher in that state. A change of ECO cuts or
restores one half of the tail mirror at its source switch, so NB_TAIL is not
disturbed and the selected port keeps its carrier through the change
(section 4.2).

In power-down the tail mirror, the follower sinks, the level-shift current
and the main VB divider are cut. The rhigh keeper holds VB at 0.85 VCC, and
four trickle sinks of about 1 uA mirrored from IREF hold SEL_A, SEL_B and
both tail nodes, so every node is set by a device and no emitter node is left
near VCC at wake-up. IREF must therefore flow whenever VCC is up. When PD
falls, the gate lines charge from 250 uA diodes, and the level-shift current
comes up after the tail current, so both steering levels stay high until
both pairs have pulled their emitter nodes down. The gain is within 1 dB of
its final value after the wake-up time of section 4.4.

6. Typical curves
-----------------

The curves below are drawn by ``make plots`` (tcl/plots.tcl) from
``signoff sim`` runs of the benches named with each, on the extracted core
with the schematic driver and bias cells, except the spectrum, which comes
from the Verilog-A model. Each image carries the run that made it. They and
the spectra below were last made on commit 0a42c34, before the spiral inductors,
the base damping, the follower bleeds and the model's recovery section, and
were not made again for this revision, so they show the earlier circuit and
model.

.. figure:: plots/sparam.png

   Transmission to the selected port and to the off port, and the input
   reflection, against frequency with each port selected in turn, in fast
   and economy mode at tt (sparam bench, extracted core).

.. figure:: plots/edges_tt.png

   Envelopes of both outputs under the fast-mode CTRL edge train at tt,
   showing the first edge from the static state and the 500 ps train
   (rise_fast bench, extracted core).

.. figure:: plots/edges_slow_hot.png

   The same edge train at slow_hot, the corner with the slowest edges and
   the longest delay (rise_fast bench, extracted core).

.. figure:: plots/isolated.png

   Isolated fast-mode wavelets on port A and port B, each from its own idle
   state, with the CTRL pulse that formed them, at tt (isolated bench,
   extracted core).

.. figure:: plots/wakeup.png

   Envelope of port A after PD falls in fast mode at tt, against the awake
   reference (wakeup bench, extracted core).

.. figure:: plots/spectrum.png

   Spectrum of a fast-mode pulse train on the selected and the idle port,
   from the Verilog-A model with the parameters of tt. The pulse-train
   spectra report, written by ``make spectra``, gives the records and their
   spectral figures in both modes.

The spectral figures of the model's pulse trains at tt are given below,
from the pulse-train spectra report (``make spectra``, 400 ns records, CTRL
idling low so that each pulse selects port B). The idle carrier is the carrier line of
the idle port against that of the selected port.

=======  =======  ======  ============  =========  ==============  ============
Mode     Width    PRF     Line spacing  Main lobe  First sidelobe  Idle carrier
=======  =======  ======  ============  =========  ==============  ============
fast     500 ps   10 MHz  10.0000 MHz   4.150 GHz  -13.89 dB       40.28 dB
fast     500 ps   20 MHz  20.0000 MHz   4.149 GHz  -13.91 dB       36.73 dB
fast     500 ps   50 MHz  50.0000 MHz   4.149 GHz  -13.88 dB       30.58 dB
economy  1000 ps  10 MHz  10.0000 MHz   2.089 GHz  -13.60 dB       35.78 dB
economy  1000 ps  20 MHz  20.0000 MHz   2.092 GHz  -13.59 dB       31.66 dB
economy  1000 ps  50 MHz  50.0000 MHz   2.089 GHz  -13.57 dB       24.87 dB
=======  =======  ======  ============  =========  ==============  ============

The main lobe is wider than 2/T of the CTRL pulse, because the core
shortens every wavelet (section 4.3).

.. figure:: kisteer_core_layout.png

   The drawn core, cb_pairs on the left and steer_quad on the right, written
   by ``make views`` from the GDS of ``make layout``.

7. Verilog-A model
------------------

model/kisteer.va is a behavioural model of the macro with the same pins,
compiled by OpenVAF (``make model``) and wrapped as the subcircuit kisteer by
model/kisteer.spice. Each output is the differential input scaled by the
pass gain and an envelope state, plus the isolation leakage. The envelope
states are built from first-order sections written with ddt, with no
transition filter, as follows:

- two control delays of three equal sections, each followed by a smooth
  threshold, one for the new pair's turn-on and a shorter one for the old
  pair's release;
- one recovery section per port, which follows the logarithmic recovery of
  the deselected emitter node, so that a train edge that finds its node
  partly recovered comes early, as in the transistors;
- one core section per port, with separate turn-on and turn-off time
  constants for each mode;
- one section per port for the output network;
- an awake state for power-down and wake-up.

The model draws the supply current of each state (fast and economy mode
with either port selected, and power-down), presents 50 ohm to ground on
every RF pin and a small capacitance on each CMOS input.

The command bench model (tcl/model.tcl) sets the parameters at each corner
from block runs of the same corner: the core time constants, control
delays and recovery from the extracted core behind the control driver
(benches/model_core.sp), the output-network section from the mean half
bandwidth of the collector-to-port transimpedance (benches/model_network.sp),
and the gain, isolation and supply currents from an AC and operating-point
run of the macro (benches/model_gain.sp). The macro's own edges are never
used to fit the model. The bench then drives the model and the transistors
with the same fast-mode and economy-mode edge trains and compares the rise
times and the delay of every edge. ``make model-params`` writes the
parameter set of each corner to model/kisteer_params.lib for parent decks,
and in CI the bench prints params_drift_pct, its largest difference from
that committed set.

The agreement over the five corners is given in section 4 (model_rise,
model_rise_eco and model_delay), and the report of figures over the corners
gives every fitted time constant. The receiver threshold, the input
capacitance and the wake-up and power-down time constants keep the defaults
of model/kisteer.va, so the model is not meant for wake-up or return loss.
The spectra of long pulse trains come from this model, written to the
pulse-train spectra report by ``make spectra`` (section 6).

8. Layout and area
------------------

The core, cb_pairs and steer_quad, is drawn in Magic by
layout/kisteer_core.tcl. cb_pairs is symmetric about the differential axis,
with its P and N halves mirror images and each pair's bypass, return and
damping resistors on the axis. In steer_quad the tail mirror halves are
interleaved in one row of four-finger units with a dummy at each end, but
its tail and source buses are stacked Metal3 runs, so TAIL_P carries 72.8 fF
of wiring against 73.7 fF on TAIL_N (``signoff extract
signoff/kisteer_core.toml steer_quad``). Every bench runs the extracted
netlists with capacitance, with the estimated strap and return inductances
of cb_pairs spliced in by ``make splice``. ctrl_driver, base_bias and
bias_gen are not drawn.

The areas of the drawn cells below are those of the sign-off of the drawn
cells (``signoff run signoff/kisteer_core.toml``, lvs), whose drawn area
the base damping left unchanged.

==========  ========  ==========  =====
Cell        Area      DRC errors  LVS
==========  ========  ==========  =====
cb_pairs    5516 um2  0           match
steer_quad  3773 um2  0           match
Core        9289 um2
==========  ========  ==========  =====

The area of the whole macro is an estimate, because the other three cells
and the matching networks are not drawn. Each matching inductor is the
kit's inductor2 spiral, two turns of 5 um TopMetal2 at 2.1 um spacing,
sized by the current-sheet expression of Mohan et al. (Simple Accurate
Expressions for Planar Spiral Inductances, IEEE Journal of Solid-State
Circuits, 1999), and its keep-out square is the outer diameter plus 30 um
on each side (spiral bench, whole-switch notes, section 7). The undrawn
cells are estimated from their device area, scaled by the ratio of drawn
to device area of the drawn core (1.9 for base_bias and the capacitors,
2.3 for ctrl_driver and bias_gen).

=========================  ===============  ==============
Part                       Basis            Estimate
=========================  ===============  ==============
Drawn core                 drawn            9289 um2
ctrl_driver                1670 um2 device  3800 um2
base_bias                  7590 um2 device  14700 um2
bias_gen                   1370 um2 device  3100 um2
Matching capacitors, 8     2500 um2 device  4800 um2
Shunt inductors, 2         56.3 um outer    27000 um2
Series inductors, 4        91.6 um outer    92000 um2
Total                                       about 0.15 mm2
=========================  ===============  ==============

The inductors take about three quarters of the estimate, so the floor plan of
the macro is set by their placement and by the RF ports on its edges.
Routing between the parts, pads and any shielding are not included.

9. Unmet rows and open items
----------------------------

Every row of the specification is met at the five corners in the runs of
sections 4 and 7, apart from the stretch goal below. The following rows are
not met at every corner.

========================  ==============  ===========  ===================================================================================================
Row                       Limit           Best figure  Status
========================  ==============  ===========  ===================================================================================================
wavelet_width_difference  at most 10 ps   10.974 ps    Unmet at slow_cold (10.847 ps) and fast_hot (10.974 ps), out of reach after three recorded attempts
return_loss_stretch       at most -12 dB  -10.863 dB   Missed at slow_hot and fast_hot, a stretch goal that gates nothing
========================  ==============  ===========  ===================================================================================================

The best figure is the worst corner of the receiver ratio that was kept.
The following items are open as well:

- Every run prints once that the temperature limiting function of the
  npn13G2 received NaN, at the first operating point. In ngspice's plain
  Newton iteration from the all-zero start the CMOS outputs of the control
  and power-down logic swing by kilovolts, and the HBTs whose current paths
  they drive take it into self-heating; gmin stepping then reaches the
  operating point, which the bias bench checks (whole-switch notes, section
  5). It is out of reach after three recorded attempts (the attempt notes
  on the first operating point, attempts 1 to 3).
- ctrl_driver, base_bias and bias_gen are not drawn, so every figure of
  section 4 holds the extracted core with these three cells as schematics,
  and the macro area of section 8 is an estimate.
- The corner crossings (slow and cold at high supply, fast and hot at low
  supply, passives against transistors) were run once for the shortest bench
  of each block, and the corner crossings report holds the result. They
  were not run again for this datasheet.
- Mismatch was run on isolation only (8 seeds a corner). No skewed process
  corner (sf, fs) was run.
