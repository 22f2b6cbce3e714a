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
.param t_search_end = 860n
.param t_high_end   = 900n
.param t_low_end    = 940n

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
vvtune vtune_src 0 pwl(0 {vsearch} {t_search_end} {vsearch}
+ {t_search_end+2n} 0.1 {t_high_end} 0.1 {t_high_end+2n} 1.0)
rvtune vtune_src vtune_pin 1k

* Seeded noise current into the tank, sized from .noise of the tank
ikick xlo.tank_p xlo.tank_n dc 0 trrandom(2 10p 0 2.7u 0)

* ------------------------------------------------------------------------------
* Run
* ------------------------------------------------------------------------------

.tran 10p 940n 0 2p

.control
save xlo.tank_p xlo.tank_n lo_i_p lo_q_p lo_i_n lo_q_n done fail code2 code1 code0 i(vsupply) en_pin xlo.vreg xlo.vbias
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
