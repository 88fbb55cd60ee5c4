* kisteer base_bias alone: VB ratio awake and held in power-down

* ============================================================================
* base_bias_alone.sp       VB divider and keeper, cell alone
* ============================================================================

.param vdd=2.5 awake=1

* ----------------------------------------------------------------------------
* Supply, power-down input and the load of the pair bases
* ----------------------------------------------------------------------------

Vvcc     vcc       0        {vdd}
Vpdb     pdb       0        {awake*vdd}

* The four pair bases draw 1.7 to 16.2 uA through the VB route while awake
* (fast mode, CTRL low, from the macro's operating point at fast_cold and
* slow_hot) and under 10 nA in power-down. The largest of each is sunk here
* at every corner.
Ibase    vb        0        {awake*16.2u + (1-awake)*10n}

xdut pdb vb vcc 0 base_bias

.control
foreach awake 1 0
  alterparam awake = $awake
  reset
  op
  if $awake = 1
    let vb_ratio_awake = v(vb) / v(vcc)
    let idd_awake_ma = -i(vvcc) * 1e3
    print vb_ratio_awake
    print idd_awake_ma
  else
    let vb_ratio_pd = v(vb) / v(vcc)
    let idd_pd_ua = -i(vvcc) * 1e6
    print vb_ratio_pd
    print idd_pd_ua
  end
end
.endc
