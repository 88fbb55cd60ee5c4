# kisteer

kisteer is a differential absorptive single-pole double-throw switch at 24.125 GHz, a hard macro on IHP SG13G2 for an automotive short-range pulsed radar. It cuts the oscillator's carrier into sub-nanosecond wavelets with envelope edges under 100 ps, and keeps every port matched in each state and mode while powered up, so the oscillator is not load-pulled when the switch changes state.

## 1. Design

Two differential common-base pairs share the input through coupling capacitors Cp. A quad of npn13G2 steering devices sends the tail current into the emitters of one pair, which then passes the carrier to its collector load. The other pair carries no current and isolates its port. The input sees the emitter resistance of the pair that is on, in series with Cp, and each output sees its 200 ohm collector resistor in both states. The steering step is common mode on each pair, so it does not reach the differential output. The current-steered common-base core follows Hancock, High Performance 12-24 GHz RF Front-End Components Fabricated in a Commercial SiGe Bipolar Process, chapter 3.

```
 RFIN_P/N --[shunt L]--+--Cp--> emitters EA, pair A --> collectors, RL to VCC --[C, L, DC block]--> RFA_P/N
                       +--Cp--> emitters EB, pair B --> collectors, RL to VCC --[C, L, DC block]--> RFB_P/N
                                      ^        ^    bases of each pair on a 0.66 pF bypass, 61 ohm from VB
                  steering quad ------+--------+    <-- SEL_A, SEL_B
                  tail mirror, two halves a side, cut at the source by EN_TAIL and EN_FULL
 CTRL --> receiver --> rppd window below VCC against a matched reference --> npn13G2 pair (1 mA into 269 ohm)
      --> followers --> SEL_A, SEL_B
 ECO, PD --> mode logic --> EN_TAIL, EN_FULL, PDB
 IREF (50 uA) --> bias_gen --> NB_TAIL, NB_EF, NB_LS; 1 uA trickle sinks on SEL_A, SEL_B, TAIL_P, TAIL_N
 PDB --> base_bias --> VB = 0.85 VCC, through the drawn VB route (26 and 94 pH estimated) to each pair's bypass
```

The tail current is 2 mA a side in fast mode and 1 mA in economy mode. The economy half is cut by its source switch, so a mode change never disturbs NB_TAIL. The control path is one sg13_hv receiver whose output is scaled into a window just below VCC, so that a current-mode pair of npn13G2 compares it with a matched reference and steers 1 mA between two load resistors. The two steering levels are complementary by construction, and the fast-mode CTRL-to-envelope delay is about 100 ps at worst, well inside the project's 250 ps. Each pair's bases are strapped to a local bypass inside the drawn core, so neither pair sees the VB route's inductance. The bypass returns to ground through 10 ohm and the base bar carries 100 ohm between its P and N ends, which damp the loops that the straps' inductance would otherwise leave with a negative real part. In power-down a keeper divider holds VB at 0.85 VCC once it has settled, tens of microseconds after VCC is up, and trickle sinks of about 1 uA from the reference hold the steering levels and tails, so every node is set by a device. At wake-up a bleed on each follower conducts with PDB, ahead of the tail current, so the quad is never forward-biased past its budget, and the level-shift current comes up after the tail current.

The five leaf cells are xschem schematics in cells/, each drawn in Magic by its own script in layout/ (layout/cb_pairs.tcl and so on, on the helpers of layout/common.tcl). layout/kisteer_active.tcl places them in the top cell kisteer_active and draws the routes between them by hand, and spice/kisteer_active.spice joins them as the drawing does. spice/kisteer.spice is the macro: kisteer_active with the lumped matching networks of spice/rf_match.spice outside it. Each matching inductor is modelled as the kit's inductor2 spiral (two turns of 5 um TopMetal2), sized by the current-sheet expression of Mohan et al. (Simple Accurate Expressions for Planar Spiral Inductances, IEEE Journal of Solid-State Circuits, 1999), with skin-effect loss, turn and substrate capacitance and a self-resonance, and a Q of 12 at 24.125 GHz. Every bench runs the flat extraction of kisteer_active, leaves and routes with their capacitance. Magic extracts no inductance, so `make splice` adds the estimated inductance of the RF routes, the VB route, and cb_pairs's base straps and bypass returns (tcl/splice.tcl, layout/kisteer_active.splice). The following table lists the cells, with the drawn areas of the sign-off of the drawn cells.

