* disturb: least tank swing through bank, vtune and rail disturbances
* ==============================================================================
* disturb.sp    Tank swing through bank, vtune and rail disturbances
* ==============================================================================

.include $ROOT/benches/design.param
.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice

* ------------------------------------------------------------------------------
* Timing
* ------------------------------------------------------------------------------

* A bank or vdd step is held 25 ns and a vtune move or a vreg step 50 ns,
* the latter because the varactor channel nodes (13 ns) and the regulator's
* soft-start filter follow it. The amplitude loop takes about 60 ns to
* settle, so each disturbance can land on the last one's recovery.
.param t_en    = 20n
.param t_bank  = 160n
.param t_hold  = 25n
.param t_slow  = 50n
.param t_kick_end = {t_en + 150n}
.param t_tune  = {t_bank + 5*t_hold}
.param t_vreg  = {t_tune + 3*t_slow}
.param t_vdd   = {t_vreg + 2*t_slow}
.param t_edge  = 50p
.param t_slew  = 10n
.param dv      = 50m

* ------------------------------------------------------------------------------
* Sources
* ------------------------------------------------------------------------------

vsupply vdd_src 0 pwl(0 0 10n {vdd} {t_vdd} {vdd} {t_vdd+1n} {vdd+dv}
+ {t_vdd+t_hold} {vdd+dv} {t_vdd+t_hold+1n} {vdd})
rsupply vdd_src vdd 0.2
venable en_src 0 pwl(0 0 {t_en} 0 {t_en+200p} {vdd})
renable en_src en 50

* The regulator's reference carries the vreg step, and the amplitude loop
* keeps its own, so the step reaches the tank with every loop closed.
vref_r  rref_src 0 pwl(0 {vref} {t_vreg} {vref} {t_vreg+1n} {vref+dv}
+ {t_vreg+t_slow} {vref+dv} {t_vreg+t_slow+1n} {vref})
rref_r  rref_src ref_reg 1k
vref_a  aref_src 0 {vref}
rref_a  aref_src ref_amp 1k

* vtune sweeps the whole control range in 10 ns each way
vvtune  tune_src 0 pwl(0 {vsearch} {t_tune} {vsearch} {t_tune+t_slew} 1.0
+ {t_tune+t_slow} 1.0 {t_tune+t_slow+t_slew} 0.1
+ {t_tune+2*t_slow} 0.1 {t_tune+2*t_slow+t_slew} {vsearch})
rvtune  tune_src vtune 1k

* Bank codes 100, 110, 101, 100, 010, 011 in search order, with the edges
* of the search logic's bridges
.param b1 = {t_bank}
.param b2 = {t_bank+t_hold}
.param b3 = {t_bank+2*t_hold}
.param b4 = {t_bank+3*t_hold}
.param b5 = {t_bank+4*t_hold}
vcode2  code2 0 pwl(0 0 10n {vdd} {b4} {vdd} {b4+t_edge} 0)
vcode1  code1 0 pwl(0 0 {b1} 0 {b1+t_edge} {vdd} {b2} {vdd} {b2+t_edge} 0
+ {b4} 0 {b4+t_edge} {vdd})
vcode0  code0 0 pwl(0 0 {b2} 0 {b2+t_edge} {vdd} {b3} {vdd} {b3+t_edge} 0
+ {b5} 0 {b5+t_edge} {vdd})

* seeded start-up noise, off from t_kick_end because each step is a breakpoint
ikick   tank_p tank_n dc 0 trrandom(2 40p 0 1.12u 0)

* ------------------------------------------------------------------------------
* VCO with its regulator, loop and loads
* ------------------------------------------------------------------------------

xreg    vdd 0 en ref_reg vreg regulator
xamp    vdd 0 en ref_amp vreg tank_p tank_n vbias vtune bank2 bank1 bank0
+       amp_loop
xind    tank_p tank_n vreg tank_inductor
xcore   tank_p tank_n vbias vtune bank2 bank1 bank0 bankb2 bankb1 bankb0 0
+       vco_core
xbuf_p  tank_p clk_p vdd 0 vco_buffer
xbuf_n  tank_n clk_n vdd 0 vco_buffer

* bank drivers, the complements on vreg so that off plates sit at vreg
xdrv2   bank2  code2 vdd 0 sg13g2_buf_2
xdrv1   bank1  code1 vdd 0 sg13g2_buf_2
xdrv0   bank0  code0 vdd 0 sg13g2_buf_2
xdrvb2  bankb2 code2 vreg 0 sg13g2_inv_1
xdrvb1  bankb1 code1 vreg 0 sg13g2_inv_1
xdrvb0  bankb0 code0 vreg 0 sg13g2_inv_1

* divider clock input, about 25 fF of latch gate on each phase
xld_p   clk_p 0 cap_cmim w=4.1u l=4.1u
xld_n   clk_n 0 cap_cmim w=4.1u l=4.1u

* estimated wire loads of the top level
cw_tp   tank_p  0 50f
cw_tn   tank_n  0 50f
cw_vreg vreg    0 30f
cw_vb   vbias   0 5f
cw_b2   bank2   0 10f
cw_b1   bank1   0 10f
cw_b0   bank0   0 10f

* ------------------------------------------------------------------------------
* Run
* ------------------------------------------------------------------------------

.csparam t_kick_end = {t_kick_end}

.control
set num_threads=1
save v(tank_p) v(tank_n) v(vreg) v(vbias)
* record ends two holds after the vdd step (t_vdd + 50 ns)
stop when time > $&t_kick_end
tran 5p 605n 0 5p
delete all
alter ikick trrandom = [ 2 1 0 0 0 ]
resume
let vdiff = v(tank_p) - v(tank_n)
wrdata tank.txt vdiff
wrdata rail.txt v(vreg) v(vbias)
meas tran peak_p max v(tank_p)
meas tran peak_n max v(tank_n)
let drain_peak_v = max(peak_p, peak_n)
echo "drain_peak_v = $&drain_peak_v"
.endc
.end
