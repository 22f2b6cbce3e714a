* push: LO pushing by the 1.2 V rail through the regulator and directly
* ==============================================================================
* push.sp    Supply pushing over codes and the control range
* ==============================================================================

* The VCO runs on a forced vreg, so df/dvreg and df/dvdd come apart. Each
* code starts once, then every vtune point is measured at nominal, with
* vreg raised and with vdd raised. The regulator's rejection at 1 MHz
* comes from an AC run loaded by the VCO's oscillating mean current.

.include $ROOT/benches/design.param

.param dv      = 50m
.param t_start = 250n
.param t_point = 270n
.param t_vreg  = 90n
.param t_vdd   = 180n
.param t_ramp  = 10n

* ------------------------------------------------------------------------------
* VCO on a forced rail
* ------------------------------------------------------------------------------

xamp    vdd vss en vref vreg tank_p tank_n vbias amp_loop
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
.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice

* clock loads of the divider input, as two kit inverters each
xld_p1  ld_p1 clk_p vdd vss sg13g2_inv_2
xld_p2  ld_p2 clk_p vdd vss sg13g2_inv_2
xld_n1  ld_n1 clk_n vdd vss sg13g2_inv_2
xld_n2  ld_n2 clk_n vdd vss sg13g2_inv_2
cw_tp   tank_p vss 50f
cw_tn   tank_n vss 50f

vss     vss 0 0
.param c2 = 0 c1 = 0 c0 = 0
.param t0 = {t_start} t1 = {t_start+t_point} t2 = {t_start+2*t_point}

* Each point settles, then vreg is raised, then vdd on top of it. Both
* return at the next vtune step. The amplitude loop needs about 60 ns to
* settle after a rail step, so every step ramps over 10 ns and each window
* closes 80 ns or more after it.
vsupply vdd_src 0 pwl(0 {vdd}
+ {t0+t_vdd} {vdd} {t0+t_vdd+t_ramp} {vdd+dv} {t1} {vdd+dv} {t1+t_ramp} {vdd}
+ {t1+t_vdd} {vdd} {t1+t_vdd+t_ramp} {vdd+dv} {t2} {vdd+dv} {t2+t_ramp} {vdd}
+ {t2+t_vdd} {vdd} {t2+t_vdd+t_ramp} {vdd+dv})
rsupply vdd_src vdd 0.2
vvreg   vreg_src 0 pwl(0 {vref}
+ {t0+t_vreg} {vref} {t0+t_vreg+t_ramp} {vref+dv} {t1} {vref+dv} {t1+t_ramp} {vref}
+ {t1+t_vreg} {vref} {t1+t_vreg+t_ramp} {vref+dv} {t2} {vref+dv} {t2+t_ramp} {vref}
+ {t2+t_vreg} {vref} {t2+t_vreg+t_ramp} {vref+dv})
rvreg   vreg_src vreg 0.1
vvtune  vtune_src 0 pwl(0 0.1 {t1} 0.1 {t1+t_ramp} {vsearch} {t2} {vsearch}
+ {t2+t_ramp} 1.0)
rvtune  vtune_src vtune 1k
venable en_src 0 pulse(0 {vdd} 1n 200p 200p 1 2)
renable en_src en 50
vvref   vref_src 0 {vref}
rvref   vref_src vref 100
vcode2  code2 0 {c2*vdd}
vcode1  code1 0 {c1*vdd}
vcode0  code0 0 {c0*vdd}

ikick   tank_p tank_n dc 0 trrandom(2 40p 0 1.12u 0)

* ------------------------------------------------------------------------------
* Regulator under the oscillating load
* ------------------------------------------------------------------------------

xreg    vdd_ac vss en_ac vref_ac vreg_ac regulator
vdd_ac  vdd_ac 0 dc {vdd} ac 1
ven_ac  en_ac 0 {vdd}
vref_ac vref_ac 0 {vref}
rload   vreg_ac 0 320
cload   vreg_ac 0 50f

* ------------------------------------------------------------------------------
* Run
* ------------------------------------------------------------------------------

.control
save tank_p tank_n i(vvreg) vreg_ac
set wr_singlescale
set wr_vecnames
foreach code 0 4 7
  if $code = 0
    alterparam c2 = 0
    alterparam c1 = 0
    alterparam c0 = 0
  end
  if $code = 4
    alterparam c2 = 1
    alterparam c1 = 0
    alterparam c0 = 0
  end
  if $code = 7
    alterparam c2 = 1
    alterparam c1 = 1
    alterparam c0 = 1
  end
  reset
  tran 5p 1060n 0 5p
  meas tran ivreg avg i(vvreg) from=290n to=330n
  let rl = abs(0.8/ivreg)
  echo "load_ohm_$code = $&rl"
  alter rload = $&rl
  linearize
  let vd = v(tank_p) - v(tank_n)
  wrdata push_code$code vd
  ac dec 20 100k 10meg
  meas ac rejection find vdb(vreg_ac) at=1meg
  echo "psrr_db_$code = $&rejection"
end
.endc

.end
