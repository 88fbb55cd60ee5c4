* kisteer bias_gen alone: gate-line currents awake and in power-down

* ============================================================================
* bias_gen_alone.sp        Gate-line currents, awake and powered down
* ============================================================================

.param vdd=2.5 awake=1

* ----------------------------------------------------------------------------
* Supply, power-down input and the 50 uA reference from its own supply
* ----------------------------------------------------------------------------

Vvcc     vcc       0         {vdd}
Vpdb     pdb       0         {awake*vdd}
Vrefsup  refsup    0         {vdd}
Iref     refsup    iref      50u

xdut iref pdb nb_tail nb_ef nb_ls vcc 0 bias_gen

* ----------------------------------------------------------------------------
* Line copies: a diode unit over its replica switch, drain held at the
* line's own voltage, so it carries the line's current
* ----------------------------------------------------------------------------

Etail    tail_copy 0         nb_tail 0 1
Vtail    tail_copy tail_d    0
XCTAIL   tail_d    nb_tail   tail_s  0 sg13_hv_nmos w=24u l=0.45u ng=4 m=1
XRTAIL   tail_s    vcc       0       0 sg13_hv_nmos w=6u  l=0.45u ng=1 m=1
Eef      ef_copy   0         nb_ef   0 1
Vef      ef_copy   ef_d      0
XCEF     ef_d      nb_ef     ef_s    0 sg13_hv_nmos w=24u l=0.45u ng=4 m=1
XREF     ef_s      vcc       0       0 sg13_hv_nmos w=6u  l=0.45u ng=1 m=1
Els      ls_copy   0         nb_ls   0 1
Vls      ls_copy   ls_d      0
XCLS     ls_d      nb_ls     ls_s    0 sg13_hv_nmos w=24u l=0.45u ng=4 m=1
XRLS     ls_s      vcc       0       0 sg13_hv_nmos w=6u  l=0.45u ng=1 m=1

* ----------------------------------------------------------------------------
* Power-down probes: one unit on each line with its drain at 1 V
* ----------------------------------------------------------------------------

Vhold    hold      0         1.0
Vptail   hold      ptail_d   0
XPTAIL   ptail_d   nb_tail   ptail_s 0 sg13_hv_nmos w=24u l=0.45u ng=4 m=1
XQTAIL   ptail_s   vcc       0       0 sg13_hv_nmos w=6u  l=0.45u ng=1 m=1
Vpef     hold      pef_d     0
XPEF     pef_d     nb_ef     pef_s   0 sg13_hv_nmos w=24u l=0.45u ng=4 m=1
XQEF     pef_s     vcc       0       0 sg13_hv_nmos w=6u  l=0.45u ng=1 m=1
Vpls     hold      pls_d     0
XPLS     pls_d     nb_ls     pls_s   0 sg13_hv_nmos w=24u l=0.45u ng=4 m=1
XQLS     pls_s     vcc       0       0 sg13_hv_nmos w=6u  l=0.45u ng=1 m=1

.control
set num_threads=1

* awake
alterparam awake = 1
reset
op
let line_tail_ua = i(vtail) * 1e6
let line_ef_ua   = i(vef) * 1e6
let line_ls_ua   = i(vls) * 1e6
let line_tail_v  = v(nb_tail)
let line_ef_v    = v(nb_ef)
let line_ls_v    = v(nb_ls)
print line_tail_ua line_ef_ua line_ls_ua
print line_tail_v line_ef_v line_ls_v

* powered down
alterparam awake = 0
reset
op
let pd_line_uv = v(nb_tail) * 1e6
print pd_line_uv
let pd_line_uv = v(nb_ef) * 1e6
print pd_line_uv
let pd_line_uv = v(nb_ls) * 1e6
print pd_line_uv
let pd_unit_na = i(vptail) * 1e9
print pd_unit_na
let pd_unit_na = i(vpef) * 1e9
print pd_unit_na
let pd_unit_na = i(vpls) * 1e9
print pd_unit_na
.endc

.end
