* kisteer vce: collector-emitter voltage of every npn13G2

* ============================================================================
* vce.sp                   VCE through power-down, edges and mode changes
* ============================================================================

.include fixture.sp

.param select_b=0 economy=0 edge=37.5p

* ----------------------------------------------------------------------------
* Carrier at the rated maximum input of each mode
* ----------------------------------------------------------------------------

* The carrier is fed as a Norton current beside each 50 ohm source resistor,
* which is the same as a source in series. It is gated off from 6 to 24 ns,
* where nothing switches, because a carrier over the whole wait doubles the
* run time. Its envelope ramps over 1 ns to keep the gating itself quiet.
.param rf_on=0 rf_dbm={economy > 0.5 ? -14 : -10}
.param carrier_amp={sqrt(0.8*pow(10,rf_dbm/10))/2}
Vgate    gate      0        pwl(0 1 5n 1 6n 0 24n 0 25n 1)
Bcar_p   0         rfin_p   i=v(gate)*carrier_amp/50*sin(6.283185307*carrier*time)
Bcar_n   0         rfin_n   i=-v(gate)*carrier_amp/50*sin(6.283185307*carrier*time)

* ----------------------------------------------------------------------------
* Controls
* ----------------------------------------------------------------------------

* PD released at 1 ns with CTRL held. The first opposite edge comes 25 ns
* later and starts a train of 500 ps, which ends with CTRL back at its start.
* Economy runs change to fast mode at 28.5 ns and back at 30 ns, where the
* economy rating applies to both modes. PD is asserted again at 31.5 ns.
Vctrl    ctrl_src  0        pwl(0 {select_b*vctl}
+                               26n {select_b*vctl}      {26n+edge} {(1-select_b)*vctl}
+                               26.5n {(1-select_b)*vctl} {26.5n+edge} {select_b*vctl}
+                               27n {select_b*vctl}      {27n+edge} {(1-select_b)*vctl}
+                               27.5n {(1-select_b)*vctl} {27.5n+edge} {select_b*vctl})
Veco     eco_src   0        pwl(0 {economy*vctl} 28.5n {economy*vctl} {28.5n+edge} 0
+                               30n 0 {30n+edge} {economy*vctl})
Vpd      pd_src    0        pwl(0 {vctl} 1n {vctl} {1n+edge} 0 31.5n 0 {31.5n+edge} {vctl})

.control
save vcc xdut.ca_p xdut.ca_n xdut.cb_p xdut.cb_n xdut.xactive.sel_a xdut.xactive.sel_b
+ xdut.xactive.ea_p xdut.xactive.ea_n xdut.xactive.eb_p xdut.xactive.eb_n
+ xdut.xactive.xquad_tail_p xdut.xactive.xquad_tail_n
+ xdut.xactive.xdriver_load_a xdut.xactive.xdriver_load_b xdut.xactive.xdriver_tail
+ xdut.xactive.xpairs_base_a_p xdut.xactive.xpairs_base_a_n
+ xdut.xactive.xpairs_base_b_p xdut.xactive.xpairs_base_b_n

