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
The five leaves are drawn and placed in one cell, kisteer_active, and the
lumped matching networks, with inductors of Q 12 at 24.125 GHz, lie outside
it. The block diagram is shown below.

::

    RFIN_P/N --[shunt L]--+--Cp--> pair A --> RL to VCC --[C, series L, DC block]--> RFA_P/N
                          +--Cp--> pair B --> RL to VCC --[C, series L, DC block]--> RFB_P/N
                                     ^   ^        bases on a local 0.66 pF bypass, 61 ohm from VB
                  steering quad -----+---+  <---- SEL_A, SEL_B
                  switched tail mirror, 2 x 1 mA a side  <---- EN_TAIL, EN_FULL

    CTRL --> receiver --> window below VCC --> npn13G2 current-mode pair --> followers --> SEL_A, SEL_B
    ECO, PD --> mode logic --> EN_TAIL, EN_FULL, PDB
    IREF --> bias_gen --> NB_TAIL, NB_EF, NB_LS, 1 uA trickle sinks
    PDB --> base_bias --> VB = 0.85 VCC

The five leaf cells are listed below, each drawn by its own script.

===========  ====================================================================  =========
Cell         Contents                                                              View
===========  ====================================================================  =========
cb_pairs     Two npn13G2 common-base pairs, RL, Cp, base bypass and damping        drawn
steer_quad   Steering quad, sg13_hv tail mirror in switched halves, trickle sinks  drawn
ctrl_driver  Receiver, window dividers, current-mode pair, followers, mode logic   drawn
base_bias    Switched VB divider, rhigh keeper, 7.4 pF decoupling                  drawn
bias_gen     IREF diode, first mirror, three 250 uA gate-line diodes               drawn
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

The pins bench gives the following DC and small-signal figures. The tt
column comes from the drawn macro as extracted (``signoff sim
signoff/kisteer.toml pins --corner tt``). The range over tt, slow_cold,
slow_hot and fast_cold comes from an earlier revision, on which only
cb_pairs and steer_quad were drawn, and was not run again, and at fast_hot
that revision's operating point was not found. Each threshold is the input
level at which the steering levels cross (CTRL) or the internal enable
passes VCC/2 (ECO, PD), and each capacitance is read at 100 MHz with the
input low and high. The drawn wiring raises the input capacitances above
the earlier range.

===================================  ============  ===============  ====
Figure                               tt, drawn     Earlier range    Unit
===================================  ============  ===============  ====
CTRL switching threshold             1.378         1.309 to 1.442   V
ECO switching threshold              1.173         1.093 to 1.193   V
PD switching threshold               1.168         1.093 to 1.188   V
CTRL input capacitance               28.6, 38.3    22.0 to 33.8     fF
ECO input capacitance                12.1, 12.4    4.48 to 5.47     fF
PD input capacitance                 12.6, 12.8    4.48 to 5.47     fF
IREF pin voltage at 50 uA            1.063         1.002 to 1.127   V
RFIN_P to GND, DC (shunt inductor)   0.604         0.604            ohm
RFA_P DC current at 10 mV            below 1 pA                     
===================================  ============  ===============  ====

RFIN_P and RFIN_N return to ground through the shunt inductors of the input
match, so they must not carry a DC level from the source. The outputs are
DC-blocked by their series capacitors. The source of IREF must comply with
the pin voltage above, 1.0 to 1.13 V, at every corner measured.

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

VCC, IREF and the control level must rise together from 0 V, and the
macro must be powered up as the following table gives. In power-down VB
follows VCC only through the rhigh keeper of base_bias, 490 kohm on 7.4 pF
(3.6 us at typical values, longer at the wcs corner and when cold), while
the collectors follow VCC at once through their loads, so a fast ramp with
PD high leaves VB far below its level.

==================================================  =======  ====
Power-up                                            Minimum  Unit
==================================================  =======  ====
VCC rise time from 0 V, PD low                      1        us
VCC rise time from 0 V, PD high                     100      us
PD high after VCC is up, after a ramp with PD high  50       us
==================================================  =======  ====

