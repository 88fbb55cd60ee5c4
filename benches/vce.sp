* kisteer vce: collector-emitter voltage of every npn13G2

* ============================================================================
* vce.sp                   VCE through power-up, power-down and edges
* ============================================================================

.include fixture.sp

.param select_b=0 economy=0 edge=37.5p

* ----------------------------------------------------------------------------
* Power-up and release
* ----------------------------------------------------------------------------

* With ramp set, the control domain rises with VCC and the reference from
* the fixture's supply_start, PD follows it when powered is 1, and release
* is the time PD falls. Without a ramp the run starts from the power-down
* operating point.
.param powered=1 release=3n
.param domain_up={ramp > 0 ? ramp : 0.5n}
.param pd_level={powered*vctl}

* ----------------------------------------------------------------------------
* Carrier at the rated maximum input of each mode
* ----------------------------------------------------------------------------

* The carrier is fed as a Norton current beside each 50 ohm source resistor,
* which is the same as a source in series. It is full from 1 ns before the
* release, and gated off from 5 to 23 ns after it, where nothing switches,
* because a carrier over the whole wait doubles the run time. Its envelope
* ramps over 1 ns to keep the gating itself quiet.
.param rf_on=0 rf_dbm={economy > 0.5 ? -14 : -10} carrier_on=1
.param carrier_amp={sqrt(0.8*pow(10,rf_dbm/10))/2}
Vgate    gate      0        pwl(0 0 {release-2n} 0 {release-1n} {carrier_on}
+                               {release+4n} {carrier_on} {release+5n} 0
+                               {release+23n} 0 {release+24n} {carrier_on})
Bcar_p   0         rfin_p   i=v(gate)*carrier_amp/50*sin(6.283185307*carrier*time)
Bcar_n   0         rfin_n   i=-v(gate)*carrier_amp/50*sin(6.283185307*carrier*time)

* ----------------------------------------------------------------------------
* Controls
* ----------------------------------------------------------------------------

* CTRL is held through the release. The first opposite edge comes 25 ns
* after it and starts a train of 500 ps, which ends with CTRL back at its
* start. Economy runs change to fast mode 27.5 ns after the release and back
* at 29 ns, where the economy rating applies to both modes. PD is asserted
* again 30.5 ns after the release.
Vctrl    ctrl_src  0        pwl(0 {supply_start*select_b*vctl} {domain_up} {select_b*vctl}
+                               {release+25n} {select_b*vctl}      {release+25n+edge} {(1-select_b)*vctl}
+                               {release+25.5n} {(1-select_b)*vctl} {release+25.5n+edge} {select_b*vctl}
+                               {release+26n} {select_b*vctl}      {release+26n+edge} {(1-select_b)*vctl}
+                               {release+26.5n} {(1-select_b)*vctl} {release+26.5n+edge} {select_b*vctl})
Veco     eco_src   0        pwl(0 {supply_start*economy*vctl} {domain_up} {economy*vctl}
+                               {release+27.5n} {economy*vctl} {release+27.5n+edge} 0
+                               {release+29n} 0 {release+29n+edge} {economy*vctl})
Vpd      pd_src    0        pwl(0 {supply_start*pd_level} {domain_up} {pd_level}
+                               {release} {pd_level} {release+edge} 0
+                               {release+30.5n} 0 {release+30.5n+edge} {vctl})

.control
save vcc xdut.ca_p xdut.ca_n xdut.cb_p xdut.cb_n xdut.xactive.sel_a xdut.xactive.sel_b
+ xdut.xactive.ea_p xdut.xactive.ea_n xdut.xactive.eb_p xdut.xactive.eb_n
+ xdut.xactive.xquad_tail_p xdut.xactive.xquad_tail_n
+ xdut.xactive.xdriver_load_a xdut.xactive.xdriver_load_b xdut.xactive.xdriver_tail
+ xdut.xactive.xpairs_base_a_p xdut.xactive.xpairs_base_a_n
+ xdut.xactive.xpairs_base_b_p xdut.xactive.xpairs_base_b_n

