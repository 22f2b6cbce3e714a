* vco: transistor VCO stepped through the eight bank codes
* ==============================================================================
* vco.sp    Transistor VCO stepped through the bank codes
* ==============================================================================

* model.py fills the @...@ fields: corner header, cell netlist, paths and
* the bank code steps
.include @HEADER@
.include @NETLIST@
.include @ROOT@/benches/design.param
.include @ROOT@/circuits/regulator.spice
.include @ROOT@/circuits/amp_loop.spice
.include @ROOT@/circuits/tank_inductor.spice
.include @ROOT@/circuits/vco_buffer.spice
.include @ROOT@/circuits/div2_quad.spice

* ------------------------------------------------------------------------------
* Schedule
* ------------------------------------------------------------------------------

* Code 0 is read at the end of start-up, each later code t_hold after its
* bank switch
.param t_power = 5n
.param t_en    = 40n
.param t_first = @T_FIRST@
.param t_hold  = @T_HOLD@
.param t_stop  = {t_first + 7*t_hold}
.csparam t_stop = {t_stop}

* ------------------------------------------------------------------------------
* Sources
* ------------------------------------------------------------------------------

* vdd and vref ramp from zero, so the divider latches and the TSPC take
* their state from the power-up
vsupply vdd_src  0 pwl(0 0 {t_power} {vdd})
rsupply vdd_src  vdd 0.2
venable en_src   0 pwl(0 0 {t_en} 0 {t_en+200p} {vdd})
renable en_src   en 50
vvref   vref_src 0 pwl(0 0 {t_power} {vref})
rvref   vref_src vref 1k
vvtune  tune_src 0 {vsearch}
rvtune  tune_src vtune 1k
* Bank lines through 1 kohm, plates from the vreg level as in the top level
@CODES@

* Seeded noise current into the tank, as in the lo bench
ikick   tank_p tank_n dc 0 trrandom(2 40p 0 1.12u 0)

* ------------------------------------------------------------------------------
* Device under test
* ------------------------------------------------------------------------------

xreg    vdd 0 en vref vreg regulator
xamp    vdd 0 en vref vreg tank_p tank_n vbias vtune bank2 bank1 bank0 amp_loop
xind    tank_p tank_n vreg tank_inductor
xcore   tank_p tank_n vbias vtune bank2 bank1 bank0 bankb2 bankb1 bankb0 0
+       vco_core

xbuf_p  tank_p clk_p vdd 0 vco_buffer
xbuf_n  tank_n clk_n vdd 0 vco_buffer
xdiv    clk_p clk_n lo_i_p lo_q_p lo_i_n lo_q_n q0 q90 q180 q270 vdd 0 div2_quad

* 50 fF mixer switch gate on each phase
xc_ip   lo_i_p 0 cap_cmim w=5.77u l=5.77u
xc_qp   lo_q_p 0 cap_cmim w=5.77u l=5.77u
xc_in   lo_i_n 0 cap_cmim w=5.77u l=5.77u
xc_qn   lo_q_n 0 cap_cmim w=5.77u l=5.77u

* Estimated wire loads of the top level. The stopped TSPC's clock gates on
* q0 to q270 are left to these wire loads, because simulating the stopped
* counter cost a fifth of the run and does not reach the tank.
cw_vreg vreg  0 30f
cw_cp   clk_p 0 3f
cw_cn   clk_n 0 3f
cw_q0   q0    0 2f
cw_q90  q90   0 2f
cw_q180 q180  0 2f
cw_q270 q270  0 2f
cw_b2   bank2 0 10f
cw_b1   bank1 0 10f
cw_b0   bank0 0 10f

* ------------------------------------------------------------------------------
* Run
* ------------------------------------------------------------------------------

.control
save tank_p tank_n vbias
tran 10p $&t_stop 0 2p
let vdiff = v(tank_p) - v(tank_n)
wrdata vco_wave.txt vdiff v(vbias)
.endc

.end
