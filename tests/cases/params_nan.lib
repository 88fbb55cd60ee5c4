* a parameter set with a value that is not a number

.lib tt
.param gain_fast_db      = nan
.endl tt
