* kisteer stability: mu, port reflection and core-node impedance to 450 GHz

* ============================================================================
* stability.sp             Mixed-mode stability of every port and core node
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

* ----------------------------------------------------------------------------
* Core-node probes
* ----------------------------------------------------------------------------

* ngspice names a node inside an instance by its path, so these sources
* reach the nets of the extracted core. Each pair of sources drives its P
* and N node with +1/2 and -1/2 A (differential) or 1/2 A each (common
* mode); the real part of (Vp - Vn) or (Vp + Vn) / 2 is what the node
* presents. The bases are probed on the device side of the spliced straps.
Ip_emitter_a    0  xdut.xactive.ea_p                dc 0 ac 0
In_emitter_a    0  xdut.xactive.ea_n                dc 0 ac 0
Ip_emitter_b    0  xdut.xactive.eb_p                dc 0 ac 0
In_emitter_b    0  xdut.xactive.eb_n                dc 0 ac 0
Ip_collector_a  0  xdut.ca_p                      dc 0 ac 0
In_collector_a  0  xdut.ca_n                      dc 0 ac 0
Ip_collector_b  0  xdut.cb_p                      dc 0 ac 0
In_collector_b  0  xdut.cb_n                      dc 0 ac 0
Ip_base_a       0  xdut.xactive.xpairs_base_a_p     dc 0 ac 0
In_base_a       0  xdut.xactive.xpairs_base_a_n     dc 0 ac 0
Ip_base_b       0  xdut.xactive.xpairs_base_b_p     dc 0 ac 0
In_base_b       0  xdut.xactive.xpairs_base_b_n     dc 0 ac 0
Ip_tail         0  xdut.xactive.xquad_tail_p        dc 0 ac 0
In_tail         0  xdut.xactive.xquad_tail_n        dc 0 ac 0

