* a parameter set whose typical section lacks most parameters

.lib tt
.param gain_fast_db      = 2.2241
.param gain_eco_db       = 0.0599238
.endl tt
