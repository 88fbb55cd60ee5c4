* kisteer ctrl_driver alone: steering swing and skew into the quad's bases

* ============================================================================
* ctrl_driver_alone.sp     Steering swing and skew, driver alone
* ============================================================================

.param vdd=2.5
.param vctl=2.5
.param economy=0
.param itail={2m - economy*1m}

* 30 ps 10-90 is 37.5 ps 0-100 on a ramp
.param edge=37.5p

* ----------------------------------------------------------------------------
* Supply and control inputs through 50 ohm
* ----------------------------------------------------------------------------

Vvcc     vcc       0        {vdd}
Vctrl    ctrl_src  0        pwl(0 0 1n 0 {1n+edge} {vctl} 3n {vctl} {3n+edge} 0)
Rctrl    ctrl_src  ctrl     50
Veco     eco_src   0        {economy*vctl}
Reco     eco_src   eco      50
Vpd      pd_src    0        0
Rpd      pd_src    pd       50

* ----------------------------------------------------------------------------
* Gate lines, one diode unit over its replica switch each
* ----------------------------------------------------------------------------

Ief      vcc       nb_ef    250u
XMDEF    nb_ef     nb_ef    src_ef   0 sg13_hv_nmos w=24u l=0.45u ng=4 m=1
XMREF    src_ef    vcc      0        0 sg13_hv_nmos w=6u  l=0.45u ng=1 m=1
Ils      vcc       nb_ls    250u
XMDLS    nb_ls     nb_ls    src_ls   0 sg13_hv_nmos w=24u l=0.45u ng=4 m=1
XMRLS    src_ls    vcc      0        0 sg13_hv_nmos w=6u  l=0.45u ng=1 m=1

* ----------------------------------------------------------------------------
* Driver and the quad's base load
* ----------------------------------------------------------------------------

xdriver  ctrl eco pd nb_ef nb_ls sel_a sel_b en_tail en_full pdb vcc 0 ctrl_driver

* Four kit devices of one emitter in each quad position, as steer_quad is
* drawn, collectors on the common-base emitters at 0.85 VCC less one VBE
* and each side's tail drawn by the mode's current
Vcoll    coll      0        {0.85*vdd-0.9}
XQAP1    coll  sel_a  tail_p  0  npn13G2 Nx=1
XQAP2    coll  sel_a  tail_p  0  npn13G2 Nx=1
XQAP3    coll  sel_a  tail_p  0  npn13G2 Nx=1
XQAP4    coll  sel_a  tail_p  0  npn13G2 Nx=1
XQBP1    coll  sel_b  tail_p  0  npn13G2 Nx=1
XQBP2    coll  sel_b  tail_p  0  npn13G2 Nx=1
XQBP3    coll  sel_b  tail_p  0  npn13G2 Nx=1
XQBP4    coll  sel_b  tail_p  0  npn13G2 Nx=1
XQAN1    coll  sel_a  tail_n  0  npn13G2 Nx=1
XQAN2    coll  sel_a  tail_n  0  npn13G2 Nx=1
XQAN3    coll  sel_a  tail_n  0  npn13G2 Nx=1
XQAN4    coll  sel_a  tail_n  0  npn13G2 Nx=1
XQBN1    coll  sel_b  tail_n  0  npn13G2 Nx=1
XQBN2    coll  sel_b  tail_n  0  npn13G2 Nx=1
XQBN3    coll  sel_b  tail_n  0  npn13G2 Nx=1
XQBN4    coll  sel_b  tail_n  0  npn13G2 Nx=1
Itail_p  tail_p    0        {itail}
Itail_n  tail_n    0        {itail}

.control
save v(ctrl) v(sel_a) v(sel_b)
foreach economy 0 1
  alterparam economy = $economy
  reset

  tran 1p 5n

  * A failed meas keeps the value given here, which fails its row
  let sel_a_high = 0
  let sel_a_low = 0
  let sel_b_high = 0
  let sel_b_low = 0
  let ctrl_rise = 0
  let ctrl_fall = 0
  let cross_a_fall = 0
  let cross_b_rise = 1
  let cross_a_rise = 0
  let cross_b_fall = 1

  * Settled levels, each crossing at the mean of its own high and low
  meas tran sel_a_high avg v(sel_a) from=0.7n to=0.95n
  meas tran sel_b_low  avg v(sel_b) from=0.7n to=0.95n
  meas tran sel_a_low  avg v(sel_a) from=2.7n to=2.95n
  meas tran sel_b_high avg v(sel_b) from=2.7n to=2.95n
  let sel_a_mid = (sel_a_high + sel_a_low)/2
  let sel_b_mid = (sel_b_high + sel_b_low)/2
  let swing_v = (sel_a_high - sel_a_low + sel_b_high - sel_b_low)/2
  if $economy = 0
    let swing_fast_v = swing_v
    print swing_fast_v
  else
    let swing_eco_v = swing_v
    print swing_eco_v
  end
  let ctrl_mid = (vecmax(v(ctrl)) + vecmin(v(ctrl)))/2

  * CTRL rising selects port B, falling selects port A
  meas tran ctrl_rise when v(ctrl)=$&ctrl_mid rise=1
  meas tran cross_a_fall when v(sel_a)=$&sel_a_mid fall=1 td=1n
  meas tran cross_b_rise when v(sel_b)=$&sel_b_mid rise=1 td=1n
  meas tran ctrl_fall when v(ctrl)=$&ctrl_mid fall=1
  meas tran cross_a_rise when v(sel_a)=$&sel_a_mid rise=1 td=3n
  meas tran cross_b_fall when v(sel_b)=$&sel_b_mid fall=1 td=3n
  let skew_rise_ps = abs(cross_a_fall - cross_b_rise)*1e12
  let skew_fall_ps = abs(cross_a_rise - cross_b_fall)*1e12
  print skew_rise_ps
  print skew_fall_ps
end
.endc
