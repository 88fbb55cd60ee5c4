* ============================================================================
* ports.sp                 Sources and loads around the kisteer pins
* ============================================================================

* ----------------------------------------------------------------------------
* Defaults, overridden by each bench
* ----------------------------------------------------------------------------

.param vdd=2.5 vctl=2.5
.param carrier=24.125g
.param rf_on=0 rf_dbm=-20 rf_delay=0

* Peak per pin for the available power from 100 ohm differential
.param rf_amp={rf_on*sqrt(0.8*pow(10,rf_dbm/10))/2}

* AC drive of each port, differential (ac_) and common mode (cm_)
.param ac_in=0 ac_a=0 ac_b=0
.param cm_in=0 cm_a=0 cm_b=0

* ----------------------------------------------------------------------------
* Supplies
* ----------------------------------------------------------------------------

* A bench that sets ramp raises VCC and the reference together from 0 over
* that time. Otherwise both stand at their levels, and the corner of each
* source lies at 1 s, beyond any record, so it adds no breakpoint.
.param ramp=0
.param supply_start={ramp > 0 ? 0 : 1} supply_up={ramp > 0 ? ramp : 1}

Vvcc     vcc       0        pwl(0 {supply_start*vdd} {supply_up} {vdd})

* The reference has its own supply, so it stays out of the supply current
Vref_sup iref_sup  0        pwl(0 {supply_start*vdd} {supply_up} {vdd})
Iref     iref_sup  iref     pwl(0 {supply_start*50u} {supply_up} 50u)

* ----------------------------------------------------------------------------
* RF ports, 50 ohm per pin
* ----------------------------------------------------------------------------

Vin_p    in_src_p  0        dc 0 ac {(cm_in+ac_in)/2} sin(0 {rf_amp}  {carrier} {rf_delay} 0 0)
Vin_n    in_src_n  0        dc 0 ac {(cm_in-ac_in)/2} sin(0 {-rf_amp} {carrier} {rf_delay} 0 0)
Rin_p    in_src_p  rfin_p   50
Rin_n    in_src_n  rfin_n   50

Va_p     a_src_p   0        dc 0 ac {(cm_a+ac_a)/2}
Va_n     a_src_n   0        dc 0 ac {(cm_a-ac_a)/2}
Ra_p     a_src_p   rfa_p    50
Ra_n     a_src_n   rfa_n    50
Cwire_ap rfa_p     0        20f
Cwire_an rfa_n     0        20f

Vb_p     b_src_p   0        dc 0 ac {(cm_b+ac_b)/2}
Vb_n     b_src_n   0        dc 0 ac {(cm_b-ac_b)/2}
Rb_p     b_src_p   rfb_p    50
Rb_n     b_src_n   rfb_n    50
Cwire_bp rfb_p     0        20f
Cwire_bn rfb_n     0        20f

* ----------------------------------------------------------------------------
* Control inputs through 50 ohm, sources defined by each bench
* ----------------------------------------------------------------------------

Rctrl    ctrl_src  ctrl     50
Reco     eco_src   eco      50
Rpd      pd_src    pd       50

xdut rfin_p rfin_n rfa_p rfa_n rfb_p rfb_n ctrl eco pd iref vcc 0 kisteer