| Cell | Contents | Drawn area |
|---|---|---|
| cb_pairs | Two npn13G2 common-base pairs (Nx = 4), rppd loads of 200 ohm, cap_cmim Cp of 0.25 pF, and for each pair a 0.66 pF base bypass returned through 10 ohm, 61 ohm from VB and 100 ohm across the base bar | 5516 um2 |
| steer_quad | Four npn13G2 steering devices, sg13_hv tail mirror of four 1 mA halves with source switches, four 1 uA trickle sinks | 3773 um2 |
| ctrl_driver | sg13_hv receiver, rppd window and reference dividers, npn13G2 current-mode pair with a cascoded 1 mA sink, npn13G2 followers with 1 mA sinks and 15 kohm bleeds switched with PDB, mode logic | 8193 um2 |
| base_bias | rppd divider of 1 kohm Thevenin with switches in both legs, rhigh keeper, 7.4 pF of cap_cmim on VB | 8755 um2 |
| bias_gen | IREF diode, first mirror to 100 uA, three 250 uA gate-line diodes, power-down pull-downs | 4864 um2 |
| kisteer_active | The five leaves and their routes, 100 um by 432 um | 43200 um2 |

The leaves are stacked on the differential axis, from the top: base_bias on cb_pairs's VB line, cb_pairs with the RF pins straight out of its sides (RFIN, CA and CB of the P side on the left edge, of the N side on the right edge), steer_quad under pair B, ctrl_driver with SEL_A and SEL_B rising into the quad as a mirrored pair, and bias_gen at the bottom, where IREF leaves the macro. CTRL, ECO and PD leave the left edge more than 140 um below the RF pins. VCC runs down the left edge and GND down the right edge on TopMetal2, each with pins at the top and bottom edges. The RFIN route inside the cell is estimated at 11.3 pH, and each emitter route adds at most 4.95 fF, but pair A's is 3.55 fF more than pair B's (section 3). The layout notes describe every cell and the top, and the picture below, the top edge on the left, is written by `make views` (layout/picture.py). The matching networks and their six spirals, about 0.12 mm2, lie outside it.

![kisteer_active, the drawn macro without its matching networks](doc/kisteer_active_layout.png)

## 2. Ports

The macro has the following pins. CMOS inputs swing from 0 to the control domain's level, 2.375 to 2.625 V.

| Pin | Direction | Function |
|---|---|---|
| RFIN_P, RFIN_N | input | Common RF input, 100 ohm differential, at most -10 dBm in fast mode and -14 dBm in economy mode (available power of the 100 ohm differential source) |
| RFA_P, RFA_N | output | Port A, 100 ohm differential |
| RFB_P, RFB_N | output | Port B, 100 ohm differential |
| CTRL | input | 0 selects port A, 1 selects port B |
| ECO | input | 1 selects economy mode (half the tail current), 0 fast mode |
| PD | input | 1 powers the macro down. The macro must be powered up by the sequence of datasheet section 3, which asks for a slower VCC ramp with PD high than with PD low and a hold before PD falls, or the common-base devices see more than 1.5 V |
| IREF | input | 50 uA reference current, sunk by the macro, also in power-down |
| VCC, GND | supply | 2.375 to 2.625 V, -40 to 125 C |

## 3. Results

The datasheet, doc/datasheet.rst, gives every figure of the switch. The table below gives every row of the sign-off with its worst value over the five corners and over every state, mode, edge, seed and condition of its bench, from `signoff run signoff/kisteer.toml` in `.ci/run` on a clean clone of commit f9758ae, whose whole run took 13 minutes 48 seconds on 8 cores. The vce bench of that run also runs the power-up sequence of datasheet section 3. Every figure comes from the drawn macro: kisteer_active extracted flat with its capacitance, the route and strap inductances of `make splice` and the fingers of each MOS device joined, behind the lumped matching networks. No bench runs a schematic cell. A limit in parentheses is the project's own.

