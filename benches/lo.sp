* lo: whole circuit from enable through the band search
* ==============================================================================
* lo.sp    Whole-circuit start-up, search and tuning run
* ==============================================================================

.include $ROOT/benches/design.param
.include $ROOT/circuits/lerwick_lo.spice

* ------------------------------------------------------------------------------
* Schedule
* ------------------------------------------------------------------------------

.param t_en         = 5n
.param t_search_end = 840n
.param t_ramp       = 50n
.param t_low_end    = 930n
.param t_high_end   = 1020n

* ------------------------------------------------------------------------------
* Device under test
* ------------------------------------------------------------------------------

xlo vdd_pin 0 en_pin ref_pin vref_pin vtune_pin lo_i_p lo_q_p lo_i_n lo_q_n
+   code2 code1 code0 done fail lerwick_lo

* 50 fF mixer switch gate on each phase
xc_ip lo_i_p 0 cap_cmim w=5.7u l=5.7u
xc_qp lo_q_p 0 cap_cmim w=5.7u l=5.7u
xc_in lo_i_n 0 cap_cmim w=5.7u l=5.7u
xc_qn lo_q_n 0 cap_cmim w=5.7u l=5.7u

* ------------------------------------------------------------------------------
* Bench sources
* ------------------------------------------------------------------------------

vsupply vdd_src 0 {vdd}
rsupply vdd_src vdd_pin 0.2
venable en_src 0 pulse(0 {vdd} {t_en} 200p 200p 1 2)
renable en_src en_pin 50
vrefclk ref_src 0 pulse(0 {vdd} 7.3n 200p 200p 12.3n 25n)
rrefclk ref_src ref_pin 50
vvref vref_src 0 {vref}
rvref vref_src vref_pin 1k
* vtune ramps, because a control loop never steps it and the amplitude
* loop needs tens of nanoseconds to follow. The high-capacitance end comes
* first, while vbias is still at its search value, because a fast move from
* 0.1 V to 1.0 V left vbias low and stopped the oscillation.
vvtune vtune_src 0 pwl(0 {vsearch} {t_search_end} {vsearch}
+ {t_search_end+t_ramp} 1.0 {t_low_end} 1.0 {t_low_end+t_ramp} 0.1)
rvtune vtune_src vtune_pin 1k

* Seeded noise current into the tank, sized from .noise of the tank. 40 ps
* steps of 1.12 uA rms carry its 1.0e-22 A^2/Hz (tt) to 5 GHz with far fewer
* breakpoints than 10 ps steps.
ikick xlo.tank_p xlo.tank_n dc 0 trrandom(2 40p 0 1.12u 0)

* At ss_cold the operating point of the latch ring and the TSPC was not
* found and the transient op failed, so their nodes start in one valid state
.ic v(xlo.xdiv.a)=0            v(xlo.xdiv.ab)={vdd}
.ic v(xlo.xdiv.b)=0            v(xlo.xdiv.bb)={vdd}
.ic v(xlo.xtspc.t1)={vdd}      v(xlo.xtspc.xdiv1.x)=0     v(xlo.xtspc.xdiv1.y)={vdd}
.ic v(xlo.xtspc.t2)=0          v(xlo.xtspc.xdiv2.x)={vdd} v(xlo.xtspc.xdiv2.y)={vdd}
.ic v(xlo.xtspc.t3)={vdd}      v(xlo.xtspc.xdiv3.x)=0     v(xlo.xtspc.xdiv3.y)=0

* ------------------------------------------------------------------------------
* Run
* ------------------------------------------------------------------------------

.tran 10p 1020n 0 2p

.control
save xlo.tank_p xlo.tank_n lo_i_p lo_q_p lo_i_n lo_q_n done fail code2 code1 code0 i(vsupply) en_pin xlo.vreg xlo.vbias
* d_cosim makes ngspice drop trtol to 1 for the whole circuit. Over the
* first 150 ns at tt the default of 7 changed the drain peak by 0.1 mV and
* saved 7% of the steps.
set xtrtol=7
run
meas tran drain_peak_p max v(xlo.tank_p)
meas tran drain_peak_n max v(xlo.tank_n)
let drain_peak_v = max(drain_peak_p, drain_peak_n)
echo "drain_peak_v = $&drain_peak_v"
meas tran vreg_final find v(xlo.vreg) at=850n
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