With this sequence the largest VCE of any npn13G2 over the whole power-up,
ramp and release included, is 1.192 V with PD low and 1.290 V with PD high,
both at slow_cold and -40 C at 2.625 V (vce bench, vce_ramp_pd_low_v and
vce_ramp_pd_high_v, in the run of section 4). A faster ramp or an earlier
release fails the sequence and can put more than 1.5 V across the
common-base devices. A 1 us ramp with PD high, and PD released 1 us after
VCC is up, gives 1.77 to 2.10 V over the corners at 2.625 V, 2.10 V at
slow_cold and -40 C (vce_early_release_v).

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

Every figure of this section comes from the drawn macro: kisteer_active
extracted flat from its layout with capacitance, with the route and strap
inductances of ``make splice`` and the fingers of each MOS device joined,
behind the lumped matching networks. No bench runs a schematic cell. The
table gives every row of the sign-off with its worst value over the five
corners and over every state, mode, edge, seed and condition of its bench,
from ``signoff run signoff/kisteer.toml`` in ``.ci/run`` on a clean clone
of commit f9758ae. The vce bench of that run also runs the power-up
sequence of section 3. A limit in parentheses belongs to the project and
not to the specification, and a stretch limit gates nothing.

===================================================================================  =============================  ==========  ====  ============================  ==============  ===================
Row                                                                                  Limit                          Worst       Unit  Corner                        Bench           Status
===================================================================================  =============================  ==========  ====  ============================  ==============  ===================
Pass gain at 24.125 GHz, fast mode, each state                                       at least -1                    1.2737      dB    slow_hot                      sparam          met
Isolation to the off port, each state and mode                                       at least 25                    41.898      dB    slow_hot                      isolation       met
Isolation to the off port with mismatch, 8 seeds a corner                            at least 25                    40.888      dB    fast_hot sample 8             isolation       met
Return loss, every RF port, both states and modes, 23.5 to 24.5 GHz                  at most -8                     -12.222     dB    slow_hot                      sparam          met
Return loss goal, every RF port, both states and modes                               at most -12                    -12.222     dB    slow_hot                      sparam          met, stretch
Edwards-Sinsky mu of the selected path, 1 to 100 GHz, both states and modes          at least 1                     1.0087            slow_cold                     sparam          met
Fast-mode envelope rise time, 10 to 90 percent, every edge both ways                 at most 100                    50.638      ps    slow_hot                      rise_fast       met
Economy-mode envelope rise time, 10 to 90 percent, every edge both ways              at most 250                    64.159      ps    slow_hot                      rise_eco        met
Wake-up from power-down to within 1 dB of final gain, fast mode                      at most 20                     5.9877      ns    slow_hot                      wakeup          met
Fast-mode supply current                                                             at most 18                     9.9273      mA    tt                            supply          met
Power-down supply current at 125 C                                                   at most 20                     5.2355      uA    fast_cold temp=125            supply          met on VCC alone, stretch; not met with IREF (section 5)
Collector-emitter voltage of every npn13G2, transients included                      at most 1.5                    1.2906      V     slow_cold temp=-40 vdd=2.625  vce             met
Selected against deselected envelope at the centre of each wavelet, both modes       at least 20                    30.562      dB    tt                            wavelet         met
Selected against deselected envelope at the centre of each wavelet, both modes       at least 20                    28.002      dB    slow_hot                      wavelet         met
Model fast-mode rise time against the extracted transistors                          at most 20                     10.919      %     fast_cold                     model           met
Skew between the SEL_A and SEL_B crossings in the macro, each CTRL edge              (at most 10)                   5.348       ps    slow_hot                      rise_fast       met
Input 1 dB compression point, fast mode                                              (at least -10)                 -8.9643     dBm   fast_cold                     compression     met
Input 1 dB compression point, economy mode                                           (at least -14)                 -13.766     dBm   fast_cold                     compression     met
Fast-mode envelope rise time at the rated maximum input                              (at most 100)                  42.969      ps    tt rf_dbm=-10                 rise_fast       met
Economy-mode envelope rise time at the rated maximum input                           (at most 250)                  50.811      ps    tt rf_dbm=-14                 rise_eco        met
Wavelet contrast at the economy mode's rated maximum input, both modes               (at least 20)                  31.505      dB    tt rf_dbm=-14                 wavelet         met
Delay from CTRL to the new envelope's 50 percent point, fast mode                    (at most 250)                  110.11      ps    slow_hot                      rise_fast       met
Width of an isolated wavelet, port A against port B, both modes                      (at most 10)                   13.156      ps    slow_cold                     isolated        unmet, out of reach
Isolated fast-mode wavelet width less the CTRL pulse width, both ports               (at least -35, at most -5)     -32.338     ps    slow_cold                     isolated        met
New port against old port 500 ps after each CTRL edge of a train, fast mode          (at least 25)                  31.109      dB    slow_hot                      rise_fast       met
New port against old port 500 ps after each CTRL edge of a train, economy mode       (at least 25)                  28.248      dB    slow_hot                      rise_eco        met
VCE of the control driver's current-mode pair, edges included                        (at most 1.5)                  1.1989      V     slow_cold temp=-40 vdd=2.625  skew            met
Forward base-collector bias of every quad device, transients included                (at most 0.45)                 0.40451     V     slow_cold temp=125 vdd=2.625  vce             met
Forward base-collector bias of every common-base device, transients included         (at most 0.3)                  0.045128    V     slow_cold temp=-40 vdd=2.625  vce             met
mu of the selected path, differential mode, 1 to 450 GHz, both states and modes      (at least 1)                   1.001             slow_cold                     stability       met
mu of the selected path, common mode, 1 to 450 GHz, both states and modes            (at least 1)                   1.0011            slow_cold                     stability       met
Largest differential reflection of any port, 1 to 450 GHz, both states and modes     (at most 1)                    0.99902           slow_cold                     stability       met
Largest common-mode reflection of any port, 1 to 450 GHz, both states and modes      (at most 1)                    0.99888           slow_cold                     stability       met
Q of the input shunt inductor at 24.125 GHz, at its pins                             (at least 11.5, at most 12.5)  11.999            tt                            spiral          met
Q of the output series inductor at 24.125 GHz, at its pins                           (at least 11.5, at most 12.5)  12                tt                            spiral          met
Frequency of the least differential mu, strictly inside the 1 to 450 GHz sweep       (at least 1.01, at most 449)   450         GHz   tt                            stability       unmet, out of reach
Frequency of the least common-mode mu, strictly inside the 1 to 450 GHz sweep        (at least 1.01, at most 449)   450         GHz   tt                            stability       unmet, out of reach
Least real part into the emitters of either pair, differential, 1 to 450 GHz         (at least 0)                   0.81205     ohm   slow_cold                     stability       met
Least real part into the emitters of either pair, common mode, 1 to 450 GHz          (at least 0)                   0.54603     ohm   fast_cold                     stability       met
Least real part into the collectors of either pair, differential, 1 to 450 GHz       (at least 0)                   0.83312     ohm   slow_cold                     stability       met
Least real part into the collectors of either pair, common mode, 1 to 450 GHz        (at least 0)                   0.50171     ohm   slow_cold                     stability       met
Least real part into the device bases of either pair, differential, 1 to 450 GHz     (at least 0)                   4.7529e-05  ohm   slow_cold                     stability       met
Least real part into the device bases of either pair, common mode, 1 to 450 GHz      (at least 0)                   3.1952      ohm   fast_cold                     stability       met
Least real part into the tail nodes, differential, 1 to 450 GHz                      (at least 0)                   0.75762     ohm   fast_hot                      stability       met
Least real part into the tail nodes, common mode, 1 to 450 GHz                       (at least 0)                   0.84185     ohm   fast_hot                      stability       met
Largest slope 90 to 130 ps after a kick on VB or RFIN_P against 2 to 30 ps after it  (at most 1)                    0.19798           slow_cold                     stability_step  met
Tail current of each side in fast mode, from the collector currents                  (at least 1.7, at most 2.3)    2.1276      mA    fast_hot                      bias            met
Tail current of each side in economy mode, from the collector currents               (at least 0.85, at most 1.15)  1.0675      mA    fast_hot                      bias            met
Collector current of the deselected pair, each side                                  (at most 20)                   4.2753      uA    slow_hot                      bias            met
Common-base bias VB as a fraction of VCC                                             (at least 0.83, at most 0.87)  0.84188           slow_hot                      bias            met
Difference between the high and low steering levels                                  (at least 0.2, at most 0.3)    0.2624      V     slow_cold                     bias            met
Gate line of the tail mirror                                                         (at least 0.8, at most 1.15)   1.0848      V     slow_hot                      bias            met
Forward base-collector bias of the conducting quad devices                           (at most 0.45)                 0.38373     V     fast_hot                      bias            met
Base-collector bias of the conducting common-base devices                            (at least -0.3, at most 0.3)   -0.19748    V     fast_cold                     bias            met
Model economy-mode rise time against the extracted transistors                       (at most 20)                   7.78        %     fast_cold                     model           met
Model delay against the extracted transistors, every edge of a train, both modes     (at most 20)                   5.709       ps    fast_hot                      model           met
===================================================================================  =============================  ==========  ====  ============================  ==============  ===================

