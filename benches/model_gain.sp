* kisteer model_gain: gain, isolation and supply current for the model

* ============================================================================
* model_gain.sp            Gain, isolation and supply in every state
* ============================================================================

.include fixture.sp

.param economy=0 select=0 down=0
Vctrl    ctrl_src  0        {select*vctl}
Veco     eco_src   0        {economy*vctl}
Vpd      pd_src    0        {down*vctl}

* Port A selected, input driven with 1 V differential from 50 ohm per pin,
* so the incident wave is 0.5 V and S21 is twice the output.
.control
alterparam ac_in = 1

* fast mode
alterparam economy = 0
alterparam select = 0
reset
op
let idd_fast_a = -i(vvcc)
print idd_fast_a
ac lin 1 24.125g 24.125g
let gain_fast_db = db(2*(v(rfa_p)-v(rfa_n)))
let iso_fast_db = -db(2*(v(rfb_p)-v(rfb_n)))
print gain_fast_db iso_fast_db
alterparam select = 1
reset
op
let idd_fast_b = -i(vvcc)
print idd_fast_b

* economy mode
alterparam economy = 1
alterparam select = 0
reset
op
let idd_eco_a = -i(vvcc)
print idd_eco_a
ac lin 1 24.125g 24.125g
let gain_eco_db = db(2*(v(rfa_p)-v(rfa_n)))
let iso_eco_db = -db(2*(v(rfb_p)-v(rfb_n)))
print gain_eco_db iso_eco_db
alterparam select = 1
reset
op
let idd_eco_b = -i(vvcc)
print idd_eco_b

* power-down
alterparam economy = 0
alterparam select = 0
alterparam down = 1
reset
op
let idd_pd = -i(vvcc)
print idd_pd
.endc
