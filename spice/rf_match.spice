* ============================================================================
* rf_match.spice           lumped input and output matching networks
* ============================================================================

* ----------------------------------------------------------------------------
* Inductor with a Q of 12 at 24.125 GHz
* ----------------------------------------------------------------------------

* ngspice has no pi in brace expressions, so 2 pi is written out.
.subckt lq12 A B l=0.5n
L1  A    mid  {l}
R1  mid  B    {6.283185307*24.125e9*l/12}
.ends lq12

* ----------------------------------------------------------------------------
* Input match
* ----------------------------------------------------------------------------

* Cp in cb_pairs is the series element of this match. With the emitter
* resistance and the idle pair it looks like 55 to 65 ohm in parallel with
* 0.15 to 0.2 pF, so one shunt inductor per pin completes it. The RF input
* pins are IN_P and IN_N themselves.
.subckt input_match IN_P IN_N GND

* 0.26 nH resonates the 0.15 to 0.2 pF at 24.125 GHz
xshunt_p  IN_P  GND  lq12  l=0.26n
xshunt_n  IN_N  GND  lq12  l=0.26n
.ends input_match

* ----------------------------------------------------------------------------
* Output match of one port
* ----------------------------------------------------------------------------

* Low-pass L section from the 200 ohm collector to 50 ohm per pin. The
* series leg carries a DC block because the load returns to ground.
.subckt output_match C_P C_N OUT_P OUT_N GND

* 40 fF with the collector capacitance is the shunt arm for Q of 1.7
xshunt_p   C_P    GND    cap_cmim  w=5.1e-6  l=5.1e-6  m=1
xshunt_n   C_N    GND    cap_cmim  w=5.1e-6  l=5.1e-6  m=1

* 0.63 nH is the series arm, plus the DC block's reactance
xseries_p  C_P    MID_P  lq12      l=0.63n
xseries_n  C_N    MID_N  lq12      l=0.63n

* 0.8 pF DC block, about 8 ohm at 24.125 GHz
xblock_p   OUT_P  MID_P  cap_cmim  w=23e-6   l=23e-6   m=1
xblock_n   OUT_N  MID_N  cap_cmim  w=23e-6   l=23e-6   m=1
.ends output_match