| Row | Limit | Worst | Unit | Corner | Bench | Status |
|---|---|---|---|---|---|---|
| Pass gain at 24.125 GHz, fast mode, each state | at least -1 | 1.2737 | dB | slow_hot | sparam | met |
| Isolation to the off port, each state and mode | at least 25 | 41.898 | dB | slow_hot | isolation | met |
| Isolation to the off port with mismatch, 8 seeds a corner | at least 25 | 40.888 | dB | fast_hot sample 8 | isolation | met |
| Return loss, every RF port, both states and modes, 23.5 to 24.5 GHz | at most -8 | -12.222 | dB | slow_hot | sparam | met |
| Return loss goal, every RF port, both states and modes | at most -12 | -12.222 | dB | slow_hot | sparam | met, stretch |
| Edwards-Sinsky mu of the selected path, 1 to 100 GHz, both states and modes | at least 1 | 1.0087 |  | slow_cold | sparam | met |
| Fast-mode envelope rise time, 10 to 90 percent, every edge both ways | at most 100 | 50.638 | ps | slow_hot | rise_fast | met |
| Economy-mode envelope rise time, 10 to 90 percent, every edge both ways | at most 250 | 64.159 | ps | slow_hot | rise_eco | met |
| Wake-up from power-down to within 1 dB of final gain, fast mode | at most 20 | 5.9877 | ns | slow_hot | wakeup | met |
| Fast-mode supply current | at most 18 | 9.9273 | mA | tt | supply | met |
| Power-down supply current at 125 C | at most 20 | 5.2355 | uA | fast_cold temp=125 | supply | met on VCC alone, stretch; not met with IREF (datasheet section 5) |
| Collector-emitter voltage of every npn13G2, transients included | at most 1.5 | 1.2906 | V | slow_cold temp=-40 vdd=2.625 | vce | met |
| Selected against deselected envelope at the centre of each wavelet, both modes | at least 20 | 30.562 | dB | tt | wavelet | met |
| Selected against deselected envelope at the centre of each wavelet, both modes | at least 20 | 28.002 | dB | slow_hot | wavelet | met |
| Model fast-mode rise time against the extracted transistors | at most 20 | 10.919 | % | fast_cold | model | met |
| Skew between the SEL_A and SEL_B crossings in the macro, each CTRL edge | (at most 10) | 5.348 | ps | slow_hot | rise_fast | met |
| Input 1 dB compression point, fast mode | (at least -10) | -8.9643 | dBm | fast_cold | compression | met |
| Input 1 dB compression point, economy mode | (at least -14) | -13.766 | dBm | fast_cold | compression | met |
| Fast-mode envelope rise time at the rated maximum input | (at most 100) | 42.969 | ps | tt rf_dbm=-10 | rise_fast | met |
| Economy-mode envelope rise time at the rated maximum input | (at most 250) | 50.811 | ps | tt rf_dbm=-14 | rise_eco | met |
| Wavelet contrast at the economy mode's rated maximum input, both modes | (at least 20) | 31.505 | dB | tt rf_dbm=-14 | wavelet | met |
| Delay from CTRL to the new envelope's 50 percent point, fast mode | (at most 250) | 110.11 | ps | slow_hot | rise_fast | met |
| Width of an isolated wavelet, port A against port B, both modes | (at most 10) | 13.156 | ps | slow_cold | isolated | unmet, out of reach |
| Isolated fast-mode wavelet width less the CTRL pulse width, both ports | (at least -35, at most -5) | -32.338 | ps | slow_cold | isolated | met |
| New port against old port 500 ps after each CTRL edge of a train, fast mode | (at least 25) | 31.109 | dB | slow_hot | rise_fast | met |
| New port against old port 500 ps after each CTRL edge of a train, economy mode | (at least 25) | 28.248 | dB | slow_hot | rise_eco | met |
| VCE of the control driver's current-mode pair, edges included | (at most 1.5) | 1.1989 | V | slow_cold temp=-40 vdd=2.625 | skew | met |
| Forward base-collector bias of every quad device, transients included | (at most 0.45) | 0.40451 | V | slow_cold temp=125 vdd=2.625 | vce | met |
| Forward base-collector bias of every common-base device, transients included | (at most 0.3) | 0.045128 | V | slow_cold temp=-40 vdd=2.625 | vce | met |
| mu of the selected path, differential mode, 1 to 450 GHz, both states and modes | (at least 1) | 1.001 |  | slow_cold | stability | met |
| mu of the selected path, common mode, 1 to 450 GHz, both states and modes | (at least 1) | 1.0011 |  | slow_cold | stability | met |
| Largest differential reflection of any port, 1 to 450 GHz, both states and modes | (at most 1) | 0.99902 |  | slow_cold | stability | met |
| Largest common-mode reflection of any port, 1 to 450 GHz, both states and modes | (at most 1) | 0.99888 |  | slow_cold | stability | met |
| Q of the input shunt inductor at 24.125 GHz, at its pins | (at least 11.5, at most 12.5) | 11.999 |  | tt | spiral | met |
| Q of the output series inductor at 24.125 GHz, at its pins | (at least 11.5, at most 12.5) | 12 |  | tt | spiral | met |
| Frequency of the least differential mu, strictly inside the 1 to 450 GHz sweep | (at least 1.01, at most 449) | 450 | GHz | tt | stability | unmet, out of reach |
| Frequency of the least common-mode mu, strictly inside the 1 to 450 GHz sweep | (at least 1.01, at most 449) | 450 | GHz | tt | stability | unmet, out of reach |
| Least real part into the emitters of either pair, differential, 1 to 450 GHz | (at least 0) | 0.81205 | ohm | slow_cold | stability | met |
| Least real part into the emitters of either pair, common mode, 1 to 450 GHz | (at least 0) | 0.54603 | ohm | fast_cold | stability | met |
| Least real part into the collectors of either pair, differential, 1 to 450 GHz | (at least 0) | 0.83312 | ohm | slow_cold | stability | met |
| Least real part into the collectors of either pair, common mode, 1 to 450 GHz | (at least 0) | 0.50171 | ohm | slow_cold | stability | met |
| Least real part into the device bases of either pair, differential, 1 to 450 GHz | (at least 0) | 4.7529e-05 | ohm | slow_cold | stability | met |
| Least real part into the device bases of either pair, common mode, 1 to 450 GHz | (at least 0) | 3.1952 | ohm | fast_cold | stability | met |
| Least real part into the tail nodes, differential, 1 to 450 GHz | (at least 0) | 0.75762 | ohm | fast_hot | stability | met |
| Least real part into the tail nodes, common mode, 1 to 450 GHz | (at least 0) | 0.84185 | ohm | fast_hot | stability | met |
| Largest slope 90 to 130 ps after a kick on VB or RFIN_P against 2 to 30 ps after it | (at most 1) | 0.19798 |  | slow_cold | stability_step | met |
| Tail current of each side in fast mode, from the collector currents | (at least 1.7, at most 2.3) | 2.1276 | mA | fast_hot | bias | met |
| Tail current of each side in economy mode, from the collector currents | (at least 0.85, at most 1.15) | 1.0675 | mA | fast_hot | bias | met |
| Collector current of the deselected pair, each side | (at most 20) | 4.2753 | uA | slow_hot | bias | met |
| Common-base bias VB as a fraction of VCC | (at least 0.83, at most 0.87) | 0.84188 |  | slow_hot | bias | met |
| Difference between the high and low steering levels | (at least 0.2, at most 0.3) | 0.2624 | V | slow_cold | bias | met |
| Gate line of the tail mirror | (at least 0.8, at most 1.15) | 1.0848 | V | slow_hot | bias | met |
| Forward base-collector bias of the conducting quad devices | (at most 0.45) | 0.38373 | V | fast_hot | bias | met |
| Base-collector bias of the conducting common-base devices | (at least -0.3, at most 0.3) | -0.19748 | V | fast_cold | bias | met |
| Model economy-mode rise time against the extracted transistors | (at most 20) | 7.78 | % | fast_cold | model | met |
| Model delay against the extracted transistors, every edge of a train, both modes | (at most 20) | 5.709 | ps | fast_hot | model | met |

