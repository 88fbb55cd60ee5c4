* kisteer stability_step: decay after a kick on VB and on the input

* ============================================================================
* stability_step.sp        Kicks on VB and RFIN, trapezoidal integration
* ============================================================================

.include fixture.sp

.param select_b=0 economy=0
Vctrl    ctrl_src  0        {select_b*vctl}
Veco     eco_src   0        {economy*vctl}
Vpd      pd_src    0        0

* 1 pC-scale kicks, 1 mA for 1 ps: into VB at 10 ps, into RFIN_P at 150 ps
Ikick_vb  0  xdut.xactive.vb  dc 0 pulse(0 1m 10p 0.2p 0.2p 1p 1)
Ikick_in  0  rfin_p   dc 0 pulse(0 1m 150p 0.2p 0.2p 1p 1)

.control
* Gear damps a 300 GHz mode by a damping ratio of about 0.06 at 0.5 ps, so
* this deck integrates trapezoidally with at most 0.1 ps per step.
option method=trap
save xdut.ca_p xdut.ca_n xdut.cb_p xdut.cb_n xdut.xactive.ea_p xdut.xactive.ea_n xdut.xactive.eb_p xdut.xactive.eb_n xdut.xactive.vb
save xdut.xactive.xpairs_base_a_p xdut.xactive.xpairs_base_b_p

foreach economy 0 1
  foreach select_b 0 1
    alterparam economy = $economy
    alterparam select_b = $select_b
    reset
    tran 0.05p 290p 0 0.1p

    * selected collectors, differential and common mode, its emitters, VB
    * and the selected pair's P bases
    let ring_ratio = 0
    foreach node 1 2 3 4 5
      if $select_b = 0
        let cp = v(xdut.ca_p)
        let cn = v(xdut.ca_n)
        let ep = v(xdut.xactive.ea_p)
        let en = v(xdut.xactive.ea_n)
        let base = v(xdut.xactive.xpairs_base_a_p)
      else
        let cp = v(xdut.cb_p)
        let cn = v(xdut.cb_n)
        let ep = v(xdut.xactive.eb_p)
        let en = v(xdut.xactive.eb_n)
        let base = v(xdut.xactive.xpairs_base_b_p)
      end
      if $node = 1
        let wave = cp - cn
      end
      if $node = 2
        let wave = cp + cn
      end
      if $node = 3
        let wave = ep + en
      end
      if $node = 4
        let wave = v(xdut.xactive.vb)
      end
      if $node = 5
        let wave = base
      end
      let slope = deriv(wave)
      let slope = abs(slope)
      meas tran vb_early max slope from=12p to=40p
      meas tran vb_late max slope from=100p to=140p
      meas tran in_early max slope from=152p to=180p
      meas tran in_late max slope from=240p to=280p
      if vb_late/vb_early > ring_ratio
        let ring_ratio = vb_late/vb_early
      end
      if in_late/in_early > ring_ratio
        let ring_ratio = in_late/in_early
      end
    end
    print ring_ratio
  end
end
.endc
