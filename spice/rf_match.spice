* ============================================================================
* rf_match.spice           lumped input and output matching networks
* ============================================================================

* ----------------------------------------------------------------------------
* Spiral inductor
* ----------------------------------------------------------------------------

* Octagonal spiral of the kit's inductor2 cell on TopMetal2 (3 um,
* 11 mohm/sq), 5 um lines at the cell's 2.1 um space, crossing under on
* TopMetal1, with 30 um feed lines to the cell's pins. The inductance is
* the current-sheet expression of Mohan et al. (Simple Accurate Expressions
* for Planar Spiral Inductances, section III), octagon coefficients 1.07,
* 2.29, 0 and 0.19, since the cell's own inductance field is only a
* displayed default.
*
* The series loss follows the skin effect of a 3 um line, R/Rdc =
* t / (delta (1 - exp(-t/delta))), 5.1 at 24.125 GHz and 22 at 450 GHz,
* fitted within 4 percent from 10 to 450 GHz by four R||L sections with
* corners at 4, 25, 150 and 900 GHz. The loss is scaled so that the series
* arm has Q = q at 24.125 GHz; the rf_match instances set q so that the
* whole inductor reads Q 12 at its pins (spiral bench). L0 is set so that
* the series arm's inductance at 24.125 GHz is the Mohan value.
*
* Capacitances come from the kit's layer stack (sg13g2_typ.itf under
* libs.tech/parasitics): oxide of er 4.1 from the substrate to the bottom
* of TopMetal2, 11.23 um; 2.8 um of it between TopMetal1 and TopMetal2,
* where the crossing overlaps 2 w^2 a turn beyond the first; and the
* side wall of 3 um across the 2.1 um space, which sees half the terminal
* voltage in a two-turn spiral and counts a quarter. The substrate is not
* in the kit's files: it is taken as 50 ohm cm silicon of er 11.9 under
* the metal, 50 um deep to the nearest tie. Half of each shunt element is
* placed at each end.
.subckt spiral A B SUB turns=2 inner=32.1u q=12.34
.param width=5u space=2.1u
.param outer={inner + 2*turns*width + 2*(turns - 1)*space}
.param fill={(outer - inner)/(outer + inner)}
.param lsheet={6.283185307e-7*turns*turns*(inner + outer)/2*1.07*(ln(2.29/fill) + 0.19*fill*fill)}
.param length={3.313708499*turns*(inner + width + (turns - 1)*(width + space)) + 60u}
.param adjacent={3.313708499*(turns - 1)*(inner + 2*width + space + (turns - 2)*(width + space))}
.param area={length*width}

* skin-effect sections, Rk = ak Rdc, corner fk
.param a1=2.612 a2=2.702 a3=12.28 a4=20.55
.param f1=4g f2=25g f3=150g f4=900g
.param x1={pow(24.125g/f1, 2)} x2={pow(24.125g/f2, 2)}
.param x3={pow(24.125g/f3, 2)} x4={pow(24.125g/f4, 2)}
.param rise={1 + a1*x1/(1 + x1) + a2*x2/(1 + x2) + a3*x3/(1 + x3) + a4*x4/(1 + x4)}
.param rdc={6.283185307*24.125g*lsheet/q/rise}
.param l1={a1*rdc/(6.283185307*f1)} l2={a2*rdc/(6.283185307*f2)}
.param l3={a3*rdc/(6.283185307*f3)} l4={a4*rdc/(6.283185307*f4)}
.param l0={lsheet - l1/(1 + x1) - l2/(1 + x2) - l3/(1 + x3) - l4/(1 + x4)}

* shunt elements, per square metre: oxide 3.2325e-6 F, overlap
* 1.2966e-5 F, silicon 2.107e-6 F and 4e4 S; side wall 5.186e-11 F/m
.param cox={3.2325e-6*area}
.param cturn={1.2966e-5*2*(turns - 1)*width*width + 5.186e-11*adjacent/4}
.param csub={2.107e-6*area}
.param rsub={1/(4e4*area)}

* The shunt elements come first. Listed after the series arm they left
* the whole switch's first operating point without a solution at slow_hot
* with CTRL high (whole-switch notes, section 8).
Coxa A    sa   {cox/2}
Csa  sa   SUB  {csub/2}
Rsa  sa   SUB  {2*rsub}
Coxb B    sb   {cox/2}
Csb  sb   SUB  {csub/2}
Rsb  sb   SUB  {2*rsub}

R0   A    n1   {rdc}
L0   n1   n2   {l0}
R1   n2   n3   {a1*rdc}
L1   n2   n3   {l1}
R2   n3   n4   {a2*rdc}
L2   n3   n4   {l2}
R3   n4   n5   {a3*rdc}
L3   n4   n5   {l3}
R4   n5   B    {a4*rdc}
L4   n5   B    {l4}
Cturn A   B    {cturn}
.ends spiral

* ----------------------------------------------------------------------------
* The matching inductors
* ----------------------------------------------------------------------------

* inductor2, 2 turns, 32.1 um inside, 56.3 um outside: 0.26 nH at 24.125 GHz
.subckt inductor_shunt A B SUB
xspiral A B SUB spiral turns=2 inner=32.1u q=12.34
.ends inductor_shunt

* inductor2, 2 turns, 67.4 um inside, 91.6 um outside: 0.63 nH at 24.125 GHz
.subckt inductor_series A B SUB
xspiral A B SUB spiral turns=2 inner=67.4u q=13.37
.ends inductor_series

* ----------------------------------------------------------------------------
* Input match
* ----------------------------------------------------------------------------

* Cp in cb_pairs is the series element of this match. With the emitter
* resistance and the idle pair it looks like 55 to 65 ohm in parallel with
* 0.15 to 0.2 pF, so one shunt inductor per pin completes it. IN_P and IN_N
* are the switch's RF inputs at the spirals; CORE_P and CORE_N are the pins
* of the drawn cell, one route away.
.subckt input_match IN_P IN_N CORE_P CORE_N GND

* 0.26 nH resonates the 0.15 to 0.2 pF at 24.125 GHz
xshunt_p  IN_P  GND  GND  inductor_shunt
xshunt_n  IN_N  GND  GND  inductor_shunt

* Route from each spiral's feed to the drawn cell's pin, 20 um of 3 um
* TopMetal2 (Grover's straight bar); its 0.2 fF is left out
Lroute_p  IN_P  CORE_P  10p
Lroute_n  IN_N  CORE_N  10p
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
xseries_p  C_P    MID_P  GND    inductor_series
xseries_n  C_N    MID_N  GND    inductor_series

* 0.8 pF DC block, about 8 ohm at 24.125 GHz
xblock_p   OUT_P  MID_P  cap_cmim  w=23e-6   l=23e-6   m=1
xblock_n   OUT_N  MID_N  cap_cmim  w=23e-6   l=23e-6   m=1
.ends output_match
