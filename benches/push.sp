* push: LO pushing by the 1.2 V rail through the regulator and directly

* ==============================================================================
* push.sp    Supply pushing over codes and the control range
* ==============================================================================

.include $ROOT/benches/design.param
.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice

* ==============================================================================
* Schedule
* ==============================================================================

* Each code runs once. At every vtune point the rails walk through five
* states, nominal, vreg raised, vreg and vdd raised, vdd raised, nominal,
* so that each rail is stepped alone once up and once down. A state is its
* ramp, five time constants of the slowest high-pass (the varactor channel
* node, 20 kohm with about 2.6 pF, and the amplitude loop, both about
* 60 ns) and the read window at its end.
.param dv       = 50m
.param t_first  = 900n
.param t_state  = 330n
.param t_window = 20n
.param t_ramp   = 10n
.param c2 = 0 c1 = 0 c0 = 0

* State k ends at t_first + k*t_state. The first state waits for the
* start-up to settle, as the later ones wait for their steps.
.param e0  = {t_first}
.param e1  = {t_first+1*t_state}   e2  = {t_first+2*t_state}
.param e3  = {t_first+3*t_state}   e4  = {t_first+4*t_state}
.param e5  = {t_first+5*t_state}   e6  = {t_first+6*t_state}
.param e7  = {t_first+7*t_state}   e8  = {t_first+8*t_state}
.param e9  = {t_first+9*t_state}   e10 = {t_first+10*t_state}
.param e11 = {t_first+11*t_state}  e12 = {t_first+12*t_state}
.param e13 = {t_first+13*t_state}  e14 = {t_first+14*t_state}

* ==============================================================================
* Sources
* ==============================================================================

* vreg rises with en as the regulator's soft start would, because the kick
* of that ramp on the pair's gates starts the oscillation within about
* 60 ns. It is high in states 1 and 2 of every point.
vvreg   vreg_src 0 pwl(0 0 1n 0 101n {vref}
+ {e0}  {vref} {e0+t_ramp}  {vref+dv} {e2}  {vref+dv} {e2+t_ramp}  {vref}
+ {e5}  {vref} {e5+t_ramp}  {vref+dv} {e7}  {vref+dv} {e7+t_ramp}  {vref}
+ {e10} {vref} {e10+t_ramp} {vref+dv} {e12} {vref+dv} {e12+t_ramp} {vref})
rvreg   vreg_src vreg 0.1

* vdd is high in states 2 and 3 of every point. The buffers, the amplitude
* loop and the bank drivers have their own supply pins, so that each path
* can be stepped alone.
.param step_buf = 1 step_amp = 1 step_drv = 1
vbufs   vbuf_src 0 pwl(0 {vdd}
+ {e1}  {vdd} {e1+t_ramp}  {vdd+step_buf*dv} {e3}  {vdd+step_buf*dv} {e3+t_ramp}  {vdd}
+ {e6}  {vdd} {e6+t_ramp}  {vdd+step_buf*dv} {e8}  {vdd+step_buf*dv} {e8+t_ramp}  {vdd}
+ {e11} {vdd} {e11+t_ramp} {vdd+step_buf*dv} {e13} {vdd+step_buf*dv} {e13+t_ramp} {vdd})
rbufs   vbuf_src vdd_buf 0.2
vamps   vamp_src 0 pwl(0 {vdd}
+ {e1}  {vdd} {e1+t_ramp}  {vdd+step_amp*dv} {e3}  {vdd+step_amp*dv} {e3+t_ramp}  {vdd}
+ {e6}  {vdd} {e6+t_ramp}  {vdd+step_amp*dv} {e8}  {vdd+step_amp*dv} {e8+t_ramp}  {vdd}
+ {e11} {vdd} {e11+t_ramp} {vdd+step_amp*dv} {e13} {vdd+step_amp*dv} {e13+t_ramp} {vdd})
ramps   vamp_src vdd_amp 0.2
vdrvs   vdrv_src 0 pwl(0 {vdd}
+ {e1}  {vdd} {e1+t_ramp}  {vdd+step_drv*dv} {e3}  {vdd+step_drv*dv} {e3+t_ramp}  {vdd}
+ {e6}  {vdd} {e6+t_ramp}  {vdd+step_drv*dv} {e8}  {vdd+step_drv*dv} {e8+t_ramp}  {vdd}
+ {e11} {vdd} {e11+t_ramp} {vdd+step_drv*dv} {e13} {vdd+step_drv*dv} {e13+t_ramp} {vdd})
rdrvs   vdrv_src vdd_drv 0.2

