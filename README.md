# kisteer

kisteer is a differential absorptive single-pole double-throw switch at 24.125 GHz, a hard macro on IHP SG13G2 for an automotive short-range pulsed radar. It cuts the oscillator's carrier into sub-nanosecond wavelets with envelope edges under 100 ps, and keeps every port matched in each state and mode, so the oscillator is never load-pulled.

## 1. Design

Two differential common-base pairs share the input through coupling capacitors Cp. A quad of npn13G2 steering devices sends the tail current into the emitters of one pair, which then passes the carrier to its collector load. The other pair carries no current and isolates its port. The input sees the emitter resistance of the pair that is on, in series with Cp, and each output sees its 200 ohm collector resistor in both states. The steering step is common mode on each pair, so it does not reach the differential output. The current-steered common-base core follows Hancock, High Performance 12-24 GHz RF Front-End Components Fabricated in a Commercial SiGe Bipolar Process, chapter 3.

```
 RFIN_P/N --[shunt L]--+--Cp--> emitters EA, pair A --> collectors, RL to VCC --[C, L, DC block]--> RFA_P/N
                       +--Cp--> emitters EB, pair B --> collectors, RL to VCC --[C, L, DC block]--> RFB_P/N
                                      ^        ^    bases of both pairs at VB
                  steering quad ------+--------+    <-- SEL_A, SEL_B
                  tail mirror, two halves a side, cut at the source by EN_TAIL and EN_FULL
 CTRL --> receiver, split, overlap latch --> NMOS level-shift pair (1 mA into 250 ohm) --> followers --> SEL_A, SEL_B
 ECO, PD --> mode logic --> EN_TAIL, EN_FULL, PDB
 IREF (50 uA) --> bias_gen --> NB_TAIL, NB_EF, NB_LS            PDB --> base_bias --> VB = 0.85 VCC
```

The tail current is 2 mA a side in fast mode and 1 mA in economy mode. The economy half is cut by its source switch, so a mode change never disturbs NB_TAIL. In power-down a keeper divider holds VB at 0.85 VCC, so no emitter node is stranded near VCC at wake-up, and the level-shift current comes up after the tail current.

The five leaf cells are xschem schematics in cells/. spice/kisteer_core.spice joins cb_pairs and steer_quad, and spice/kisteer.spice is the macro with the lumped matching networks of spice/rf_match.spice. Each matching inductor is a project model with a Q of 12 at 24.125 GHz.

| Cell | Contents |
|---|---|
| cb_pairs | Two npn13G2 common-base pairs (Nx = 4), rppd loads of 200 ohm, cap_cmim Cp of 0.25 pF |
| steer_quad | Four npn13G2 steering devices, sg13_hv tail mirror of four 1 mA halves with source switches |
| ctrl_driver | sg13_hv receiver and split, NAND overlap latch, NMOS level-shift pair, npn13G2 followers with 1 mA sinks, mode logic |
| base_bias | rppd divider of 1 kohm Thevenin with switches in both legs, rhigh keeper, 7.4 pF of cap_cmim on VB |
| bias_gen | IREF diode, first mirror to 100 uA, three 250 uA gate-line diodes, power-down pull-downs |

## 2. Ports

The macro has the following pins. CMOS inputs swing from 0 to the control domain's level, 2.375 to 2.625 V.

| Pin | Direction | Function |
|---|---|---|
| RFIN_P, RFIN_N | input | Common RF input, 100 ohm differential, at most -10 dBm in fast mode and -14 dBm in economy mode |
| RFA_P, RFA_N | output | Port A, 100 ohm differential |
| RFB_P, RFB_N | output | Port B, 100 ohm differential |
| CTRL | input | 0 selects port A, 1 selects port B |
| ECO | input | 1 selects economy mode (half the tail current), 0 fast mode |
| PD | input | 1 powers the macro down |
| IREF | input | 50 uA reference current, sunk by the macro |
| VCC, GND | supply | 2.375 to 2.625 V, -40 to 125 C |

## 3. Results

RESULTS

## 4. Use

The project needs the IHP SG13G2 kit under $PDK_ROOT, xschem, ngspice 45, Tcl, make, and `signoff`, the project's sign-off command. The last line of `signoff run` is its verdict, and only SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is listed in signoff/pending.

The main job, the wavelet bench at the typical corner, runs with

```
make sim BENCH=wavelet CORNER=tt
```

and the tests of the envelope measurement with

```
make test
```

`make signoff` runs every check, and `.ci/run` builds from source, runs the tests and signs off every configuration in signoff/. `make sim BENCH=name CORNER=corner` runs any bench of signoff/kisteer.toml at one corner.

## 5. Files

| Path | Contents |
|---|---|
| cells/ | Leaf cells, xschem schematics |
| spice/ | kisteer_core, the macro and its matching networks |
| benches/ | ngspice testbenches, one a bench, around benches/fixture.sp |
| tcl/envelope.tcl | Envelope measurement: rise, fall, delay, contrast, ECO dip and wake-up |
| tests/ | Tests of the measurement, their cases, and planted faults |
| signoff/ | Sign-off configuration, the specification's locked rows and the open items |
| doc/ | Design review and the notes on each design failure |
