* kisteer sparam: gain, return loss and stability of the switch

* ============================================================================
* sparam.sp                Mixed-mode S-parameters in each state and mode
* ============================================================================

.include fixture.sp

.param select_b=0 economy=0
Vctrl    ctrl_src  0        {select_b*vctl}
Veco     eco_src   0        {economy*vctl}
Vpd      pd_src    0        0

* Each port is driven in turn with 1 V differential from 50 ohm per pin, so
* the incident differential wave is 0.5 V: S_kk = 2 Vd_k - 1, S_jk = 2 Vd_j.

.control
foreach economy 0 1
  foreach select_b 0 1
    alterparam economy = $economy
    alterparam select_b = $select_b

    * input driven, in band
    alterparam ac_in = 1
    alterparam ac_a = 0
    alterparam ac_b = 0
    reset
    ac lin 41 23.5g 24.5g
    let s_in = 2*(v(rfin_p)-v(rfin_n)) - 1
    let rl_db = vecmax(db(s_in))
    print rl_db
    if $select_b = 0
      let s_on = 2*(v(rfa_p)-v(rfa_n))
    else
      let s_on = 2*(v(rfb_p)-v(rfb_n))
    end
    let gain_db = db(s_on[25])
    if $economy = 0
      let gain_fast_db = gain_db
      print gain_fast_db
    else
      let gain_eco_db = gain_db
      print gain_eco_db
    end

    * each output driven, in band
    alterparam ac_in = 0
    alterparam ac_a = 1
    reset
    ac lin 41 23.5g 24.5g
    let rl_db = vecmax(db(2*(v(rfa_p)-v(rfa_n)) - 1))
    print rl_db
    alterparam ac_a = 0
    alterparam ac_b = 1
    reset
    ac lin 41 23.5g 24.5g
    let rl_db = vecmax(db(2*(v(rfb_p)-v(rfb_n)) - 1))
    print rl_db

    * selected path, 1 to 100 GHz, for mu
    alterparam ac_in = 1
    alterparam ac_b = 0
    reset
    ac dec 20 1g 100g
    set forward = $curplot
    let s11 = 2*(v(rfin_p)-v(rfin_n)) - 1
    if $select_b = 0
      let s21 = 2*(v(rfa_p)-v(rfa_n))
      alterparam ac_a = 1
    else
      let s21 = 2*(v(rfb_p)-v(rfb_n))
      alterparam ac_b = 1
    end
    alterparam ac_in = 0
    reset
    ac dec 20 1g 100g
    let s12 = 2*(v(rfin_p)-v(rfin_n))
    if $select_b = 0
      let s22 = 2*(v(rfa_p)-v(rfa_n)) - 1
    else
      let s22 = 2*(v(rfb_p)-v(rfb_n)) - 1
    end
    let s11 = {$forward}.s11
    let s21 = {$forward}.s21
    let delta = s11*s22 - s12*s21
    let mu = (1 - mag(s11)^2) / (mag(s22 - delta*conj(s11)) + mag(s12*s21))
    let mu_min = vecmin(mu)
    print mu_min
    alterparam ac_a = 0
    alterparam ac_b = 0
  end
end
.endc
