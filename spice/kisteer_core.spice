* ============================================================================
* kisteer_core.spice       current-steered common-base core
* ============================================================================

.subckt kisteer_core IN_P IN_N CA_P CA_N CB_P CB_N VB SEL_A SEL_B NB_TAIL
+ EN_TAIL EN_FULL NB_REF VCC GND

* common-base pairs
xpairs IN_P IN_N EA_P EA_N EB_P EB_N VB CA_P CA_N CB_P CB_N VCC GND cb_pairs

* steering quad, tail mirror and trickle sinks
xquad SEL_A SEL_B EA_P EA_N EB_P EB_N NB_TAIL EN_TAIL EN_FULL NB_REF GND
+ steer_quad

.ends kisteer_core
