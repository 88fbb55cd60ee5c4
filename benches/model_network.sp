* kisteer model_network: output network from the collector current

* ============================================================================
* model_network.sp         Collector-to-port transimpedance of port A
* ============================================================================

* A differential test current into the collectors of port A, with the
* core on port A in fast mode, so RL and the collector capacitance load
* the network as in the macro.

.include core_rig.sp

xout_a   ca_p ca_n rfa_p rfa_n 0 output_match
xout_b   cb_p cb_n rfb_p rfb_n 0 output_match

* ports
Ra_p     rfa_p     0        50
Ra_n     rfa_n     0        50
Cwire_ap rfa_p     0        20f
Cwire_an rfa_n     0        20f
Rb_p     rfb_p     0        50
Rb_n     rfb_n     0        50
Cwire_bp rfb_p     0        20f
Cwire_bn rfb_n     0        20f

Itest_p  0         ca_p     dc 0 ac 0.5
Itest_n  0         ca_n     dc 0 ac 0.5 180

Vctrl    ctrl_src  0        0
Veco     eco_src   0        0
Vpd      pd_src    0        0

.control
ac lin 401 4g 44g
set wr_singlescale
set wr_vecnames
option numdgt=10
let transimpedance = mag(v(rfa_p) - v(rfa_n))
wrdata network.dat transimpedance
.endc
