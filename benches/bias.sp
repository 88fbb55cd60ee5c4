* kisteer bias: operating point of the core in each state and mode

* ============================================================================
* bias.sp                  Tail currents, VB, steering levels and NB_TAIL
* ============================================================================

.include fixture.sp

.param select_b=0 economy=0
Vctrl    ctrl_src  0        {select_b*vctl}
Veco     eco_src   0        {economy*vctl}
Vpd      pd_src    0        0

* ----------------------------------------------------------------------------
* Collector load replicas
* ----------------------------------------------------------------------------

* The only DC path into a collector is its load RL, so each collector current
* is read from a replica of RL held at the same two voltages. Probing a
* device current would not survive the renumbering of an extracted core.
Vrep_vcc rep_vcc   0        {vdd}
Brep_ap  rep_ap    0        v=v(xdut.ca_p)
Brep_an  rep_an    0        v=v(xdut.ca_n)
Brep_bp  rep_bp    0        v=v(xdut.cb_p)
Brep_bn  rep_bn    0        v=v(xdut.cb_n)
xrep_ap  rep_vcc   rep_ap   0  rppd  w=4e-6  l=2.82e-6  m=1  b=0
xrep_an  rep_vcc   rep_an   0  rppd  w=4e-6  l=2.82e-6  m=1  b=0
xrep_bp  rep_vcc   rep_bp   0  rppd  w=4e-6  l=2.82e-6  m=1  b=0
xrep_bn  rep_vcc   rep_bn   0  rppd  w=4e-6  l=2.82e-6  m=1  b=0

.control
foreach economy 0 1
  foreach select_b 0 1
    alterparam economy = $economy
    alterparam select_b = $select_b
    reset
    op

    * collector currents of the selected and deselected pair, each side
    if $select_b = 0
      let on_p = i(brep_ap)
      let on_n = i(brep_an)
      let off_p = i(brep_bp)
      let off_n = i(brep_bn)
      let sel_high = v(xdut.xactive.sel_a)
      let sel_low = v(xdut.xactive.sel_b)
      let emitter_on = v(xdut.xactive.ea_p)
      let collector_on = v(xdut.ca_p)
    else
      let on_p = i(brep_bp)
      let on_n = i(brep_bn)
      let off_p = i(brep_ap)
      let off_n = i(brep_an)
      let sel_high = v(xdut.xactive.sel_b)
      let sel_low = v(xdut.xactive.sel_a)
      let emitter_on = v(xdut.xactive.eb_p)
      let collector_on = v(xdut.cb_p)
    end

    * tail current a side, from both collectors on that side
    if $economy = 0
      let itail_fast_ma = (on_p + off_p) * 1e3
      print itail_fast_ma
      let itail_fast_ma = (on_n + off_n) * 1e3
      print itail_fast_ma
    else
      let itail_eco_ma = (on_p + off_p) * 1e3
      print itail_eco_ma
      let itail_eco_ma = (on_n + off_n) * 1e3
      print itail_eco_ma
    end
    let ioff_ua = off_p * 1e6
    print ioff_ua
    let ioff_ua = off_n * 1e6
    print ioff_ua

    * levels
    let vb_ratio = v(xdut.xactive.vb) / v(vcc)
    let sel_high_v = sel_high
    let sel_low_v = sel_low
    let sel_swing_v = sel_high - sel_low
    let nb_tail_v = v(xdut.xactive.nb_tail)
    print vb_ratio
    print sel_high_v
    print sel_low_v
    print sel_swing_v
    print nb_tail_v

    * forward base-collector bias of the conducting quad and CB devices
    let quad_vbc_v = sel_high - emitter_on
    let cb_vbc_v = v(xdut.xactive.vb) - collector_on
    print quad_vbc_v
    print cb_vbc_v
  end
end
.endc
