* ============================================================================
* edges.sp                 Envelope edges under a CW carrier
* ============================================================================

.include train.sp

.control
save v(ctrl) v(rfa_p) v(rfa_n) v(rfb_p) v(rfb_n) v(xdut.xactive.sel_a) v(xdut.xactive.sel_b)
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
let sel_a = v(xdut.xactive.sel_a)
let sel_b = v(xdut.xactive.sel_b)
wrdata edges.dat ctrl outa outb cma cmb
wrdata steering.dat ctrl sel_a sel_b
.endc
