* kisteer skew: steering levels of ctrl_driver into the quad

* ============================================================================
* skew.sp                  Skew, delay and VCE of the control driver
* ============================================================================

.param vdd=2.5
.param vctl=2.5

* 30 ps 10-90 is 37.5 ps 0-100 on a ramp
.param edge=37.5p

* ----------------------------------------------------------------------------
* Supply and control inputs through 50 ohm
* ----------------------------------------------------------------------------

Vvcc     vcc       0        {vdd}

Vctrl    ctrl_src  0        pwl(0 0 1n 0 {1n+edge} {vctl} 3n {vctl} {3n+edge} 0)
Rctrl    ctrl_src  ctrl     50
Veco     eco_src   0        0
Reco     eco_src   eco      50
Vpd      pd_src    0        0
Rpd      pd_src    pd       50

* ----------------------------------------------------------------------------
* Gate lines, one diode unit over its replica switch each
* ----------------------------------------------------------------------------

Itail    vcc       nb_tail  250u
XMDTAIL  nb_tail   nb_tail  src_tail 0 sg13_hv_nmos w=24u l=0.45u ng=4 m=1
XMRTAIL  src_tail  vcc      0        0 sg13_hv_nmos w=6u  l=0.45u ng=1 m=1
Iref     vcc       nb_ref   50u
XMDREF   nb_ref    nb_ref   0        0 sg13_hv_nmos w=4.8u l=1u ng=1 m=1
Ief      vcc       nb_ef    250u
XMDEF    nb_ef     nb_ef    src_ef   0 sg13_hv_nmos w=24u l=0.45u ng=4 m=1
XMREF    src_ef    vcc      0        0 sg13_hv_nmos w=6u  l=0.45u ng=1 m=1
Ils      vcc       nb_ls    250u
XMDLS    nb_ls     nb_ls    src_ls   0 sg13_hv_nmos w=24u l=0.45u ng=4 m=1
XMRLS    src_ls    vcc      0        0 sg13_hv_nmos w=6u  l=0.45u ng=1 m=1

* ----------------------------------------------------------------------------
* Driver and its load, the steering quad
* ----------------------------------------------------------------------------

xdriver  ctrl eco pd nb_ef nb_ls sel_a sel_b en_tail en_full pdb vcc 0 ctrl_driver
xquad    sel_a sel_b ea_p ea_n eb_p eb_n nb_tail en_tail en_full nb_ref 0 steer_quad

* The common-base emitters sit one VBE below VB = 0.85 VCC
Vea_p    ea_p      0        {0.85*vdd-0.9}
Vea_n    ea_n      0        {0.85*vdd-0.9}
Veb_p    eb_p      0        {0.85*vdd-0.9}
Veb_n    eb_n      0        {0.85*vdd-0.9}

.control
save v(ctrl) v(sel_a) v(sel_b) v(vcc)
+ v(xdriver.load_a) v(xdriver.load_b) v(xdriver.tail)
tran 1p 5n

* Levels and crossings of each level at the mean of its own high and low
meas tran sel_a_high avg v(sel_a) from=0.7n to=0.95n
meas tran sel_b_low  avg v(sel_b) from=0.7n to=0.95n
meas tran sel_a_low  avg v(sel_a) from=2.7n to=2.95n
meas tran sel_b_high avg v(sel_b) from=2.7n to=2.95n
let sel_a_mid = (sel_a_high + sel_a_low)/2
let sel_b_mid = (sel_b_high + sel_b_low)/2
let sel_swing_v = (sel_a_high - sel_a_low + sel_b_high - sel_b_low)/2
let ctrl_mid = (vecmax(v(ctrl)) + vecmin(v(ctrl)))/2
print sel_swing_v

* CTRL rising selects port B
meas tran ctrl_rise when v(ctrl)=$&ctrl_mid rise=1
meas tran cross_a_fall when v(sel_a)=$&sel_a_mid fall=1 td=1n
meas tran cross_b_rise when v(sel_b)=$&sel_b_mid rise=1 td=1n
let skew_ps = abs(cross_a_fall - cross_b_rise)*1e12
let delay_rise_ps = ((cross_a_fall + cross_b_rise)/2 - ctrl_rise)*1e12
print skew_ps
print delay_rise_ps

* CTRL falling selects port A
meas tran ctrl_fall when v(ctrl)=$&ctrl_mid fall=1
meas tran cross_a_rise when v(sel_a)=$&sel_a_mid rise=1 td=3n
meas tran cross_b_fall when v(sel_b)=$&sel_b_mid fall=1 td=3n
let skew_ps = abs(cross_a_rise - cross_b_fall)*1e12
let delay_fall_ps = ((cross_a_rise + cross_b_fall)/2 - ctrl_fall)*1e12
print skew_ps
print delay_fall_ps

* A wavelet on one port is as much longer as one on the other is shorter
let direction_ps = abs(delay_rise_ps - delay_fall_ps)
print direction_ps

* New pair and followers, edges included
let vce_pair_v = vecmax(v(xdriver.load_a) - v(xdriver.tail))
let next = vecmax(v(xdriver.load_b) - v(xdriver.tail))
if next > vce_pair_v
  let vce_pair_v = next
end
let vce_follower_v = vecmax(v(vcc) - v(sel_a))
let next = vecmax(v(vcc) - v(sel_b))
if next > vce_follower_v
  let vce_follower_v = next
end
print vce_pair_v
print vce_follower_v
.endc
