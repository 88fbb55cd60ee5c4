* kisteer model_parent: the model in a parent deck with its typical set

* ============================================================================
* model_parent.sp          Model and its committed set, every state
* ============================================================================

.lib ../../model/kisteer_params.lib tt
.include ../../model/kisteer.spice

* supply, reference and a -20 dBm carrier
Vvcc     vcc       0        2.5
Vref_sup iref_sup  0        2.5
Iref     iref_sup  iref     50u
Vin_p    in_src_p  0        sin(0  0.0316 24.125g 0 0 0)
Vin_n    in_src_n  0        sin(0 -0.0316 24.125g 0 0 0)
Rin_p    in_src_p  rfin_p   50
Rin_n    in_src_n  rfin_n   50

* loads
Ra_p     rfa_p     0        50
Ra_n     rfa_n     0        50
Rb_p     rfb_p     0        50
Rb_n     rfb_n     0        50

* fast mode on port A, then port B from 1 ns, economy mode from 2 ns,
* port A again from 3 ns and power-down from 4 ns
Vctrl    ctrl      0        pwl(0 0 1n 0 1.0375n 2.5 3n 2.5 3.0375n 0)
Veco     eco       0        pwl(0 0 2n 0 2.0375n 2.5)
Vpd      pd        0        pwl(0 0 4n 0 4.0375n 2.5)

xdut rfin_p rfin_n rfa_p rfa_n rfb_p rfb_n ctrl eco pd iref vcc 0 kisteer

.control
pre_osdi ../../build/model/kisteer.osdi
tran 0.5p 6n 0 0.5p
let outa = v(rfa_p) - v(rfa_n)
let outb = v(rfb_p) - v(rfb_n)
meas tran idd_fast_a avg i(vvcc) from=0.6n to=0.9n
meas tran idd_fast_b avg i(vvcc) from=1.7n to=1.9n
meas tran idd_eco_b avg i(vvcc) from=2.7n to=2.9n
meas tran idd_eco_a avg i(vvcc) from=3.7n to=3.9n
meas tran idd_pd avg i(vvcc) from=5.7n to=6n
meas tran peak_a_before max outa from=0.6n to=0.9n
meas tran peak_b_before max outb from=0.6n to=0.9n
meas tran peak_b_after max outb from=1.7n to=1.9n
print idd_fast_a idd_fast_b idd_eco_a idd_eco_b idd_pd
print peak_a_before peak_b_before peak_b_after
.endc
.end
