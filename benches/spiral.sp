* kisteer spiral: Q and self-resonance of the matching inductors

* ============================================================================
* spiral.sp                Matching inductors, one end grounded
* ============================================================================

.include ../spice/rf_match.spice

Ishunt   0  shunt   dc 0 ac 1
Iseries  0  series  dc 0 ac 1
xshunt   shunt   0  0  inductor_shunt
xseries  series  0  0  inductor_series

.control
ac dec 200 1g 450g

let z = v(shunt)
let zi = imag(z)
let q = imag(z)/real(z)
let l = zi/(2*3.141592654*frequency)
meas ac q_shunt find q at=24.125g
meas ac l_shunt find l at=24.125g
meas ac srf_shunt when zi=0 fall=1
let l_shunt_nh = l_shunt*1e9
let srf_shunt_ghz = srf_shunt/1e9
print q_shunt l_shunt_nh srf_shunt_ghz

let z = v(series)
let zi = imag(z)
let q = imag(z)/real(z)
let l = zi/(2*3.141592654*frequency)
meas ac q_series find q at=24.125g
meas ac l_series find l at=24.125g
meas ac srf_series when zi=0 fall=1
let l_series_nh = l_series*1e9
let srf_series_ghz = srf_series/1e9
print q_series l_series_nh srf_series_ghz
.endc