* Sequences
* 0  release from the power-down operating point, each mode and CTRL level
* 1  power-up in 1 us with PD low, CTRL at 0 and 1
* 2  power-up in 100 us with PD high, released 50 us after VCC is up
* 3  power-up in 1 us with PD high, released 1 us after VCC is up, which
*    lies outside the stated sequence and is printed under its own name
* A power-up runs in fast mode without the carrier and ends 20 ns after the
* release, where the macro is awake.
foreach sequence 0 1 2 3
  set modes = 0
  set states = ( 0 1 )
  set ramp_time = 0
  set hold_time = 0
  set powered_level = 1
  set carrier_level = 0
  set max_step = 20n
  if $sequence = 0
    set modes = ( 0 1 )
    set hold_time = 3n
    set carrier_level = 1
    set max_step = 10p
  end
  if $sequence = 1
    set ramp_time = 1u
    set hold_time = 50u
    set powered_level = 0
  end
  if $sequence = 2
    set ramp_time = 100u
    set hold_time = 50u
  end
  if $sequence = 3
    set states = 0
    set ramp_time = 1u
    set hold_time = 1u
  end
  let release_time = $ramp_time + $hold_time
  set release_at = "$&release_time"

  foreach economy $modes
    foreach select_b $states
      alterparam economy = $economy
      alterparam select_b = $select_b
      alterparam ramp = $ramp_time
      alterparam powered = $powered_level
      alterparam release = $release_at
      alterparam carrier_on = $carrier_level
      reset

      * From the power-down point with CTRL low, the train, the mode change
      * and the entry follow the release. With CTRL high the record ends
      * after the first two edges, because the later events are the same
      * from either side. Under the carrier the truncation error holds the
      * step near 1.4 ps, so the 10 ps ceiling only lengthens the steps of
      * the gated wait.
      let stop = $release_at + 20n
      if $sequence = 0
        let stop = $release_at + 26n
        if $select_b = 0
          let stop = $release_at + 33n
        end
      end
      tran 1p $&stop 0 $max_step

      * common-base pairs, steering quad, followers of the driver with their
      * collectors on VCC, and the driver's current-mode pair
      let vce = vector(12)
      let vce[0] = vecmax(v(xdut.ca_p) - v(xdut.xactive.ea_p))
      let vce[1] = vecmax(v(xdut.ca_n) - v(xdut.xactive.ea_n))
      let vce[2] = vecmax(v(xdut.cb_p) - v(xdut.xactive.eb_p))
      let vce[3] = vecmax(v(xdut.cb_n) - v(xdut.xactive.eb_n))
      let vce[4] = vecmax(v(xdut.xactive.ea_p) - v(xdut.xactive.xquad_tail_p))
      let vce[5] = vecmax(v(xdut.xactive.eb_p) - v(xdut.xactive.xquad_tail_p))
      let vce[6] = vecmax(v(xdut.xactive.ea_n) - v(xdut.xactive.xquad_tail_n))
      let vce[7] = vecmax(v(xdut.xactive.eb_n) - v(xdut.xactive.xquad_tail_n))
      let vce[8] = vecmax(v(vcc) - v(xdut.xactive.sel_a))
      let vce[9] = vecmax(v(vcc) - v(xdut.xactive.sel_b))
      let vce[10] = vecmax(v(xdut.xactive.xdriver_load_a) - v(xdut.xactive.xdriver_tail))
      let vce[11] = vecmax(v(xdut.xactive.xdriver_load_b) - v(xdut.xactive.xdriver_tail))

      if $sequence = 3
        let vce_early_release_v = vecmax(vce)
        print vce_early_release_v
      else
        let vce_cb_v = vecmax(vce[0,3])
        let vce_quad_v = vecmax(vce[4,7])
        let vce_follower_v = vecmax(vce[8,9])
        let vce_pair_v = vecmax(vce[10,11])
        let vce_max_v = vecmax(vce)
        print vce_cb_v
        print vce_quad_v
        print vce_follower_v
        print vce_pair_v
        print vce_max_v
      end
      if $sequence = 1
        let vce_ramp_pd_low_v = vce_max_v
        print vce_ramp_pd_low_v
      end
      if $sequence = 2
        let vce_ramp_pd_high_v = vce_max_v
        print vce_ramp_pd_high_v
      end

      * Forward base-collector bias, quad and common-base devices. The bias
      * rows hold the budget of the running switch, so they are read from
      * 1 ns before the release. They take each pair's common mode, which the
      * differential carrier leaves out, and the peaks with the carrier are
      * printed apart.
      if $sequence < 3
        let running = time ge ($release_at - 1n)
        let early = 10*(1 - running)
        let ea_cm = (v(xdut.xactive.ea_p) + v(xdut.xactive.ea_n))/2
        let eb_cm = (v(xdut.xactive.eb_p) + v(xdut.xactive.eb_n))/2
        let ca_cm = (v(xdut.ca_p) + v(xdut.ca_n))/2
        let cb_cm = (v(xdut.cb_p) + v(xdut.cb_n))/2
        let base_a_cm = (v(xdut.xactive.xpairs_base_a_p) + v(xdut.xactive.xpairs_base_a_n))/2
        let base_b_cm = (v(xdut.xactive.xpairs_base_b_p) + v(xdut.xactive.xpairs_base_b_n))/2

        let vbc = vector(12)
        let vbc[0] = vecmax(running*(v(xdut.xactive.sel_a) - ea_cm) - early)
        let vbc[1] = vecmax(running*(v(xdut.xactive.sel_b) - eb_cm) - early)
        let vbc[2] = vecmax(running*(base_a_cm - ca_cm) - early)
        let vbc[3] = vecmax(running*(base_b_cm - cb_cm) - early)
        let vbc[4] = vecmax(running*(v(xdut.xactive.sel_a) - v(xdut.xactive.ea_p)) - early)
        let vbc[5] = vecmax(running*(v(xdut.xactive.sel_a) - v(xdut.xactive.ea_n)) - early)
        let vbc[6] = vecmax(running*(v(xdut.xactive.sel_b) - v(xdut.xactive.eb_p)) - early)
        let vbc[7] = vecmax(running*(v(xdut.xactive.sel_b) - v(xdut.xactive.eb_n)) - early)
        let vbc[8] = vecmax(running*(v(xdut.xactive.xpairs_base_a_p) - v(xdut.ca_p)) - early)
        let vbc[9] = vecmax(running*(v(xdut.xactive.xpairs_base_a_n) - v(xdut.ca_n)) - early)
        let vbc[10] = vecmax(running*(v(xdut.xactive.xpairs_base_b_p) - v(xdut.cb_p)) - early)
        let vbc[11] = vecmax(running*(v(xdut.xactive.xpairs_base_b_n) - v(xdut.cb_n)) - early)
        let vbc_quad_v = vecmax(vbc[0,1])
        let vbc_cb_v = vecmax(vbc[2,3])
        let vbc_quad_peak_v = vecmax(vbc[4,7])
        let vbc_cb_peak_v = vecmax(vbc[8,11])
        print vbc_quad_v
        print vbc_cb_v
        print vbc_quad_peak_v
        print vbc_cb_peak_v

        * the quad's forward bias before that, through the ramp and hold
        if $sequence > 0
          let ramp_bias = vector(2)
          let ramp_bias[0] = vecmax((1 - running)*(v(xdut.xactive.sel_a) - ea_cm) - 10*running)
          let ramp_bias[1] = vecmax((1 - running)*(v(xdut.xactive.sel_b) - eb_cm) - 10*running)
          let vbc_quad_ramp_v = vecmax(ramp_bias)
          print vbc_quad_ramp_v
        end
      end
    end
  end
end
.endc