The drawn cells' configuration, `signoff run signoff/kisteer_drawn.toml`, in the same run: DRC with no error and LVS matched on all five leaves and kisteer_active, pex, the LEF check of kisteer_active, the rows of each cell alone and its two planted faults. Of its rows, only emitter_route_ab is unmet (3.553 fF against 1 fF, pair A's route 4.945 fF against pair B's 1.392 fF). Both configurations ended SIGNOFF OPEN, because everything that failed is in signoff/pending: the width difference of isolated wavelets (13.16 ps at slow_cold and 12.86 ps at fast_hot), the two rows that ask for the least mu inside the 1 to 450 GHz sweep, the emitter route balance, and the NaN that ngspice prints at the first operating point of every run. Each is out of reach after three recorded attempts.

## 4. Use

The project needs the IHP SG13G2 kit under $PDK_ROOT, xschem, ngspice 45, OpenVAF (for the model), Magic, KLayout (its Python module draws the EXTBlock layer that Magic leaves out, and the picture of the core), netgen, Tcl with tcllib, Python 3.11 or later (its TOML reader serves `make figures`), make, and `signoff`, the project's sign-off command. The last line of `signoff run` is its verdict, and only SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is listed in signoff/pending.

The kit is found through PDK_ROOT, which must be exported before any target that builds or simulates. The Makefile stops at once with a plain message when it is unset or holds no ihp-sg13g2 folder.

