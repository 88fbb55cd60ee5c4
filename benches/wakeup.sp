* kisteer wakeup: power-down exit to within 1 dB of the awake gain

* ============================================================================
* wakeup.sp                Wake-up time and NB_TAIL settling, fast mode
* ============================================================================

.include fixture.sp

.param rf_on=1
.param sleep=1 release=1n edge=37.5p
Vctrl    ctrl_src  0        0
Veco     eco_src   0        0
Vpd      pd_src    0        pwl(0 {sleep*vctl} {release} {sleep*vctl} {release+edge} 0)

.control
set wr_singlescale
set wr_vecnames
option numdgt=10

* awake reference, same deck and corner
alterparam sleep = 0
reset
save v(pd) v(rfa_p) v(rfa_n)
tran 0.25p 3n 0 0.5p
let pd = v(pd)
let out = v(rfa_p) - v(rfa_n)
wrdata wake_reference.dat pd out

* from the power-down operating point
alterparam sleep = 1
reset
save v(pd) v(rfa_p) v(rfa_n) v(xdut.xactive.nb_tail)
tran 0.25p 13n 0 0.5p
let pd = v(pd)
let out = v(rfa_p) - v(rfa_n)
wrdata wake.dat pd out

* R1: NB_TAIL to 90 percent of its final value, from PD at 50 percent
let nb_final = v(xdut.xactive.nb_tail)[length(v(xdut.xactive.nb_tail)) - 1]
let nb_level = 0.9 * nb_final
let pd_middle = v(pd)[0] / 2
meas tran pd_half when v(pd) = $&pd_middle fall=1
meas tran nb_tail_90 when v(xdut.xactive.nb_tail) = $&nb_level rise=1
let nb_tail_ns = (nb_tail_90 - pd_half) * 1e9
print nb_tail_ns
.endc
