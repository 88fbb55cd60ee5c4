* kisteer cb_pairs alone: capacitance of an idle emitter node

* ============================================================================
* cb_pairs_alone.sp        Idle emitter-node capacitance of the pairs
* ============================================================================

.param vdd=2.5

* ----------------------------------------------------------------------------
* Supply, base line and emitter bias
* ----------------------------------------------------------------------------

Vvcc     vcc       0        {vdd}
Vvb      vb        0        {0.85*vdd}

* Pair A carries 2 mA a side. Pair B is idle, its emitters held near
* their idle level through 1 Mohm so that no source loads them at AC.
Iea_p    ea_p      0        2m
Iea_n    ea_n      0        2m
Vidle    idle      0        {0.85*vdd-0.6}
Reb_p    eb_p      idle     1meg
Reb_n    eb_n      idle     1meg

* The input at AC ground, the collectors on their own loads RL
Vin_p    in_p      0        0
Vin_n    in_n      0        0

* 1 A of AC into the idle emitter node EB_P
Iprobe   0         eb_p     dc 0 ac 1

xdut in_p in_n ea_p ea_n eb_p eb_n vb ca_p ca_n cb_p cb_n vcc 0 cb_pairs

.control
ac lin 1 1g 1g
let admittance = 1 / v(eb_p)
let idle_ce_pf = imag(admittance) / (2 * 3.141592654 * 1e9) * 1e12
print idle_ce_pf
.endc
