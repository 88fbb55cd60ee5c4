* kisteer steer_quad alone: tail current and steering of the quad

* ============================================================================
* steer_quad_alone.sp      Tail current and steered fraction, quad alone
* ============================================================================

.param vdd=2.5 economy=0

* ----------------------------------------------------------------------------
* Supply, the tail gate line over its replica switch, the reference diode
* ----------------------------------------------------------------------------

Vvcc     vcc       0        {vdd}
Itail    vcc       nb_tail  250u
XMDTAIL  nb_tail   nb_tail  src_tail 0 sg13_hv_nmos w=24u l=0.45u ng=4 m=1
XMRTAIL  src_tail  vcc      0        0 sg13_hv_nmos w=6u  l=0.45u ng=1 m=1
Iref     vcc       nb_ref   50u
XMDREF   nb_ref    nb_ref   0        0 sg13_hv_nmos w=4.8u l=1u ng=1 m=1
Ven_tail en_tail   0        {vdd}
Ven_full en_full   0        {(1-economy)*vdd}

* ----------------------------------------------------------------------------
* Steering levels 0.25 V apart, port A selected, emitter nodes held
* ----------------------------------------------------------------------------

Vsel_a   sel_a     0        {vdd-0.85}
Vsel_b   sel_b     0        {vdd-1.10}
Vea_p    ea_p      0        {0.85*vdd-0.9}
Vea_n    ea_n      0        {0.85*vdd-0.9}
Veb_p    eb_p      0        {0.85*vdd-0.9}
Veb_n    eb_n      0        {0.85*vdd-0.9}

xdut sel_a sel_b ea_p ea_n eb_p eb_n nb_tail en_tail en_full nb_ref 0 steer_quad

.control
foreach economy 0 1
  alterparam economy = $economy
  reset
  op
  let tail_ma = (-i(vea_p) - i(veb_p)) * 1e3
  let steered_db = 20 * log10(i(vea_p) / i(veb_p))
  if $economy = 0
    let tail_fast_ma = tail_ma
    print tail_fast_ma
  else
    let tail_eco_ma = tail_ma
    print tail_eco_ma
  end
  print steered_db
  let tail_ma = (-i(vea_n) - i(veb_n)) * 1e3
  if $economy = 0
    let tail_fast_ma = tail_ma
    print tail_fast_ma
  else
    let tail_eco_ma = tail_ma
    print tail_eco_ma
  end
end
.endc