The report of figures over the corners, with the minimum, typical and
maximum of every figure that the benches print, was last written by ``make
figures`` on commit 76ac026 and does not describe this revision.

5. Modes and power-down
-----------------------

The mode pins set the state of the macro as follows. The supply currents
are those of the supply bench at tt in the sign-off run of section 4, on
the drawn macro.

==  ===  ====  ==============  ===========  ====================
PD  ECO  CTRL  Selected port   Tail a side  Supply current at tt
==  ===  ====  ==============  ===========  ====================
0   0    0     A               2 mA         8.560 mA
0   0    1     B               2 mA         9.927 mA
0   1    0     A               1 mA         6.559 mA
0   1    1     B               1 mA         7.945 mA
1   X    0     none            off          4.749 uA
1   X    1     none            off          4.667 uA
==  ===  ====  ==============  ===========  ====================

With CTRL high the window divider of the receiver draws about 1.4 mA more,
so the fast-mode current is higher in that state. A change of ECO cuts or
restores one half of the tail mirror at its source switch, so NB_TAIL is not
disturbed and the selected port keeps its carrier through the change
(section 4.2).

In power-down the tail mirror, the follower sinks, the level-shift current
and the main VB divider are cut. The rhigh keeper holds VB at 0.85 VCC once
it has settled, tens of microseconds after VCC is up, which sets the slow
ramp and the hold of the power-up sequence with PD high (section 3), and
four trickle sinks of about 1 uA mirrored from IREF hold SEL_A, SEL_B and
both tail nodes, so every node is set by a device and no emitter node is left
near VCC at wake-up. IREF must therefore flow whenever VCC is up. When PD
falls, the gate lines charge from 250 uA diodes, and the level-shift current
comes up after the tail current, so both steering levels stay high until
both pairs have pulled their emitter nodes down. The gain is within 1 dB of
its final value after the wake-up time of section 4.4. The power-down
current of section 4 counts VCC alone. IREF's 50 uA must flow in power-down
as well, so the macro draws about 55 uA in all and does not meet the 20 uA
goal. In power-down neither pair conducts, so RFIN is not matched and an
oscillator that runs through a power-down frame sees a reflection there,
while RFA and RFB stay terminated by their collector resistors.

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

