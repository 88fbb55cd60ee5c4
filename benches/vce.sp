* kisteer vce: collector-emitter voltage of every npn13G2

* ============================================================================
* vce.sp                   VCE from power-down exit and the first edge
* ============================================================================

.include fixture.sp

* PD released at 1 ns with CTRL held, the first opposite edge 25 ns later.
* The carrier is at the rated maximum input of each mode, the worst case.
.param rf_on=1 rf_dbm={economy > 0.5 ? -14 : -10}
.param select_b=0 economy=0 edge=37.5p
Vctrl    ctrl_src  0        pwl(0 {select_b*vctl} 26n {select_b*vctl} {26n+edge} {(1-select_b)*vctl})
Veco     eco_src   0        {economy*vctl}
Vpd      pd_src    0        pwl(0 {vctl} 1n {vctl} {1n+edge} 0)

.control
save vcc xdut.ca_p xdut.ca_n xdut.cb_p xdut.cb_n xdut.sel_a xdut.sel_b
+ xdut.xcore.ea_p xdut.xcore.ea_n xdut.xcore.eb_p xdut.xcore.eb_n
+ xdut.xcore.xquad.tail_p xdut.xcore.xquad.tail_n

foreach economy 0 1
  foreach select_b 0 1
    alterparam economy = $economy
    alterparam select_b = $select_b
    reset
    tran 1p 27n 0 1p

    * common-base pairs
    let vce_cb_v = vecmax(v(xdut.ca_p) - v(xdut.xcore.ea_p))
    let next = vecmax(v(xdut.ca_n) - v(xdut.xcore.ea_n))
    if next > vce_cb_v
      let vce_cb_v = next
    end
    let next = vecmax(v(xdut.cb_p) - v(xdut.xcore.eb_p))
    if next > vce_cb_v
      let vce_cb_v = next
    end
    let next = vecmax(v(xdut.cb_n) - v(xdut.xcore.eb_n))
    if next > vce_cb_v
      let vce_cb_v = next
    end

    * steering quad
    let vce_quad_v = vecmax(v(xdut.xcore.ea_p) - v(xdut.xcore.xquad.tail_p))
    let next = vecmax(v(xdut.xcore.eb_p) - v(xdut.xcore.xquad.tail_p))
    if next > vce_quad_v
      let vce_quad_v = next
    end
    let next = vecmax(v(xdut.xcore.ea_n) - v(xdut.xcore.xquad.tail_n))
    if next > vce_quad_v
      let vce_quad_v = next
    end
    let next = vecmax(v(xdut.xcore.eb_n) - v(xdut.xcore.xquad.tail_n))
    if next > vce_quad_v
      let vce_quad_v = next
    end

    * emitter followers
    let vce_follower_v = vecmax(v(vcc) - v(xdut.sel_a))
    let next = vecmax(v(vcc) - v(xdut.sel_b))
    if next > vce_follower_v
      let vce_follower_v = next
    end

    let vce_max_v = vce_cb_v
    if vce_quad_v > vce_max_v
      let vce_max_v = vce_quad_v
    end
    if vce_follower_v > vce_max_v
      let vce_max_v = vce_follower_v
    end
    print vce_cb_v
    print vce_quad_v
    print vce_follower_v
    print vce_max_v
  end
end
.endc
