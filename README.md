# kisteer

kisteer is a differential absorptive single-pole double-throw switch at 24.125 GHz, a hard macro on IHP SG13G2 for an automotive short-range pulsed radar. It cuts the oscillator's carrier into sub-nanosecond wavelets with envelope edges under 100 ps, and keeps every port matched in each state and mode, so the oscillator is never load-pulled.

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
 PDB --> base_bias --> VB = 0.85 VCC, through an estimated 0.3 nH route to the core
```

The tail current is 2 mA a side in fast mode and 1 mA in economy mode. The economy half is cut by its source switch, so a mode change never disturbs NB_TAIL. The control path is one sg13_hv receiver whose output is scaled into a window just below VCC, so that a current-mode pair of npn13G2 compares it with a matched reference and steers 1 mA between two load resistors. The two steering levels are complementary by construction, and the fast-mode CTRL-to-envelope delay is about 100 ps at worst, well inside the project's 250 ps. Each pair's bases are strapped to a local bypass inside the drawn core, so neither pair sees the VB route's inductance. The bypass returns to ground through 10 ohm and the base bar carries 100 ohm between its P and N ends, which damp the loops that the straps' inductance would otherwise leave with a negative real part. In power-down a keeper divider holds VB at 0.85 VCC, trickle sinks of about 1 uA from the reference hold the steering levels and tails, so every node is set by a device. At wake-up a bleed on each follower conducts with PDB, ahead of the tail current, so the quad is never forward-biased past its budget, and the level-shift current comes up after the tail current.

The five leaf cells are xschem schematics in cells/. spice/kisteer_core.spice joins cb_pairs and steer_quad, and spice/kisteer.spice is the macro with the lumped matching networks of spice/rf_match.spice. Each matching inductor is modelled as the kit's inductor2 spiral (two turns of 5 um TopMetal2), sized by the current-sheet expression of Mohan et al. (Simple Accurate Expressions for Planar Spiral Inductances, IEEE Journal of Solid-State Circuits, 1999), with skin-effect loss, turn and substrate capacitance and a self-resonance, and a Q of 12 at 24.125 GHz. cb_pairs and steer_quad are drawn by layout/kisteer_core.tcl in Magic, and every bench runs their extracted netlists. Magic extracts no inductance, so `make splice` adds the estimated inductance of cb_pairs's base straps and bypass return to its extraction (tcl/splice.tcl, layout/cb_pairs.splice). The following table lists the cells.

| Cell | Contents |
|---|---|
| cb_pairs | Two npn13G2 common-base pairs (Nx = 4), rppd loads of 200 ohm, cap_cmim Cp of 0.25 pF, and for each pair a 0.66 pF base bypass returned through 10 ohm, 61 ohm from VB and 100 ohm across the base bar; drawn, 5516 um2 |
| steer_quad | Four npn13G2 steering devices, sg13_hv tail mirror of four 1 mA halves with source switches, four 1 uA trickle sinks; drawn, 3773 um2 |
| ctrl_driver | sg13_hv receiver, rppd window and reference dividers, npn13G2 current-mode pair with a cascoded 1 mA sink, npn13G2 followers with 1 mA sinks and 15 kohm bleeds switched with PDB, mode logic |
| base_bias | rppd divider of 1 kohm Thevenin with switches in both legs, rhigh keeper, 7.4 pF of cap_cmim on VB |
| bias_gen | IREF diode, first mirror to 100 uA, three 250 uA gate-line diodes, power-down pull-downs |

The drawn core is symmetric about the differential axis in cb_pairs, whose P and N halves are mirror images, with each pair's bypass and damping resistor on the axis. In steer_quad the tail mirror halves are interleaved in one row of four-finger units with a dummy at each end, but its tail and source buses are stacked Metal3 runs rather than mirror images, so TAIL_P carries 72.8 fF of wiring against 73.7 fF on TAIL_N (`signoff extract signoff/kisteer_core.toml steer_quad`). The drawn core notes describe it, and the picture below is written by `make views` (layout/picture.py).

![Drawn core: cb_pairs on the left, steer_quad on the right](doc/kisteer_core_layout.png)

## 2. Ports

The macro has the following pins. CMOS inputs swing from 0 to the control domain's level, 2.375 to 2.625 V.

| Pin | Direction | Function |
|---|---|---|
| RFIN_P, RFIN_N | input | Common RF input, 100 ohm differential, at most -10 dBm in fast mode and -14 dBm in economy mode (available power of the 100 ohm differential source) |
| RFA_P, RFA_N | output | Port A, 100 ohm differential |
| RFB_P, RFB_N | output | Port B, 100 ohm differential |
| CTRL | input | 0 selects port A, 1 selects port B |
| ECO | input | 1 selects economy mode (half the tail current), 0 fast mode |
| PD | input | 1 powers the macro down |
| IREF | input | 50 uA reference current, sunk by the macro, also in power-down |
| VCC, GND | supply | 2.375 to 2.625 V, -40 to 125 C |

## 3. Results

The datasheet, doc/datasheet.rst, gives every figure with its minimum, typical and maximum over the corners, from the tables that `make figures` writes to doc/figures.rst by the same runs as below. Every figure below comes from the extracted core: cb_pairs and steer_quad drawn and extracted with their capacitance, with ctrl_driver, base_bias and bias_gen as schematics. Each is from `signoff sim signoff/kisteer.toml BENCH --corner C -j 1` of every bench at each of the five corners, on the netlists of this revision. signoff calls such mixed runs "met on the schematic", because three cells are not drawn. The model row compares the Verilog-A model with those same transistors. The worst value over the five corners is given, with its corner.

| Figure | Limit | Worst | Corner | Run | Status |
|---|---|---|---|---|---|
| Pass gain at 24.125 GHz, fast mode | at least -1 dB | 1.26 dB | slow_hot | sparam | met |
| Isolation to the off port | at least 25 dB | 42.6 dB | fast_hot | isolation | met |
| Isolation with mismatch, 8 seeds a corner | at least 25 dB | 41.2 dB | fast_hot, sample 5 | isolation | met |
| Return loss, every port, state and mode, 23.5 to 24.5 GHz | at most -8 dB | -10.9 dB | slow_hot | sparam | met |
| Return loss goal | at most -12 dB | -10.9 dB | slow_hot | sparam | missed at slow_hot and fast_hot (stretch) |
| mu of the selected path, 1 to 100 GHz | at least 1 | 1.0065 | slow_cold | sparam | met |
| Fast-mode envelope rise time, 10 to 90 percent | at most 100 ps | 49.5 ps | slow_hot | rise_fast | met |
| Economy-mode envelope rise time | at most 250 ps | 64.5 ps | slow_hot | rise_eco | met |
| Wake-up to within 1 dB of the awake gain | at most 20 ns | 6.16 ns | slow_hot | wakeup | met |
| Fast-mode supply current | at most 18 mA | 9.81 mA, CTRL high | tt | supply | met |
| Power-down supply current at 125 C | at most 20 uA | 5.24 uA | fast_hot | supply | met (stretch) |
| VCE of every npn13G2 at 2.625 V, transients included | at most 1.5 V | 1.291 V | slow_cold, -40 C | vce | met |
| Wavelet contrast, both modes, typical | at least 20 dB | 30.6 dB | tt | wavelet | met |
| Wavelet contrast, both modes, every corner | at least 20 dB | 28.0 dB | slow_hot | wavelet | met |
| Model rise time against the extracted transistors | at most 20 % | 15.6 % | slow_cold | model | met |

The project adds rows of its own for the design-review findings, the rated input level and the operating point. The table below gives them from the same runs.

| Figure | Limit | Worst | Corner | Run | Status |
|---|---|---|---|---|---|
| Delay from CTRL to the new envelope's 50 percent point, fast mode | at most 250 ps | 100.0 ps | slow_hot | rise_fast | met |
| Skew between the SEL_A and SEL_B crossings in the macro | at most 10 ps | 5.4 ps | slow_hot | rise_fast | met |
| Isolated wavelet width, port A against port B, both modes | at most 10 ps | 11.0 ps | fast_hot | isolated | missed, listed in signoff/pending |
| Isolated fast-mode width less the CTRL width | -35 to -5 ps | -29.5 ps to -8.7 ps | slow_cold, fast_hot | isolated | met |
| mu in differential and common mode, 1 to 200 GHz | at least 1 | 1.0006 | slow_cold | stability | met |
| Largest port reflection, differential and common mode, 1 to 200 GHz | at most 1 | 0.99937 | slow_cold | stability | met |
| Input 1 dB compression, fast mode | at least -10 dBm | -8.95 dBm | fast_cold | compression | met |
| Input 1 dB compression, economy mode | at least -14 dBm | -13.69 dBm | fast_cold | compression | met |
| Fast-mode rise time at -10 dBm input | at most 100 ps | 41.6 ps | tt | rise_fast | met |
| Economy-mode rise time at -14 dBm input | at most 250 ps | 49.9 ps | tt | rise_eco | met |
| Wavelet contrast at -14 dBm input | at least 20 dB | 31.5 dB | tt | wavelet | met |
| Tail current a side, fast and economy mode | 1.7 to 2.3 mA, 0.85 to 1.15 mA | 1.88 to 2.13 mA, 0.94 to 1.07 mA | slow_cold, fast_hot | bias | met |
| Collector current of the deselected pair | at most 20 uA | 4.2 uA | slow_hot | bias | met |
| VB as a fraction of VCC | 0.83 to 0.87 | 0.841 to 0.850 | slow_hot, fast_cold | bias | met |
| Steering swing | 0.2 to 0.3 V | 0.239 to 0.263 V | slow_hot, slow_cold | bias | met |
| NB_TAIL | 0.8 to 1.15 V | 0.876 to 1.085 V | fast_cold, slow_hot | bias | met |
| Forward VBC of the conducting quad and CB devices | at most 0.45 V, within 0.3 V | 0.390 V, -0.202 to 0.052 V | fast_hot, fast_cold | bias | met |
| VCE of the driver's current-mode pair, edges included | at most 1.5 V | 1.187 V | slow_hot, -40 C | skew | met |

The isolated wavelets of ports A and B differ by 1.5 ps at tt but by 10.8 and 11.0 ps at slow_cold and fast_hot, because the receiver switches at a fraction of VCC while CTRL crosses half the control level, which lies 0.25 V away from VCC at those corners. Three receiver ratios were run and the best is kept (control driver design notes, section 4.6). The analog configuration of the drawn cells holds one row on each cell alone, from `signoff run signoff/kisteer_core.toml`.

| Figure | Limit | Run | Status |
|---|---|---|---|
| DRC of cb_pairs and steer_quad in the kit's deck | no error | drc | met |
| LVS of cb_pairs and steer_quad | match | lvs | met |
| Idle emitter-node capacitance in cb_pairs | at most 0.32 pF | cb_pairs_alone | met at every corner |
| Tail current a side in steer_quad, fast and economy mode | 1.8 to 2.2 mA, 0.9 to 1.1 mA | steer_quad_alone | met at every corner |
| Selected against deselected emitter current | at least 40 dB | steer_quad_alone | met at every corner |

The same runs printed the following figures, which have no limit.

| Figure | Range over the corners | Run |
|---|---|---|
| Economy-mode gain at 24.125 GHz | -1.27 dB (slow_hot) to 1.00 dB | sparam |
| Fast-mode envelope fall time, 90 to 10 percent | 30.4 to 73.7 ps (slow_hot) | rise_fast |
| Economy-mode envelope fall time | 38.5 to 96.3 ps (slow_hot) | rise_eco |
| Common-mode step at the output pins on each transition, fast mode | 53.8 to 77.1 mV (tt) | rise_fast |
| Common-mode step, economy mode | 23.3 to 37.1 mV (fast_cold) | rise_eco |
| Delay from CTRL to the new envelope's 50 percent point, economy mode | 65.5 to 133.6 ps (slow_hot) | rise_eco |
| Isolated economy-mode width less the CTRL width | -64.9 ps (slow_cold) to -29.9 ps | isolated |
| Fast-mode supply current, CTRL low and high | 7.97 to 10.51 mA (fast_cold, CTRL high) | supply |
| Economy-mode supply current | 6.09 to 6.81 mA | supply |
| Power-down supply current, CTRL low and high, every temperature | 4.52 to 5.30 uA | supply |
| NB_TAIL at 90 percent after PD falls | 3.94 to 5.46 ns | wakeup |
| Gain dip on an ECO change under CW | -0.35 dB at worst | wavelet |
| Area of the drawn core (cb_pairs and steer_quad) | 9289 um2 | lvs |

The Verilog-A model (model/kisteer.va) takes its parameters at each corner from runs of the core with its driver, of the output network's bandwidth and of the macro's AC gain, in the model bench (tcl/model.tcl), and is then compared with the transistors under the rise_fast stimulus. The following table gives that bench's other figures, from the same runs. The model notes describe the model and its parameters.

| Figure | Range over the corners | Run |
|---|---|---|
| Model fast-mode rise time against the transistors | 11.3 (fast_hot) to 15.6 % (slow_cold), model slower at every corner | model |
| Model fast-mode fall time against the transistors | 8.4 to 24.1 % (fast_cold) | model |
| Difference in the new envelope's delay, first edge from the static state | 1.0 to 3.4 ps (fast_cold) | model |
| Largest difference in the new envelope's delay at any edge of the train | 12.0 to 22.3 ps (slow_cold) | model |
| Largest difference in the old envelope's release at one edge | 2.8 to 4.4 ps (slow_hot) | model |
| Gain difference, static state | 0.07 to 0.08 dB | model |

The envelope edges are under 100 ps in both directions in fast mode. In economy mode the fall reaches 96 ps at slow_hot, because the old pair's current decays as 1/t. The driver's followers reach 1.199 V at slow_cold, -40 C, in the same runs (vce_follower_v, no row). The open items are those of signoff/pending: the width difference of isolated wavelets, and the NaN that ngspice reports at the first operating point of every run, before gmin stepping reaches the operating point that the bias rows check. Both are out of reach after three recorded attempts each; the NaN comes from the CMOS outputs of the control and power-down logic, which start the plain Newton iteration undefined and swing by kilovolts into the current paths of the HBTs (whole-switch notes, section 5). Four planted faults, each a patch that sign-off applies to a copy, must each fail a row: follower_base_copied (ctrl_driver, isolation) and tail_source_short (bias_gen, the tail-current row, which also moves the model's core time constants and gain) in signoff/kisteer.toml, and quad_bases_crossed (steer_quad) and base_strap_missing (the layout script) in signoff/kisteer_core.toml, both caught by LVS. The corners' crossings (slow and cold at high supply, fast and hot at low supply, and passives against transistors) were run once with `make crossings`, outside CI, and the corner crossings report holds what they printed. Every row held there but the stretch return loss, which reached -11.2 dB at fast_hot_low and -11.9 dB at passives_slow.

The release check, `signoff run signoff/kisteer.toml --release`, was run once, on commit 7c00b8b. The changes since then touch only the report writers and the plot script of the outside-CI runs, the notes and the reasons given for the open items. Its verdict was SIGNOFF OPEN (not signed off), with exit status 0: the lock and both planted faults of the configuration passed, and the specification's check passed 34 of its 35 items, model_rise among them. The one open item is the isolated wavelets' width difference, 10.974 ps at fast_hot against 10 ps, which is recorded as out of reach after three attempts and may stand at a release. The drawn cells' configuration was not run with --release.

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

`make layout` draws the core into build/layout, `make splice` writes the extraction of cb_pairs with its strap inductances into build/spliced, `make model` compiles the Verilog-A model into build/model, `make signoff` runs every check of both configurations, and `.ci/run` builds from source, runs the tests and signs off every configuration in signoff/. `make sim BENCH=name CORNER=corner` runs any bench of signoff/kisteer.toml at one corner. Outside CI, `make crossings` runs the shortest bench of each block at the corner crossings and rewrites doc/crossings.rst, `make views` rewrites the picture of the core, `make spectra` runs the long pulse trains on the model and rewrites doc/spectra.rst, `make plots` (which installs gnuplot from Debian's packages when it is missing) redraws the datasheet's curves in doc/plots, and `make figures` runs every bench at every corner and rewrites the datasheet's figure tables in doc/figures.rst.

A parent deck takes the macro as transistors with `.include spice/kisteer.spice` and the kit's models, or as its Verilog-A model at one corner as follows, after `make model` has built build/model/kisteer.osdi (loaded with `pre_osdi` in the deck's .control section). tests/cases/model_parent.sp is such a deck. `make model-params` rewrites the parameter sets of every corner from the model bench in about 4 minutes, outside CI.

```
.lib model/kisteer_params.lib tt
.include model/kisteer.spice
xswitch rfin_p rfin_n rfa_p rfa_n rfb_p rfb_n ctrl eco pd iref vcc 0 kisteer
```

## 5. Files

The project is laid out as follows.

| Path | Contents |
|---|---|
| cells/ | Leaf cells, xschem schematics |
| spice/ | kisteer_core, the macro and its matching networks |
| model/ | Verilog-A model of the macro, its drop-in subcircuit and its parameter sets at each corner (kisteer_params.lib, generated by `make model-params`) |
| layout/ | Magic Tcl script of the drawn core, the EXTBlock step, the picture script and the table of inductances spliced into cb_pairs |
| benches/ | ngspice testbenches, one a bench, around benches/fixture.sp (transistors) or benches/model_fixture.sp (model) |
| tcl/envelope.tcl | Envelope measurement: rise, fall, delay, skew, common-mode step, isolated width, contrast, ECO dip and wake-up |
| tcl/model.tcl, tcl/model_params.tcl | The model bench (parameters from block runs, the model against the transistors) and `make model-params` |
| tcl/splice.tcl | Splices estimated inductances into an extracted netlist |
| tcl/config.tcl | Reads the sign-off configuration through Python's TOML reader and tcllib's json |
| tcl/crossings.tcl | The runs of `make crossings` |
| tcl/spectra.tcl, tcl/plots.tcl, tcl/figures.tcl | The runs and reports of `make spectra`, `make plots` and `make figures` |
| tests/ | Tests of the measurement, the splice step, the model's rules and the netlist rule, their cases, listed misses and planted faults |
| signoff/ | Sign-off configurations of the switch (kisteer.toml) and of the drawn cells (kisteer_core.toml), the specification's locked rows, the open items, and the crossings' configuration |
| doc/ | Datasheet (datasheet.rst) with its generated figure tables, spectra and plots, the design review, the notes on each block and design failure, the crossings and the picture of the core |
