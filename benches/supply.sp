* kisteer supply: supply current in each state and mode

* ============================================================================
* supply.sp                Supply current in every state
* ============================================================================

.include fixture.sp

* Fast mode with CTRL low, then high from 8 ns, economy from 15 ns, CTRL
* low again from 20 ns, power-down from 30 ns, CTRL high from 90 ns. The
* power-down current settles within about 50 ns, as the emitter and tail
* nodes reach the levels that the trickle sinks set.
.param edge=37.5p
Vctrl    ctrl_src  0        pwl(0 0 8n 0 {8n+edge} {vctl} 20n {vctl} {20n+edge} 0
+                               90n 0 {90n+edge} {vctl})
Veco     eco_src   0        pwl(0 0 15n 0 {15n+edge} {vctl})
Vpd      pd_src    0        pwl(0 0 30n 0 {30n+edge} {vctl})

.control
save i(vvcc)
tran 10p 150n 0 20p
meas tran idd_fast_low  avg i(vvcc) from=4n   to=8n
meas tran idd_fast_high avg i(vvcc) from=11n  to=15n
meas tran idd_eco_high  avg i(vvcc) from=17n  to=20n
meas tran idd_eco_low   avg i(vvcc) from=25n  to=30n
meas tran idd_pd_low    avg i(vvcc) from=80n  to=90n
meas tran idd_pd_high   avg i(vvcc) from=140n to=150n

* every state, port A selected with CTRL low
let idd_fast_a_ma = -idd_fast_low * 1e3
let idd_fast_b_ma = -idd_fast_high * 1e3
let idd_eco_a_ma  = -idd_eco_low * 1e3
let idd_eco_b_ma  = -idd_eco_high * 1e3
let idd_pd_a_ua   = -idd_pd_low * 1e6
let idd_pd_b_ua   = -idd_pd_high * 1e6
print idd_fast_a_ma
print idd_fast_b_ma
print idd_eco_a_ma
print idd_eco_b_ma
print idd_pd_a_ua
print idd_pd_b_ua

* worst state of each mode, for the rows
let idd_fast_ma = idd_fast_a_ma
if idd_fast_b_ma > idd_fast_ma
  let idd_fast_ma = idd_fast_b_ma
end
let idd_eco_ma = idd_eco_a_ma
if idd_eco_b_ma > idd_eco_ma
  let idd_eco_ma = idd_eco_b_ma
end
let idd_pd_ua = idd_pd_a_ua
if idd_pd_b_ua > idd_pd_ua
  let idd_pd_ua = idd_pd_b_ua
end
print idd_fast_ma
print idd_eco_ma
print idd_pd_ua
.endc
