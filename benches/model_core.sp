* kisteer model_core: core collector currents behind the control driver

* ============================================================================
* model_core.sp            Core edges with its driver, no output networks
* ============================================================================

* Each collector is held at a fixed voltage by a bench source, so the
* source current is the core's own and the output networks stay out.

.include core_rig.sp

.param collector_drop=0.2

* collectors held
Vhold    hold      0        {vdd-collector_drop}
Vca_p    hold      ca_p     0
Vca_n    hold      ca_n     0
Vcb_p    hold      cb_p     0
Vcb_n    hold      cb_n     0

.include train.sp

.control
save v(ctrl) i(vca_p) i(vca_n) i(vcb_p) i(vcb_n) v(xactive.ea_p) v(xactive.ea_n) v(xactive.eb_p) v(xactive.eb_n)
tran 0.25p 4.0n 0 0.5p
set wr_singlescale
set wr_vecnames
option numdgt=10

* differential collector currents, as volts across 100 ohm
let ctrl = v(ctrl)
let outa = 100*(i(vca_p) - i(vca_n))
let outb = 100*(i(vcb_p) - i(vcb_n))

* emitter nodes of each pair, common mode
let ea = (v(xactive.ea_p) + v(xactive.ea_n))/2
let eb = (v(xactive.eb_p) + v(xactive.eb_n))/2
wrdata core.dat ctrl outa outb ea eb
.endc