```
export PDK_ROOT=/opt/pdk
```

The main job, the wavelet bench at the typical corner, runs with

```
make sim BENCH=wavelet CORNER=tt
```

and the tests of the envelope measurement, the splice step, the model's parameter rules and parameter sets, and the netlist rule with

```
make test
```

`make layout` draws every cell and the top cell kisteer_active into build/layout, with the LEF abstract of kisteer_active, `make splice` writes the flat extraction of kisteer_active with its route and strap inductances into build/spliced, `make model` compiles the Verilog-A model into build/model, `make views` writes the GDS and LEF of kisteer_active into build/layout and its picture into doc/, `make signoff` runs every check of both configurations, and `.ci/run` builds from source, runs the tests and signs off every configuration in signoff/. `make sim BENCH=name CORNER=corner` runs any bench of signoff/kisteer.toml at one corner. Outside CI, `make crossings` runs the shortest bench of each block at the corner crossings and rewrites doc/crossings.rst, `make spectra` runs the long pulse trains on the model and rewrites doc/spectra.rst, `make plots` (which installs gnuplot from Debian's packages when it is missing) redraws the datasheet's curves in doc/plots, and `make figures` runs every bench at every corner and rewrites the datasheet's figure tables in doc/figures.rst.

A chip places the macro from build/layout/kisteer_active.gds and build/layout/kisteer_active.lef, with the matching networks of spice/rf_match.spice drawn beside it, and a parent sheet in xschem places cells/kisteer.sym once cells/ is on XSCHEM_LIBRARY_PATH; the symbol's pins are those of section 2, and its netlist includes spice/kisteer.spice (tests/cases/symbol_parent.sch is such a sheet). A parent deck takes the macro as transistors with `.include spice/kisteer.spice`, the leaves' netlists of `make netlist` and the kit's models. The drawn macro as extracted is build/spliced/kisteer_active.spice, a flat subcircuit with the ports of kisteer_active, which a deck can take in place of spice/kisteer_active.spice and the leaves, as every bench does. A parent deck can also take the macro as its Verilog-A model at one corner as follows, after `make model` has built build/model/kisteer.osdi (loaded with `pre_osdi` in the deck's .control section). tests/cases/model_parent.sp is such a deck. `make model-params` rewrites the parameter sets of every corner from the model bench in about 3 minutes, outside CI.

```
.lib model/kisteer_params.lib tt
.include model/kisteer.spice
xswitch rfin_p rfin_n rfa_p rfa_n rfb_p rfb_n ctrl eco pd iref vcc 0 kisteer
```

## 5. Files

The project is laid out as follows.

| Path | Contents |
|---|---|
| cells/ | Leaf cells, xschem schematics, and the macro's symbol (kisteer.sym) |
| spice/ | kisteer_active, the macro and its matching networks |
| model/ | Verilog-A model of the macro, its drop-in subcircuit and its parameter sets at each corner (kisteer_params.lib, generated by `make model-params`) |
| layout/ | Magic Tcl scripts of each cell and of the top cell (common.tcl holds their helpers), the EXTBlock step, the picture script and the table of inductances spliced into kisteer_active |
| benches/ | ngspice testbenches, one a bench, around benches/fixture.sp (transistors) or benches/model_fixture.sp (model) |
| tcl/envelope.tcl | Envelope measurement: rise, fall, delay, skew, common-mode step, isolated width, contrast, ECO dip and wake-up |
| tcl/model.tcl, tcl/model_params.tcl | The model bench (parameters from block runs, the model against the transistors) and `make model-params` |
| tcl/splice.tcl, tcl/routes.tcl | Splices estimated inductances into an extracted netlist; reads the route budgets of the extracted top |
| tcl/config.tcl | Reads the sign-off configuration through Python's TOML reader and tcllib's json |
| tcl/crossings.tcl | The runs of `make crossings` |
| tcl/spectra.tcl, tcl/plots.tcl, tcl/figures.tcl | The runs and reports of `make spectra`, `make plots` and `make figures` |
| tests/ | Tests of the measurement, the splice step, the route budgets, the model's rules, the netlist rule and the symbol, their cases, listed misses and planted faults |
| signoff/ | Sign-off configurations of the switch (kisteer.toml) and of the drawn cells and top (kisteer_drawn.toml), the specification's locked rows, the open items, and the crossings' configuration |
| doc/ | Datasheet (datasheet.rst) with its generated figure tables, spectra and plots, the design review, the notes on each block and design failure, the attempt notes, the crossings and the picture of the macro |
