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

Every figure below comes from the schematic (the five leaf cells netlisted from xschem, with estimated wire loads), from one whole `signoff run signoff/kisteer.toml` of `.ci/run` on a clean clone of this revision. No layout is drawn yet, so no figure comes from the extracted layout, and the Verilog-A model is not built, so none comes from the model. The worst value over the five corners is given, with its corner.

| Figure | Limit | Worst | Corner | Run | Status |
|---|---|---|---|---|---|
| Pass gain at 24.125 GHz, fast mode | at least -1 dB | 0.91 dB | slow_hot | sparam | met on the schematic |
| Isolation to the off port | at least 25 dB | 47.9 dB | fast_hot | isolation | met on the schematic |
| Isolation with mismatch, 8 seeds a corner | at least 25 dB | 40.3 dB | fast_hot, sample 1 | isolation | met on the schematic |
| Return loss, every port, state and mode, 23.5 to 24.5 GHz | at most -8 dB | -12.6 dB | fast_cold | sparam | met on the schematic |
| Return loss goal | at most -12 dB | -12.6 dB | fast_cold | sparam | met on the schematic (stretch) |
| mu of the selected path, 1 to 100 GHz | at least 1 | 1.006 | slow_cold | sparam | met on the schematic |
| Fast-mode envelope rise time, 10 to 90 percent | at most 100 ps | 59.8 ps | slow_hot | rise_fast | met on the schematic |
| Economy-mode envelope rise time | at most 250 ps | 73.8 ps | slow_hot | rise_eco | met on the schematic |
| Wake-up to within 1 dB of the awake gain | at most 20 ns | 6.05 ns | slow_hot | wakeup | met on the schematic |
| Fast-mode supply current | at most 18 mA | 8.40 mA | tt | supply | met on the schematic |
| Power-down supply current at 125 C | at most 20 uA | 3.11 uA | fast_cold | supply | met on the schematic (stretch) |
| VCE of every npn13G2 at 2.625 V, transients included | at most 1.5 V | 1.285 V | slow_cold, -40 C | vce | met on the schematic |
| Wavelet contrast, both modes, typical | at least 20 dB | 29.3 dB | tt | wavelet | met on the schematic |
| Wavelet contrast, both modes, every corner | at least 20 dB | 25.9 dB | slow_hot | wavelet | met on the schematic |
| Model rise time against the extracted transistors | at most 20 % | none | | model | not built, listed in signoff/pending |

The project adds rows of its own for the design-review findings and the rated input level. The table below gives them from the same run.

| Figure | Limit | Worst | Corner | Run | Status |
|---|---|---|---|---|---|
| Skew between the SEL_A and SEL_B crossings | at most 10 ps | 4.6 ps | slow_cold | skew | met on the schematic |
| Input 1 dB compression, fast mode | at least -10 dBm | -8.6 dBm | fast_cold | compression | met on the schematic |
| Input 1 dB compression, economy mode | at least -14 dBm | -13.4 dBm | fast_cold | compression | met on the schematic |
| Fast-mode rise time at -10 dBm input | at most 100 ps | 43.6 ps | tt | rise_fast | met on the schematic |
| Economy-mode rise time at -14 dBm input | at most 250 ps | 56.1 ps | tt | rise_eco | met on the schematic |
| Wavelet contrast at -14 dBm input | at least 20 dB | 30.3 dB | tt | wavelet | met on the schematic |

The same run printed the following figures, which have no limit of the specification.

| Figure | Range over the corners | Run |
|---|---|---|
| Economy-mode gain at 24.125 GHz | -1.44 dB (slow_hot) to 0.88 dB | sparam |
| Economy-mode supply current | 6.10 to 6.69 mA | supply |
| NB_TAIL at 90 percent after PD falls | 4.03 to 5.48 ns | wakeup |
| Gain dip on an ECO change under CW | -0.36 dB at worst | wavelet |
| Delay from CTRL to the new envelope's 50 percent point, fast mode | 245 ps (fast_cold) to 463 ps (slow_hot) | rise_fast |
| Delay, economy mode | 254 ps (fast_cold) to 477 ps (slow_hot) | rise_eco |

The delay exceeds the 250 ps that the plan budgets so that a 500 ps wavelet keeps its shape, because every sg13_hv stage of the control driver costs about 100 ps. The contrast rows are read at the centre of each output wavelet and hold. The sign-off verdict of this run is SIGNOFF OPEN, with model_rise the one failing row, and the open items are those of signoff/pending: the Verilog-A model and its bench, the drawn core with its analog configuration, and the planted faults that come with those two parts.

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
