* kisteer spectra_train: the model under a long CTRL pulse train

* ============================================================================
* spectra_train.sp         Pulse-train spectra of the Verilog-A model
* ============================================================================

.include model_fixture.sp

.param rf_on=1
.param economy=0
.param prf=20meg  width=500p  edge=37.5p

* ----------------------------------------------------------------------------
* CTRL low selects port A, each pulse port B
* ----------------------------------------------------------------------------

* 30 ps 10-90 is 37.5 ps 0-100 on a ramp, and the flat top is shortened by
* one ramp so that the pulse is 'width' wide at half the level.
Vctrl    ctrl_src  0        pulse(0 {vctl} {0.5/prf} {edge} {edge} {width-edge} {1/prf})
Veco     eco_src   0        {economy*vctl}
Vpd      pd_src    0        0

* ----------------------------------------------------------------------------
* Record and spectrum
* ----------------------------------------------------------------------------

* The record is 400 ns in 2^19 steps, so it holds 9650 carrier periods and
* a whole number of pulse periods at 10, 20 and 50 MHz. Every line then
* falls on a bin and the rectangular window leaks nothing. ngspice scales
* its bins by the span of N-1 steps, which is corrected here.
.control
save v(rfa_p) v(rfa_n) v(rfb_p) v(rfb_n)
tran 0.762939453125p 399.999237060546875n 0 0.762939453125p
let selected = v(rfb_p) - v(rfb_n)
let idle     = v(rfa_p) - v(rfa_n)
linearize selected idle
set specwindow=none
fft selected idle

let points  = 524288
let hz      = real(frequency) * (points - 1) / points
let first   = 5600
let last    = 13600
let band_hz       = hz[first, last]
let band_selected = mag(selected)[first, last]
let band_idle     = mag(idle)[first, last]

set spectrum = $curplot
setplot new
let frequency = {$spectrum}.band_hz
let selected  = {$spectrum}.band_selected
let idle      = {$spectrum}.band_idle
setscale frequency
set wr_singlescale
set wr_vecnames
option numdgt=10
wrdata spectrum.dat selected idle
.endc
