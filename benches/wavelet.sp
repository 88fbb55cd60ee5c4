* kisteer wavelet: alternating wavelets and an ECO toggle under CW

* ============================================================================
* wavelet.sp               Wavelet contrast in both modes, ECO gain dip
* ============================================================================

.include fixture.sp

.param rf_on=1
.param economy=0 width=500p toggle=0
.param t0=0.8n edge=37.5p

* Five alternating wavelets, width set per run
Vctrl    ctrl_src  0        pwl(0 0 {t0} 0 {t0+edge} {vctl}
+                               {t0+width} {vctl} {t0+width+edge} 0
+                               {t0+2*width} 0 {t0+2*width+edge} {vctl}
+                               {t0+3*width} {vctl} {t0+3*width+edge} 0
+                               {t0+4*width} 0 {t0+4*width+edge} {vctl}
+                               {t0+5*width} {vctl} {t0+5*width+edge} 0)

* ECO toggled on and off again in the last run, with port A held
Veco     eco_src   0        pwl(0 {economy*vctl} 1n {economy*vctl}
+                               {1n+edge} {(economy+toggle-2*economy*toggle)*vctl}
+                               2.5n {(economy+toggle-2*economy*toggle)*vctl}
+                               {2.5n+edge} {economy*vctl})
Vpd      pd_src    0        0

.control
save v(ctrl) v(eco) v(rfa_p) v(rfa_n) v(rfb_p) v(rfb_n)
set wr_singlescale
set wr_vecnames
option numdgt=10

* fast mode, 500 ps wavelets
tran 0.25p 4.4n 0 0.5p
let ctrl = v(ctrl)
let outa = v(rfa_p) - v(rfa_n)
let outb = v(rfb_p) - v(rfb_n)
wrdata wavelet_fast.dat ctrl outa outb

* economy mode, 1 ns wavelets
alterparam economy = 1
alterparam width = 1n
reset
tran 0.25p 6.9n 0 0.5p
let ctrl = v(ctrl)
let outa = v(rfa_p) - v(rfa_n)
let outb = v(rfb_p) - v(rfb_n)
wrdata wavelet_eco.dat ctrl outa outb

* ECO toggle under CW on port A
alterparam economy = 0
alterparam toggle = 1
alterparam t0 = 10n
reset
tran 0.25p 4.0n 0 0.5p
let eco = v(eco)
let out = v(rfa_p) - v(rfa_n)
wrdata eco_toggle.dat eco out
.endc
