* ============================================================================
* train.sp                 CTRL edge train under a CW carrier
* ============================================================================

* A first edge from the static state at 0.8 ns, then an alternating train
* of about 500 ps. The spacing is 12.125 carrier periods, so the four train
* edges fall at four carrier phases 45 degrees apart.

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
