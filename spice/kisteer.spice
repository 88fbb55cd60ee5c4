* ============================================================================
* kisteer.spice            kisteer macro with its matching networks
* ============================================================================

.include kisteer_core.spice
.include rf_match.spice

.subckt kisteer RFIN_P RFIN_N RFA_P RFA_N RFB_P RFB_N CTRL ECO PD IREF VCC GND

* ----------------------------------------------------------------------------
* RF path
* ----------------------------------------------------------------------------

xinput   RFIN_P RFIN_N GND input_match
xcore    RFIN_P RFIN_N CA_P CA_N CB_P CB_N VB SEL_A SEL_B NB_TAIL EN_TAIL EN_FULL
+        IREF VCC GND kisteer_core
xout_a   CA_P CA_N RFA_P RFA_N GND output_match
xout_b   CB_P CB_N RFB_P RFB_N GND output_match

* ----------------------------------------------------------------------------
* Control and bias
* ----------------------------------------------------------------------------

xdriver  CTRL ECO PD NB_EF NB_LS SEL_A SEL_B EN_TAIL EN_FULL PDB VCC GND ctrl_driver
xbase    PDB VB_BIAS VCC GND base_bias
xbias    IREF PDB NB_TAIL NB_EF NB_LS VCC GND bias_gen

* ----------------------------------------------------------------------------
* Estimated routes
* ----------------------------------------------------------------------------

* The VB route from the decoupling in base_bias to the core is estimated at
* 0.3 nH. Magic extracts no inductance, so this stays after layout. Its
* damping is the 40 ohm at each pair in cb_pairs.
Lroute   VB_BIAS  VB  0.3n

.ends kisteer
