* kisteer isolation: transmission to the off port

* ============================================================================
* isolation.sp             Input to deselected port, each state and mode
* ============================================================================

.include fixture.sp

.param select_b=0 economy=0
Vctrl    ctrl_src  0        {select_b*vctl}
Veco     eco_src   0        {economy*vctl}
Vpd      pd_src    0        0

.control
foreach economy 0 1
  foreach select_b 0 1
    alterparam economy = $economy
    alterparam select_b = $select_b
    alterparam ac_in = 1
    reset
    ac lin 41 23.5g 24.5g
    if $select_b = 0
      let s_off = 2*(v(rfb_p)-v(rfb_n))
    else
      let s_off = 2*(v(rfa_p)-v(rfa_n))
    end
    let iso_db = -vecmax(db(s_off))
    print iso_db
  end
end
.endc
