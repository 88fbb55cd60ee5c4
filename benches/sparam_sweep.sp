* kisteer sparam_sweep: S-parameter curves from 18 to 30 GHz for the datasheet

* ============================================================================
* sparam_sweep.sp          Gain, isolation and return loss curves
* ============================================================================

.include fixture.sp

.param select_b=0 economy=0
Vctrl    ctrl_src  0        {select_b*vctl}
Veco     eco_src   0        {economy*vctl}
Vpd      pd_src    0        0

* The input is driven with 1 V differential from 50 ohm per pin, so the
* incident wave is 0.5 V and S11 = 2 Vd_in - 1, S21 = 2 Vd_out.

.control
set wr_singlescale
set wr_vecnames
option numdgt=10
alterparam ac_in = 1

foreach economy 0 1
  foreach select_b 0 1
    alterparam economy = $economy
    alterparam select_b = $select_b
    reset
    ac lin 121 18g 30g

    let s11_db = db(2*(v(rfin_p)-v(rfin_n)) - 1)
    if $select_b = 0
      let selected_db = db(2*(v(rfa_p)-v(rfa_n)))
      let off_db      = db(2*(v(rfb_p)-v(rfb_n)))
    else
      let selected_db = db(2*(v(rfb_p)-v(rfb_n)))
      let off_db      = db(2*(v(rfa_p)-v(rfa_n)))
    end

    if $economy = 0
      if $select_b = 0
        wrdata sweep_fast_a.dat selected_db off_db s11_db
      else
        wrdata sweep_fast_b.dat selected_db off_db s11_db
      end
    else
      if $select_b = 0
        wrdata sweep_eco_a.dat selected_db off_db s11_db
      else
        wrdata sweep_eco_b.dat selected_db off_db s11_db
      end
    end
  end
end
.endc
