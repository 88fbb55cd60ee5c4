* kisteer model_rise: the model under the fast-mode edge train

* ============================================================================
* model_rise.sp            Envelope edges of the Verilog-A model
* ============================================================================

.param economy=0
.include model_fixture.sp
.include train.sp

.control
save v(ctrl) v(rfa_p) v(rfa_n) v(rfb_p) v(rfb_n)
tran 0.25p 4.0n 0 0.5p
set wr_singlescale
set wr_vecnames
option numdgt=10
let ctrl = v(ctrl)
let outa = v(rfa_p) - v(rfa_n)
let outb = v(rfb_p) - v(rfb_n)
wrdata model_edges.dat ctrl outa outb
.endc
