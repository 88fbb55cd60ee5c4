* kisteer spectra_isolated: isolated wavelets on the model, as the isolated bench

* ============================================================================
* spectra_isolated.sp      Isolated 500 ps wavelets of the Verilog-A model
* ============================================================================

.include model_fixture.sp

.param rf_on=1
.param economy=0
.param edge=37.5p  width=500p

* ----------------------------------------------------------------------------
* One CTRL pulse after 5.5 ns of idle, from the idle operating point
* ----------------------------------------------------------------------------

* The records, steps and order are those of the transistor bench, so that
* the two can be timed record by record.
.param select_b=1  pulse=5.5n
.param idle={(1-select_b)*vctl}  active={select_b*vctl}
Vctrl    ctrl_src  0        pwl(0 {idle} {pulse} {idle} {pulse+edge} {active}
+                               {pulse+width} {active} {pulse+width+edge} {idle})
Veco     eco_src   0        {economy*vctl}
Vpd      pd_src    0        0

.control
save v(ctrl) v(rfa_p) v(rfa_n) v(rfb_p) v(rfb_n)
set wr_singlescale
set wr_vecnames
option numdgt=10

foreach economy 0 1
  alterparam economy = $economy
  foreach select_b 1 0
    alterparam select_b = $select_b
    reset
    tran 0.25p 7.5n 0 0.5p
    let ctrl = v(ctrl)
    let outa = v(rfa_p) - v(rfa_n)
    let outb = v(rfb_p) - v(rfb_n)
    if $economy = 0
      if $select_b = 1
        wrdata isolated_fast_b.dat ctrl outa outb
      else
        wrdata isolated_fast_a.dat ctrl outa outb
      end
    else
      if $select_b = 1
        wrdata isolated_eco_b.dat ctrl outa outb
      else
        wrdata isolated_eco_a.dat ctrl outa outb
      end
    end
  end
end
.endc