.control
save all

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
      ac dec 40 1g 450g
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
      ac dec 40 1g 450g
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
      ac dec 40 1g 450g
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
      let mu_least = vecmin(mu)
      let mu_at_ghz = vecmax(real({$from_input}.frequency)*(mu <= mu_least))/1e9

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
        let mu_dm_min = mu_least
        let mu_dm_fmin_ghz = mu_at_ghz
        let refl_dm_max = refl
        print mu_dm_min mu_dm_fmin_ghz refl_dm_max
      else
        let mu_cm_min = mu_least
        let mu_cm_fmin_ghz = mu_at_ghz
        let refl_cm_max = refl
        print mu_cm_min mu_cm_fmin_ghz refl_cm_max
      end

      * core nodes, the ports terminated
      reset
      set least = 1e30
      if $mode = 0
        alter @ip_emitter_a[acmag] = 0.5
        alter @in_emitter_a[acmag] = -0.5
      else
        alter @ip_emitter_a[acmag] = 0.5
        alter @in_emitter_a[acmag] = 0.5
      end
      ac dec 40 1g 450g
      if $mode = 0
        let z = v(xdut.xactive.ea_p) - v(xdut.xactive.ea_n)
      else
        let z = (v(xdut.xactive.ea_p) + v(xdut.xactive.ea_n))/2
      end
      let lowest = vecmin(real(z))
      if lowest < $least
        set least = "$&lowest"
      end
      alter @ip_emitter_a[acmag] = 0
      alter @in_emitter_a[acmag] = 0
      if $mode = 0
        alter @ip_emitter_b[acmag] = 0.5
        alter @in_emitter_b[acmag] = -0.5
      else
        alter @ip_emitter_b[acmag] = 0.5
        alter @in_emitter_b[acmag] = 0.5
      end
      ac dec 40 1g 450g
      if $mode = 0
        let z = v(xdut.xactive.eb_p) - v(xdut.xactive.eb_n)
      else
        let z = (v(xdut.xactive.eb_p) + v(xdut.xactive.eb_n))/2
      end
      let lowest = vecmin(real(z))
      if lowest < $least
        set least = "$&lowest"
      end
      alter @ip_emitter_b[acmag] = 0
      alter @in_emitter_b[acmag] = 0
      if $mode = 0
        let re_emitter_dm_ohm = $least
        print re_emitter_dm_ohm
      else
        let re_emitter_cm_ohm = $least
        print re_emitter_cm_ohm
      end
      set least = 1e30
      if $mode = 0
        alter @ip_collector_a[acmag] = 0.5
        alter @in_collector_a[acmag] = -0.5
      else
        alter @ip_collector_a[acmag] = 0.5
        alter @in_collector_a[acmag] = 0.5
      end
      ac dec 40 1g 450g
      if $mode = 0
        let z = v(xdut.ca_p) - v(xdut.ca_n)
      else
        let z = (v(xdut.ca_p) + v(xdut.ca_n))/2
      end
      let lowest = vecmin(real(z))
      if lowest < $least
        set least = "$&lowest"
      end
      alter @ip_collector_a[acmag] = 0
      alter @in_collector_a[acmag] = 0
      if $mode = 0
        alter @ip_collector_b[acmag] = 0.5
        alter @in_collector_b[acmag] = -0.5
      else
        alter @ip_collector_b[acmag] = 0.5
        alter @in_collector_b[acmag] = 0.5
      end
      ac dec 40 1g 450g
      if $mode = 0
        let z = v(xdut.cb_p) - v(xdut.cb_n)
      else
        let z = (v(xdut.cb_p) + v(xdut.cb_n))/2
      end
      let lowest = vecmin(real(z))
      if lowest < $least
        set least = "$&lowest"
      end
      alter @ip_collector_b[acmag] = 0
      alter @in_collector_b[acmag] = 0
      if $mode = 0
        let re_collector_dm_ohm = $least
        print re_collector_dm_ohm
      else
        let re_collector_cm_ohm = $least
        print re_collector_cm_ohm
      end
      set least = 1e30
      if $mode = 0
        alter @ip_base_a[acmag] = 0.5
        alter @in_base_a[acmag] = -0.5
      else
        alter @ip_base_a[acmag] = 0.5
        alter @in_base_a[acmag] = 0.5
      end
      ac dec 40 1g 450g
      if $mode = 0
        let z = v(xdut.xactive.xpairs_base_a_p) - v(xdut.xactive.xpairs_base_a_n)
      else
        let z = (v(xdut.xactive.xpairs_base_a_p) + v(xdut.xactive.xpairs_base_a_n))/2
      end
      let lowest = vecmin(real(z))
      if lowest < $least
        set least = "$&lowest"
      end
      alter @ip_base_a[acmag] = 0
      alter @in_base_a[acmag] = 0
      if $mode = 0
        alter @ip_base_b[acmag] = 0.5
        alter @in_base_b[acmag] = -0.5
      else
        alter @ip_base_b[acmag] = 0.5
        alter @in_base_b[acmag] = 0.5
      end
      ac dec 40 1g 450g
      if $mode = 0
        let z = v(xdut.xactive.xpairs_base_b_p) - v(xdut.xactive.xpairs_base_b_n)
      else
        let z = (v(xdut.xactive.xpairs_base_b_p) + v(xdut.xactive.xpairs_base_b_n))/2
      end
      let lowest = vecmin(real(z))
      if lowest < $least
        set least = "$&lowest"
      end
      alter @ip_base_b[acmag] = 0
      alter @in_base_b[acmag] = 0
      if $mode = 0
        let re_base_dm_ohm = $least
        print re_base_dm_ohm
      else
        let re_base_cm_ohm = $least
        print re_base_cm_ohm
      end
      set least = 1e30
      if $mode = 0
        alter @ip_tail[acmag] = 0.5
        alter @in_tail[acmag] = -0.5
      else
        alter @ip_tail[acmag] = 0.5
        alter @in_tail[acmag] = 0.5
      end
      ac dec 40 1g 450g
      if $mode = 0
        let z = v(xdut.xactive.xquad_tail_p) - v(xdut.xactive.xquad_tail_n)
      else
        let z = (v(xdut.xactive.xquad_tail_p) + v(xdut.xactive.xquad_tail_n))/2
      end
      let lowest = vecmin(real(z))
      if lowest < $least
        set least = "$&lowest"
      end
      alter @ip_tail[acmag] = 0
      alter @in_tail[acmag] = 0
      if $mode = 0
        let re_tail_dm_ohm = $least
        print re_tail_dm_ohm
      else
        let re_tail_cm_ohm = $least
        print re_tail_cm_ohm
      end
    end
  end
end
.endc
