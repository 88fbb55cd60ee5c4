* ============================================================================
* core_rig.sp              Core with its driver and bias, open collectors
* ============================================================================

* The drawn cell as in the macro, with the input network and without the
* output networks. The collectors ca_p to cb_n are left to
* the deck that includes this file.

.include ../spice/kisteer_active.spice
.include ../spice/rf_match.spice

.param vdd=2.5 vctl=2.5 economy=0
.param carrier=24.125g rf_dbm=-20
.param rf_amp={sqrt(0.8*pow(10,rf_dbm/10))/2}

* ----------------------------------------------------------------------------
* Supplies and sources
* ----------------------------------------------------------------------------

Vvcc     vcc       0        {vdd}
Vref_sup iref_sup  0        {vdd}
Iref     iref_sup  iref     50u

Vin_p    in_src_p  0        sin(0 {rf_amp}  {carrier} 0 0 0)
Vin_n    in_src_n  0        sin(0 {-rf_amp} {carrier} 0 0 0)
Rin_p    in_src_p  rfin_p   50
Rin_n    in_src_n  rfin_n   50

Rctrl    ctrl_src  ctrl     50
Reco     eco_src   eco      50
Rpd      pd_src    pd       50

* ----------------------------------------------------------------------------
* Drawn cell
* ----------------------------------------------------------------------------

xinput   rfin_p rfin_n pin_p pin_n 0 input_match
xactive  pin_p pin_n ca_p ca_n cb_p cb_n ctrl eco pd iref vcc 0 kisteer_active