.. figure:: kisteer_active_layout.png

   kisteer_active, the top edge on the left: base_bias, cb_pairs,
   steer_quad, ctrl_driver and bias_gen, written by ``make views`` from the
   GDS of ``make layout``.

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

Every cell is drawn in Magic by its own script in layout/, and
layout/kisteer_active.tcl places the five leaves in the top cell
kisteer_active and draws the routes between them (layout notes, sections 1
and 5 to 8). The leaves are stacked on the differential axis: base_bias on
cb_pairs's VB line, cb_pairs with the RF pins straight out of its sides,
steer_quad under pair B, ctrl_driver and bias_gen. Every bench runs the flat
extraction of kisteer_active with capacitance, with the estimated route,
strap and return inductances spliced in by ``make splice``. The following
table gives the drawn areas from the sign-off of the drawn cells
(``signoff run signoff/kisteer_drawn.toml``, lvs).

==============  =========  ==========  =====
Cell            Area       DRC errors  LVS
==============  =========  ==========  =====
cb_pairs        5516 um2   0           match
steer_quad      3773 um2   0           match
ctrl_driver     8193 um2   0           match
base_bias       8755 um2   0           match
bias_gen        4864 um2   0           match
kisteer_active  43200 um2  0           match
==============  =========  ==========  =====

