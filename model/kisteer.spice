* ============================================================================
* kisteer.spice            kisteer macro as its Verilog-A model
* ============================================================================

* Every parameter below comes from the parameter set of one corner, either
* a section of kisteer_params.lib beside this file or the model bench's
* own derivation.

.subckt kisteer RFIN_P RFIN_N RFA_P RFA_N RFB_P RFB_N CTRL ECO PD IREF VCC GND
Nmodel RFIN_P RFIN_N RFA_P RFA_N RFB_P RFB_N CTRL ECO PD IREF VCC GND kisteer_card
.ends kisteer

.model kisteer_card kisteer_va
+ gain_fast_db      = {gain_fast_db}      gain_eco_db      = {gain_eco_db}
+ iso_fast_db       = {iso_fast_db}       iso_eco_db       = {iso_eco_db}
+ tau_delay_fast    = {tau_delay_fast}    tau_delay_eco    = {tau_delay_eco}
+ tau_release_fast  = {tau_release_fast}  tau_release_eco  = {tau_release_eco}
+ tau_on_fast       = {tau_on_fast}       tau_off_fast     = {tau_off_fast}
+ tau_on_eco        = {tau_on_eco}        tau_off_eco      = {tau_off_eco}
+ tau_recovery_fast = {tau_recovery_fast} tau_recovery_eco = {tau_recovery_eco}
+ excursion_fast    = {excursion_fast}    excursion_eco    = {excursion_eco}
+ advance_fast      = {advance_fast}      advance_eco      = {advance_eco}
+ tau_network       = {tau_network}
+ idd_fast_a        = {idd_fast_a}        idd_fast_b       = {idd_fast_b}
+ idd_eco_a         = {idd_eco_a}         idd_eco_b        = {idd_eco_b}
+ idd_pd            = {idd_pd}
