* ============================================================================
* kisteer_active.spice     drawn macro without its matching networks
* ============================================================================

.subckt kisteer_active RFIN_P RFIN_N CA_P CA_N CB_P CB_N CTRL ECO PD IREF
+ VCC GND

* ----------------------------------------------------------------------------
* Core
* ----------------------------------------------------------------------------

xpairs   RFIN_P RFIN_N EA_P EA_N EB_P EB_N VB CA_P CA_N CB_P CB_N VCC GND
+        cb_pairs
xquad    SEL_A SEL_B EA_P EA_N EB_P EB_N NB_TAIL EN_TAIL EN_FULL IREF GND
+        steer_quad

* ----------------------------------------------------------------------------
* Control and bias
* ----------------------------------------------------------------------------

xdriver  CTRL ECO PD NB_EF NB_LS SEL_A SEL_B EN_TAIL EN_FULL PDB VCC GND
+        ctrl_driver
xbase    PDB VB VCC GND base_bias
xbias    IREF PDB NB_TAIL NB_EF NB_LS VCC GND bias_gen

.ends kisteer_active