kisteer_active is 100 um by 432 um. Its pins are on the cell edges, the P
side's RF pins on the left and the N side's on the right, and its LEF
abstract is written with its GDS. The matching networks lie outside it and
are not drawn. Each matching inductor is the kit's inductor2 spiral, two
turns of 5 um TopMetal2 at 2.1 um spacing, sized by the current-sheet
expression of Mohan et al. (Simple Accurate Expressions for Planar Spiral
Inductances, IEEE Journal of Solid-State Circuits, 1999), and its keep-out
square is the outer diameter plus 30 um on each side (spiral bench,
whole-switch notes, section 7). The following table gives the area of the
whole switch, drawn and estimated.

==========================  ===============  ==============
Part                        Basis            Area
==========================  ===============  ==============
kisteer_active              drawn            43200 um2
Matching capacitors, 8      2500 um2 device  about 4800 um2
Shunt inductors, 2          56.3 um outer    about 27000 um2
Series inductors, 4         91.6 um outer    about 92000 um2
Total                                        about 0.17 mm2
==========================  ===============  ==============

The six inductors take about 70 percent of the total, so the floor plan of
the switch is set by their placement beside the macro's left and right
edges. Routing between the parts, pads and any shielding are not included.

9. Unmet rows and open items
----------------------------

The following rows are not met at every corner in the run of section 4.

==============================  ===================  ===========  ==============================================
Row                             Limit                Best figure  Status
==============================  ===================  ===========  ==============================================
wavelet_width_difference        at most 10 ps        13.16 ps     Unmet at slow_cold and fast_hot, out of reach
stability_differential_inside   1.01 to 449 GHz      450 GHz      Least mu at the top of the sweep, out of reach
stability_common_mode_inside    1.01 to 449 GHz      450 GHz      Least mu at the top of the sweep, out of reach
emitter_route_ab                within 1 fF          0.3 fF       3.55 fF as drawn, out of reach
==============================  ===================  ===========  ==============================================

Each out-of-reach row has three recorded attempts (the attempt notes on the
width difference, on the least mu inside the sweep and on the emitter route
balance). emitter_route_ab is a row of the drawn cells' configuration, read
from the extracted top; its best figure came only with both emitter routes
over their 5 fF row (layout notes, section 8). mu itself stays at
least 1 from 1 to 450 GHz in both modes. The following items are open as
well:

- Every run prints once that the temperature limiting function of the
  npn13G2 received NaN, at the first operating point (whole-switch notes,
  sections 5 and 12), out of reach after three recorded attempts.
- The matching networks are not drawn, so the area of the whole switch in
  section 8 is an estimate beyond kisteer_active.
- The curves of section 6, the spectra and the report of figures over the
  corners were made on earlier revisions, and the corner crossings were not
  run again.
- Mismatch was run on isolation only (8 seeds a corner). No skewed process
  corner (sf, fs) was run.