foreach economy 0 1
  foreach select_b 0 1
    alterparam economy = $economy
    alterparam select_b = $select_b
    reset

    * With CTRL high at exit only the exit and its first edges run, because
    * the train, the mode change and the entry are the same from either side.
    * Under the carrier the truncation error holds the step near 1.4 ps, so
    * the 10 ps ceiling only lengthens the steps of the gated wait.
    if $select_b = 0
      tran 1p 34n 0 10p
    else
      tran 1p 27n 0 10p
    end

    * common-base pairs
    let vce_cb_v = vecmax(v(xdut.ca_p) - v(xdut.xactive.ea_p))
    let next = vecmax(v(xdut.ca_n) - v(xdut.xactive.ea_n))
    if next > vce_cb_v
      let vce_cb_v = next
    end
    let next = vecmax(v(xdut.cb_p) - v(xdut.xactive.eb_p))
    if next > vce_cb_v
      let vce_cb_v = next
    end
    let next = vecmax(v(xdut.cb_n) - v(xdut.xactive.eb_n))
    if next > vce_cb_v
      let vce_cb_v = next
    end

    * steering quad
    let vce_quad_v = vecmax(v(xdut.xactive.ea_p) - v(xdut.xactive.xquad_tail_p))
    let next = vecmax(v(xdut.xactive.eb_p) - v(xdut.xactive.xquad_tail_p))
    if next > vce_quad_v
      let vce_quad_v = next
    end
    let next = vecmax(v(xdut.xactive.ea_n) - v(xdut.xactive.xquad_tail_n))
    if next > vce_quad_v
      let vce_quad_v = next
    end
    let next = vecmax(v(xdut.xactive.eb_n) - v(xdut.xactive.xquad_tail_n))
    if next > vce_quad_v
      let vce_quad_v = next
    end

    * emitter followers of the driver, collectors on VCC
    let vce_follower_v = vecmax(v(vcc) - v(xdut.xactive.sel_a))
    let next = vecmax(v(vcc) - v(xdut.xactive.sel_b))
    if next > vce_follower_v
      let vce_follower_v = next
    end

    * current-mode pair of the driver
    let vce_pair_v = vecmax(v(xdut.xactive.xdriver_load_a) - v(xdut.xactive.xdriver_tail))
    let next = vecmax(v(xdut.xactive.xdriver_load_b) - v(xdut.xactive.xdriver_tail))
    if next > vce_pair_v
      let vce_pair_v = next
    end

    let vce_max_v = vce_cb_v
    if vce_quad_v > vce_max_v
      let vce_max_v = vce_quad_v
    end
    if vce_follower_v > vce_max_v
      let vce_max_v = vce_follower_v
    end
    if vce_pair_v > vce_max_v
      let vce_max_v = vce_pair_v
    end
    * forward base-collector bias, quad and common-base devices
    * The bias rows take each pair's common mode, which the differential
    * carrier leaves out; the peaks with the carrier are printed apart.
    let ea_cm = (v(xdut.xactive.ea_p) + v(xdut.xactive.ea_n))/2
    let eb_cm = (v(xdut.xactive.eb_p) + v(xdut.xactive.eb_n))/2
    let ca_cm = (v(xdut.ca_p) + v(xdut.ca_n))/2
    let cb_cm = (v(xdut.cb_p) + v(xdut.cb_n))/2
    let base_a_cm = (v(xdut.xactive.xpairs_base_a_p) + v(xdut.xactive.xpairs_base_a_n))/2
    let base_b_cm = (v(xdut.xactive.xpairs_base_b_p) + v(xdut.xactive.xpairs_base_b_n))/2
    let vbc_quad_v = vecmax(v(xdut.xactive.sel_a) - ea_cm)
    let next = vecmax(v(xdut.xactive.sel_b) - eb_cm)
    if next > vbc_quad_v
      let vbc_quad_v = next
    end
    let vbc_cb_v = vecmax(base_a_cm - ca_cm)
    let next = vecmax(base_b_cm - cb_cm)
    if next > vbc_cb_v
      let vbc_cb_v = next
    end

    let vbc_quad_peak_v = vecmax(v(xdut.xactive.sel_a) - v(xdut.xactive.ea_p))
    let next = vecmax(v(xdut.xactive.sel_a) - v(xdut.xactive.ea_n))
    if next > vbc_quad_peak_v
      let vbc_quad_peak_v = next
    end
    let next = vecmax(v(xdut.xactive.sel_b) - v(xdut.xactive.eb_p))
    if next > vbc_quad_peak_v
      let vbc_quad_peak_v = next
    end
    let next = vecmax(v(xdut.xactive.sel_b) - v(xdut.xactive.eb_n))
    if next > vbc_quad_peak_v
      let vbc_quad_peak_v = next
    end
    let vbc_cb_peak_v = vecmax(v(xdut.xactive.xpairs_base_a_p) - v(xdut.ca_p))
    let next = vecmax(v(xdut.xactive.xpairs_base_a_n) - v(xdut.ca_n))
    if next > vbc_cb_peak_v
      let vbc_cb_peak_v = next
    end
    let next = vecmax(v(xdut.xactive.xpairs_base_b_p) - v(xdut.cb_p))
    if next > vbc_cb_peak_v
      let vbc_cb_peak_v = next
    end
    let next = vecmax(v(xdut.xactive.xpairs_base_b_n) - v(xdut.cb_n))
    if next > vbc_cb_peak_v
      let vbc_cb_peak_v = next
    end

    print vce_cb_v
    print vce_quad_v
    print vce_follower_v
    print vce_pair_v
    print vce_max_v
    print vbc_quad_v
    print vbc_cb_v
    print vbc_quad_peak_v
    print vbc_cb_peak_v
  end
end
.endc
