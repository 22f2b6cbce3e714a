* lo: whole circuit from enable through the band search
* ==============================================================================
* lo.sp    Whole-circuit start-up, search and tuning run
* ==============================================================================

.include $ROOT/benches/design.param
.include $ROOT/circuits/lerwick_lo.spice

* ------------------------------------------------------------------------------
* Schedule
* ------------------------------------------------------------------------------

* vtune moves at 10 V/us (250 mV a reference period), no faster than a
* tuning loop moves it. Each end of the control range is read after t_settle, five
* time constants of the slowest bias node. en rises 35 ns after vdd and vref
* are up, the time the amplitude loop's precharge needs through the vref
* pin's 1 kohm.
.param t_power      = 5n
.param t_en         = 40n
.param t_kick_end   = {t_en + 150n}
.param t_search_end = 810n
.param vtune_slew   = 10e6
.param t_settle     = 60n
.param t_window     = 10n
.param t_high_start = {t_search_end + (vsearch - 0.1)/vtune_slew + t_settle}
.param t_high_end   = {t_high_start + t_window}
.param t_low_start  = {t_high_end + 0.9/vtune_slew + t_settle}
.param t_low_end    = {t_low_start + t_window}

* ------------------------------------------------------------------------------
* Device under test
* ------------------------------------------------------------------------------

xlo vdd_pin 0 en_pin ref_pin vref_pin vtune_pin lo_i_p lo_q_p lo_i_n lo_q_n
+   code2 code1 code0 done fail lerwick_lo

* 50 fF mixer switch gate on each phase
xc_ip lo_i_p 0 cap_cmim w=5.77u l=5.77u
xc_qp lo_q_p 0 cap_cmim w=5.77u l=5.77u
xc_in lo_i_n 0 cap_cmim w=5.77u l=5.77u
xc_qn lo_q_n 0 cap_cmim w=5.77u l=5.77u

* ------------------------------------------------------------------------------
* Bench sources
* ------------------------------------------------------------------------------

* The supply ramps from zero before en, so every latch and TSPC node takes
* its state from the power-up and no bistable node sets the operating point
vsupply vdd_src 0 pwl(0 0 {t_power} {vdd})
rsupply vdd_src vdd_pin 0.2
venable en_src 0 pwl(0 0 {t_en} 0 {t_en+200p} {vdd})
renable en_src en_pin 50
vrefclk ref_src 0 pulse(0 {vdd} 7.3n 200p 200p 12.3n 25n)
rrefclk ref_src ref_pin 50
vvref vref_src 0 pwl(0 0 {t_power} {vref})
rvref vref_src vref_pin 1k
vvtune vtune_src 0 pwl(0 {vsearch} {t_search_end} {vsearch}
+ {t_high_start-t_settle} 0.1 {t_high_end} 0.1 {t_low_start-t_settle} 1.0)
rvtune vtune_src vtune_pin 1k

* Seeded noise current into the tank, sized from .noise of the tank. 40 ps
* steps of 1.12 uA rms carry its 1.0e-22 A^2/Hz (tt) to 5 GHz with far fewer
* breakpoints than 10 ps steps. It is switched off at t_kick_end, when even
* the slowest corner's tank has grown far above it, because every step is a
* breakpoint that the rest of the run would pay for.
ikick xlo.tank_p xlo.tank_n dc 0 trrandom(2 40p 0 1.12u 0)

* ------------------------------------------------------------------------------
* Run
* ------------------------------------------------------------------------------

.csparam t_stop       = {t_low_end + 1n}
.csparam t_search_end = {t_search_end}
.csparam t_kick_end   = {t_kick_end}

* 1e-3 in place of 1e-4 moved the tank frequency by 1 MHz and saved 12% of
* the run (design note 2.18)
.option reltol=1e-3

.control
save xlo.tank_p xlo.tank_n lo_i_p lo_q_p lo_i_n lo_q_n done fail code2 code1 code0 i(vsupply) en_pin xlo.vreg xlo.vbias
* d_cosim makes ngspice drop trtol to 1 for the whole circuit. Over the
* first 150 ns at tt the default of 7 changed the drain peak by 0.1 mV and
* saved 7% of the steps.
set xtrtol=7
stop when time > $&t_kick_end
tran 10p $&t_stop 0 3p
delete all
alter ikick trrandom = [ 2 1 0 0 0 ]
resume
meas tran drain_peak_p max v(xlo.tank_p)
meas tran drain_peak_n max v(xlo.tank_n)
let drain_peak_v = max(drain_peak_p, drain_peak_n)
echo "drain_peak_v = $&drain_peak_v"
meas tran vreg_final find v(xlo.vreg) at=$&t_search_end
echo "vreg_v = $&vreg_final"
linearize
let tank_p = v(xlo.tank_p)
let tank_n = v(xlo.tank_n)
let isupply = -i(vsupply)
let vreg = v(xlo.vreg)
let vbias = v(xlo.vbias)
set wr_singlescale
set wr_vecnames
wrdata lo_wave.txt tank_p tank_n lo_i_p lo_q_p lo_i_n lo_q_n done fail code2 code1 code0 isupply vreg vbias
.endc

.end
