* ============================================================================
* kisteer.spice            kisteer macro with its matching networks
* ============================================================================

.include kisteer_active.spice
.include rf_match.spice

.subckt kisteer RFIN_P RFIN_N RFA_P RFA_N RFB_P RFB_N CTRL ECO PD IREF VCC GND

* lumped matching networks around the drawn cell
xinput   RFIN_P RFIN_N PIN_P PIN_N GND input_match
xactive  PIN_P PIN_N CA_P CA_N CB_P CB_N CTRL ECO PD IREF VCC GND
+        kisteer_active
xout_a   CA_P CA_N RFA_P RFA_N GND output_match
xout_b   CB_P CB_N RFB_P RFB_N GND output_match

.ends kisteer
