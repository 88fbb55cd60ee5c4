* kisteer compression: input 1 dB compression point in each mode

* ============================================================================
* compression.sp           Large-signal gain against input power, port A
* ============================================================================

.include fixture.sp

.param rf_on=1 economy=0
Vctrl    ctrl_src  0        0
Veco     eco_src   0        {economy*vctl}
Vpd      pd_src    0        0

* Gain is (Vout / Vpin)^2 with Vpin the peak per pin of the source, read
* from the RMS over 12 carrier periods once the matching networks settle.

.control
save v(rfa_p) v(rfa_n)
foreach economy 0 1
  alterparam economy = $economy
  let reference = 0
  let previous_gain = 0
  let previous_power = 0
  let found = 0
  let p1db = 0
  foreach power -24 -16 -13 -11 -9 -7 -5 -3 -1
    alterparam rf_dbm = $power
    reset
    tran 0.5p 1.3n 0 0.5p
    let outd = v(rfa_p) - v(rfa_n)
    meas tran out_rms rms outd from=0.8n to=1.2974n
    let pin_peak = sqrt(0.8 * 10^($power/10)) / 2
    let gain = 20 * log10(sqrt(2) * out_rms / pin_peak)
    if reference = 0
      let reference = gain
    end
    if found = 0
      if gain < reference - 1
        let p1db = previous_power + ($power - previous_power) * (previous_gain - reference + 1) / (previous_gain - gain)
        let found = 1
      end
    end
    let previous_gain = gain
    let previous_power = $power
  end
  if found = 0
    echo "compression: no 1 dB compression up to -1 dBm"
    let p1db = -1
  end
  if $economy = 0
    let p1db_fast_dbm = p1db
    print p1db_fast_dbm
  else
    let p1db_eco_dbm = p1db
    print p1db_eco_dbm
  end
end
.endc
