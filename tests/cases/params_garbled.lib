* a parameter set with an unreadable line in its typical section

.lib tt
.param gain_fast_db      = 2.2241
gain_eco_db 0.0599
.endl tt
