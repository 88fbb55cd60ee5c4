* ============================================================================
* edges.sp                 Envelope edges under a CW carrier
* ============================================================================

* A first edge from the static state at 0.8 ns, then an alternating train
* of about 500 ps. The spacing is 12.125 carrier periods, so the four train
* edges fall at four carrier phases 45 degrees apart.

.include fixture.sp

.param rf_on=1
.param spacing={12.125/carrier}
.param t0=0.8n edge=37.5p
.param t1={t0+spacing} t2={t0+2*spacing} t3={t0+3*spacing} t4={t0+4*spacing}

* 30 ps 10-90 is 37.5 ps 0-100 on a ramp
Vctrl    ctrl_src  0        pwl(0 0 {t0} 0 {t0+edge} {vctl}
+                               {t1} {vctl} {t1+edge} 0
+                               {t2} 0 {t2+edge} {vctl}
+                               {t3} {vctl} {t3+edge} 0
+                               {t4} 0 {t4+edge} {vctl})
Veco     eco_src   0        {economy*vctl}
Vpd      pd_src    0        0

.control
save v(ctrl) v(rfa_p) v(rfa_n) v(rfb_p) v(rfb_n) v(xdut.sel_a) v(xdut.sel_b)
tran 0.25p 4.0n 0 0.5p
set wr_singlescale
set wr_vecnames
option numdgt=10

* outputs and steering levels
let ctrl  = v(ctrl)
let outa  = v(rfa_p) - v(rfa_n)
let outb  = v(rfb_p) - v(rfb_n)
let cma   = (v(rfa_p) + v(rfa_n))/2
let cmb   = (v(rfb_p) + v(rfb_n))/2
let sel_a = v(xdut.sel_a)
let sel_b = v(xdut.sel_b)
wrdata edges.dat ctrl outa outb cma cmb
wrdata steering.dat ctrl sel_a sel_b
.endc
