* kisteer isolated: isolated wavelets on each port in both modes

* ============================================================================
* isolated.sp              Width of isolated 500 ps wavelets
* ============================================================================

.include fixture.sp

.param rf_on=1
.param economy=0
.param edge=37.5p width=500p

* ----------------------------------------------------------------------------
* CTRL pulses after 5.5 ns of idle
* ----------------------------------------------------------------------------

* A high pulse from idle-low selects port B, then CTRL rests high and a
* low pulse selects port A.
.param pulse_b=5.5n rest=7n pulse_a=12.5n
Vctrl    ctrl_src  0        pwl(0 0 {pulse_b} 0 {pulse_b+edge} {vctl}
+                               {pulse_b+width} {vctl} {pulse_b+width+edge} 0
+                               {rest} 0 {rest+edge} {vctl}
+                               {pulse_a} {vctl} {pulse_a+edge} 0
+                               {pulse_a+width} 0 {pulse_a+width+edge} {vctl})
Veco     eco_src   0        {economy*vctl}
Vpd      pd_src    0        0

.control
save v(ctrl) v(rfa_p) v(rfa_n) v(rfb_p) v(rfb_n)
set wr_singlescale
set wr_vecnames
option numdgt=10

* fast mode
tran 0.25p 14n 0 0.5p
let ctrl = v(ctrl)
let outa = v(rfa_p) - v(rfa_n)
let outb = v(rfb_p) - v(rfb_n)
wrdata isolated_fast.dat ctrl outa outb

* economy mode
alterparam economy = 1
reset
tran 0.25p 14n 0 0.5p
let ctrl = v(ctrl)
let outa = v(rfa_p) - v(rfa_n)
let outb = v(rfb_p) - v(rfb_n)
wrdata isolated_eco.dat ctrl outa outb
.endc
