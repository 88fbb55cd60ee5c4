* kisteer stability: differential and common-mode stability to 200 GHz

* ============================================================================
* stability.sp             Mixed-mode stability of every port
* ============================================================================

.include fixture.sp

.param select_b=0 economy=0
Vctrl    ctrl_src  0        {select_b*vctl}
Veco     eco_src   0        {economy*vctl}
Vpd      pd_src    0        0

* Each port is driven from 50 ohm per pin, differentially (1 V across the
* pair, 100 ohm reference) or in common mode (0.5 V on both pins, 25 ohm
* reference). Either way the incident wave is half the drive, so
* S_kk = 2 V_k - 1 and S_jk = 2 V_j, with V the difference of the pins in
* differential mode and their sum in common mode.

.control
foreach economy 0 1
  foreach select_b 0 1
    alterparam economy = $economy
    alterparam select_b = $select_b

    foreach mode 0 1

      * input driven
      if $mode = 0
        alterparam ac_in = 1
      else
        alterparam cm_in = 1
      end
      reset
      ac dec 50 1g 200g
      set from_input = $curplot
      if $mode = 0
        let s_in = 2*(v(rfin_p)-v(rfin_n)) - 1
        let s_a = 2*(v(rfa_p)-v(rfa_n))
        let s_b = 2*(v(rfb_p)-v(rfb_n))
      else
        let s_in = 2*(v(rfin_p)+v(rfin_n)) - 1
        let s_a = 2*(v(rfa_p)+v(rfa_n))
        let s_b = 2*(v(rfb_p)+v(rfb_n))
      end
      alterparam ac_in = 0
      alterparam cm_in = 0

      * port A driven
      if $mode = 0
        alterparam ac_a = 1
      else
        alterparam cm_a = 1
      end
      reset
      ac dec 50 1g 200g
      set from_a = $curplot
      if $mode = 0
        let s_in = 2*(v(rfin_p)-v(rfin_n))
        let s_a = 2*(v(rfa_p)-v(rfa_n)) - 1
      else
        let s_in = 2*(v(rfin_p)+v(rfin_n))
        let s_a = 2*(v(rfa_p)+v(rfa_n)) - 1
      end
      alterparam ac_a = 0
      alterparam cm_a = 0

      * port B driven
      if $mode = 0
        alterparam ac_b = 1
      else
        alterparam cm_b = 1
      end
      reset
      ac dec 50 1g 200g
      set from_b = $curplot
      if $mode = 0
        let s_in = 2*(v(rfin_p)-v(rfin_n))
        let s_b = 2*(v(rfb_p)-v(rfb_n)) - 1
      else
        let s_in = 2*(v(rfin_p)+v(rfin_n))
        let s_b = 2*(v(rfb_p)+v(rfb_n)) - 1
      end
      alterparam ac_b = 0
      alterparam cm_b = 0

      * selected path
      let s11 = {$from_input}.s_in
      if $select_b = 0
        let s21 = {$from_input}.s_a
        let s12 = {$from_a}.s_in
        let s22 = {$from_a}.s_a
      else
        let s21 = {$from_input}.s_b
        let s12 = {$from_b}.s_in
        let s22 = {$from_b}.s_b
      end
      let delta = s11*s22 - s12*s21
      let mu = (1 - mag(s11)^2) / (mag(s22 - delta*conj(s11)) + mag(s12*s21))

      * reflection of every port
      let refl = vecmax(mag({$from_input}.s_in))
      let next = vecmax(mag({$from_a}.s_a))
      if next > refl
        let refl = next
      end
      let next = vecmax(mag({$from_b}.s_b))
      if next > refl
        let refl = next
      end

      if $mode = 0
        let mu_dm_min = vecmin(mu)
        let refl_dm_max = refl
        print mu_dm_min
        print refl_dm_max
      else
        let mu_cm_min = vecmin(mu)
        let refl_cm_max = refl
        print mu_cm_min
        print refl_cm_max
      end
    end
  end
end
.endc
