* kisteer model_gain: gain, isolation and supply current for the model

* ============================================================================
* model_gain.sp            Gain and isolation at the carrier, both modes
* ============================================================================

.include fixture.sp

.param economy=0
Vctrl    ctrl_src  0        0
Veco     eco_src   0        {economy*vctl}
Vpd      pd_src    0        0

* Port A selected, input driven with 1 V differential from 50 ohm per pin,
* so the incident wave is 0.5 V and S21 is twice the output.
.control
alterparam ac_in = 1
foreach economy 0 1
  alterparam economy = $economy
  reset
  op
  if $economy = 0
    let idd_fast = -i(vvcc)
    print idd_fast
  else
    let idd_eco = -i(vvcc)
    print idd_eco
  end
  ac lin 1 24.125g 24.125g
  let pass_db = db(2*(v(rfa_p)-v(rfa_n)))
  let leak_db = db(2*(v(rfb_p)-v(rfb_n)))
  if $economy = 0
    let gain_fast_db = pass_db
    let iso_fast_db = -leak_db
    print gain_fast_db iso_fast_db
  else
    let gain_eco_db = pass_db
    let iso_eco_db = -leak_db
    print gain_eco_db iso_eco_db
  end
end
.endc
