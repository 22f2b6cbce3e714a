* ripple: LO deviation from a 1 MHz ripple on the supply and on the rail

* ==============================================================================
* ripple.sp    Dynamic pushing by a 1 MHz, 20 mV ripple
* ==============================================================================

* This deck runs outside signoff, so it carries its own typical corner.
.lib $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/cornerMOSlv.lib mos_tt
.lib $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/cornerMOShv.lib mos_tt
.lib $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/cornerRES.lib res_typ
.lib $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/cornerCAP.lib cap_typ
.lib $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/cornerHBT.lib hbt_typ
.lib $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/cornerDIO.lib dio_tt
.option seed=1 num_threads=1 method=gear reltol=1e-4
.temp 27

.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice
.include $ROOT/circuits/regulator.spice
.include $ROOT/circuits/amp_loop.spice
.include $ROOT/circuits/vco_core.spice
.include $ROOT/circuits/tank_inductor.spice
.include $ROOT/circuits/vco_buffer.spice
.include $ROOT/benches/design.param

* ==============================================================================
* Parameters
* ==============================================================================

.param vdd         = 1.2
.param vref        = 0.8
.param f_ripple    = 1meg
.param ripple      = 20m
.param t_fit_start = 400n
.param t_fit_stop  = 1150n

* supply case: ripple on vdd, vreg from the regulator
* rail case: ripple forced on vreg, regulator disabled, clean vdd
.param on_supply = 1
.param r_force   = 1e9

* ==============================================================================
* Sources
* ==============================================================================

vsupply vdd_src 0 sin({vdd} {on_supply*ripple} {f_ripple})
rsupply vdd_src vdd 0.2
* the forced rail ramps with en as the soft start would
vvreg   vreg_ramp 0 pwl(0 0 1n 0 101n {vref})
vvreg_r vreg_src vreg_ramp sin(0 {(1-on_supply)*ripple} {f_ripple})
rvreg   vreg_src vreg {r_force}
venable en_src 0 pulse(0 {vdd} 1n 200p 200p 1 2)
renable en_src en 50
vregen  regen_src 0 pulse(0 {on_supply*vdd} 1n 200p 200p 1 2)
rregen  regen_src en_reg 50
vvref   vref_src 0 {vref}
rvref   vref_src vref 100
vvtune  vtune_src 0 {vsearch}
rvtune  vtune_src vtune 1k
vss     vss 0 0

* code 4
vcode2  code2 0 {vdd}
vcode1  code1 0 0
vcode0  code0 0 0

* Start-up kick. The start-up time is not measured here.
ikick   tank_p tank_n pwl(0 0 2n 0 2.05n 200u 2.1n 0)

* ==============================================================================
* Regulator and VCO with its loads
* ==============================================================================

xreg    vdd vss en_reg vref vreg regulator
cw_vreg vreg vss 30f
xamp    vdd vss en vref vreg tank_p tank_n vbias vtune bank2 bank1 bank0
+       amp_loop
xind    tank_p tank_n vreg tank_inductor
xcore   tank_p tank_n vbias vtune bank2 bank1 bank0 bankb2 bankb1 bankb0 vss
+       vco_core
xbuf_p  tank_p clk_p vdd vss vco_buffer
xbuf_n  tank_n clk_n vdd vss vco_buffer
xdrv2   bank2  code2 vdd vss sg13g2_buf_2
xdrv1   bank1  code1 vdd vss sg13g2_buf_2
xdrv0   bank0  code0 vdd vss sg13g2_buf_2
xdrvb2  bankb2 code2 vdd vss sg13g2_inv_1
xdrvb1  bankb1 code1 vdd vss sg13g2_inv_1
xdrvb0  bankb0 code0 vdd vss sg13g2_inv_1

* divider clock inputs, as two kit inverters each
xld_p1  ld_p1 clk_p vdd vss sg13g2_inv_2
xld_p2  ld_p2 clk_p vdd vss sg13g2_inv_2
xld_n1  ld_n1 clk_n vdd vss sg13g2_inv_2
xld_n2  ld_n2 clk_n vdd vss sg13g2_inv_2
cw_tp   tank_p vss 50f
cw_tn   tank_n vss 50f

* ==============================================================================
* Run
* ==============================================================================

* The fit covers three quarters of a ripple period after the start-up has
* settled, and both cases take about 28 CPU-minutes.
.tran 5p {t_fit_stop} 0 5p

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save tank_p tank_n vreg
foreach on 1 0
  set case = supply
  if $on = 0
    set case = rail
    alterparam on_supply = 0
    alterparam r_force = 0.1
    reset
  end
  run
  let vd = v(tank_p) - v(tank_n)
  wrdata ripple_$case vd
  meas tran vreg_ripple pp v(vreg) from=400n to=1150n
  echo "vreg_pp_$case = $&vreg_ripple"
  rusage totaltime
  destroy all
end
.endc

.end
