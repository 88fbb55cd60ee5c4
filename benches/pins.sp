* kisteer pins: CMOS thresholds, input capacitance, IREF and RF DC paths

* ============================================================================
* pins.sp                  DC and small-signal figures of the pins
* ============================================================================

.include fixture.sp

.param ctrl_high=0 eco_high=0 pd_high=0
Vctrl    ctrl_src  0        dc {ctrl_high*vctl} ac 0
Veco     eco_src   0        dc {eco_high*vctl}  ac 0
Vpd      pd_src    0        dc {pd_high*vctl}   ac 0
Bhalf    half      0        v=v(vcc)/2

.control
save all

* switching thresholds, swept to the highest control level
dc vctrl 0 2.625 5m
meas dc ctrl_threshold_v when v(xdut.xactive.sel_a)=v(xdut.xactive.sel_b)
dc veco 0 2.625 5m
meas dc eco_threshold_v when v(xdut.xactive.en_full)=v(half)
dc vpd 0 2.625 5m
meas dc pd_threshold_v when v(xdut.xactive.pdb)=v(half)

* input capacitance at 100 MHz, each pin low and high
foreach level 0 1
  alterparam ctrl_high = $level
  alterparam eco_high = $level
  reset
  alter vctrl ac = 1
  ac lin 1 100meg 100meg
  let ctrl_cin_ff = imag((v(ctrl_src)-v(ctrl))/50/v(ctrl))/(2*3.141592654*100e6)*1e15
  print ctrl_cin_ff
  alter vctrl ac = 0
  alter veco ac = 1
  ac lin 1 100meg 100meg
  let eco_cin_ff = imag((v(eco_src)-v(eco))/50/v(eco))/(2*3.141592654*100e6)*1e15
  print eco_cin_ff
  alter veco ac = 0
end
alterparam ctrl_high = 0
alterparam eco_high = 0
reset
foreach level 0 1
  alterparam pd_high = $level
  reset
  alter vpd ac = 1
  ac lin 1 100meg 100meg
  let pd_cin_ff = imag((v(pd_src)-v(pd))/50/v(pd))/(2*3.141592654*100e6)*1e15
  print pd_cin_ff
  alter vpd ac = 0

  * IREF pin, awake and powered down
  op
  let iref_v = v(iref)
  print iref_v
end
alterparam pd_high = 0
reset

* RF pins: the input returns to ground through the shunt inductors, the
* outputs are blocked by their series capacitors
alter vin_p dc = 10m
alter va_p dc = 10m
op
let rfin_dc_ohm = 10m/(-i(vin_p)) - 50
let rfa_dc_na = abs(i(va_p))*1e9
print rfin_dc_ohm
print rfa_dc_na
.endc