* vtune ramps from point to point during the first state of each
vvtune  vtune_src 0 pwl(0 0.1 {e4} 0.1 {e4+2*t_ramp} {vsearch}
+ {e9} {vsearch} {e9+2*t_ramp} 1.0)
rvtune  vtune_src vtune 1k

venable en_src 0 pulse(0 {vdd} 1n 200p 200p 1 2)
renable en_src en 50
vvref   vref_src 0 {vref}
rvref   vref_src vref 100
vcode2  code2 0 {c2*vdd}
vcode1  code1 0 {c1*vdd}
vcode0  code0 0 {c0*vdd}
vss     vss 0 0

* Start-up kick. No noise source, because a breakpoint every 40 ps costs
* about a quarter of the run and start-up time is not measured here.
ikick   tank_p tank_n pwl(0 0 2n 0 2.05n 200u 2.1n 0)

* ==============================================================================
* VCO on a forced rail
* ==============================================================================

xamp    vdd_amp vss en vref vreg tank_p tank_n vbias vtune bank2 bank1 bank0
+       amp_loop
xind    tank_p tank_n vreg tank_inductor
xcore   tank_p tank_n vbias vtune bank2 bank1 bank0 bankb2 bankb1 bankb0 vss
+       vco_core
xbuf_p  tank_p clk_p vdd_buf vss vco_buffer
xbuf_n  tank_n clk_n vdd_buf vss vco_buffer
xdrv2   bank2  code2 vdd_drv vss sg13g2_buf_2
xdrv1   bank1  code1 vdd_drv vss sg13g2_buf_2
xdrv0   bank0  code0 vdd_drv vss sg13g2_buf_2
xdrvb2  bankb2 code2 vdd_drv vss sg13g2_inv_1
xdrvb1  bankb1 code1 vdd_drv vss sg13g2_inv_1
xdrvb0  bankb0 code0 vdd_drv vss sg13g2_inv_1

* divider clock inputs, as two kit inverters each
xld_p1  ld_p1 clk_p vdd_buf vss sg13g2_inv_2
xld_p2  ld_p2 clk_p vdd_buf vss sg13g2_inv_2
xld_n1  ld_n1 clk_n vdd_buf vss sg13g2_inv_2
xld_n2  ld_n2 clk_n vdd_buf vss sg13g2_inv_2
cw_tp   tank_p vss 50f
cw_tn   tank_n vss 50f

* ==============================================================================
* Regulator under the oscillating load
* ==============================================================================

xreg    vdd_ac vss en_ac vref_ac vreg_ac regulator
vdd_ac  vdd_ac 0 dc {vdd} ac 1
ven_ac  en_ac 0 {vdd}
vref_ac vref_ac 0 {vref}
rload   vreg_ac 0 320
cw_vreg vreg_ac 0 30f

* ==============================================================================
* Run
* ==============================================================================

.tran 5p {e14} 0 5p
.csparam t_load_start = {t_first-t_window}
.csparam t_load_end   = {t_first}

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save tank_p tank_n vvreg#branch vreg_ac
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
  run

  * the regulator's load is the VCO's mean current in the first window
  meas tran ivreg avg i(vvreg) from=$&t_load_start to=$&t_load_end
  let load_ohm = abs(0.8/ivreg)
  echo "load_ohm_$code = $&load_ohm"
  set load = "$&load_ohm"
  let vd = v(tank_p) - v(tank_n)
  wrdata push_code$code vd
  destroy all

  alter rload = $load
  ac dec 10 100k 10meg
  meas ac rejection find vdb(vreg_ac) at=1meg
  echo "psrr_db_$code = $&rejection"
  destroy all
end
.endc

.end
