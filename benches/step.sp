* step: tank frequency against the largest time step
* ==============================================================================
* step.sp    Largest-step choice of the whole-circuit run
* ==============================================================================

.include $ROOT/benches/design.param

* ------------------------------------------------------------------------------
* Parameters
* ------------------------------------------------------------------------------

.param t_stop   = 400n
.param t_window = 40n

* ------------------------------------------------------------------------------
* Sources
* ------------------------------------------------------------------------------

vsupply vdd_src  0 pwl(0 0 5n {vdd})
rsupply vdd_src  vdd 0.2
venable en_src   0 pwl(0 0 10n 0 10.2n {vdd})
renable en_src   en 50
vvref   vref_src 0 {vref}
rvref   vref_src vref 1k
vvtune  vtune_src 0 {vsearch}
rvtune  vtune_src vtune 1k
vhigh   high     0 {vdd}
vlow    low      0 0

ikick   tank_p tank_n dc 0 trrandom(2 40p 0 1.12u 0)

* ------------------------------------------------------------------------------
* Device under test
* ------------------------------------------------------------------------------

xreg    vdd 0 en vref vreg regulator
xamp    vdd 0 en vref vreg tank_p tank_n vbias vtune high low low amp_loop
xind    tank_p tank_n vreg tank_inductor
xcore   tank_p tank_n vbias vtune high low low low high high 0 vco_core
xbuf_p  tank_p clk_p vdd 0 vco_buffer
xbuf_n  tank_n clk_n vdd 0 vco_buffer
cw_tp   tank_p 0 50f
cw_tn   tank_n 0 50f

* ------------------------------------------------------------------------------
* Run
* ------------------------------------------------------------------------------

.csparam t_stop   = {t_stop}
.csparam t_window = {t_window}

.control
set num_threads=1
save tank_p tank_n vbias
foreach step 1p 2p 3p
  tran 10p $&t_stop 0 $step
  let vd = v(tank_p) - v(tank_n)
  let t_from = t_stop - t_window
  meas tran t_first when vd=0 rise=1 from=$&t_from
  meas tran t_last when vd=0 rise=151 from=$&t_from
  meas tran swing max vd from=$&t_from
  meas tran bias avg v(vbias) from=$&t_from
  let f_ghz = 150 / (t_last - t_first) / 1e9
  echo "f_ghz_$step = $&f_ghz"
  let t_mid = t_from - 100n
  meas tran t_first_mid when vd=0 rise=1 from=$&t_mid
  meas tran t_last_mid when vd=0 rise=151 from=$&t_mid
  let f_mid_ghz = 150 / (t_last_mid - t_first_mid) / 1e9
  echo "f_mid_ghz_$step = $&f_mid_ghz"
  destroy all
end
.endc

.end
