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
.param t_kick_end = {t_en + 150n}
.csparam t_stop = {t_stop}
.csparam t_kick_end = {t_kick_end}

* ------------------------------------------------------------------------------
* Sources
* ------------------------------------------------------------------------------

* vdd and vref ramp from zero before en, as in the lo bench
vsupply vdd_src  0 pwl(0 0 {t_power} {vdd})
rsupply vdd_src  vdd 0.2
venable en_src   0 pwl(0 0 {t_en} 0 {t_en+200p} {vdd})
renable en_src   en 50
vvref   vref_src 0 pwl(0 0 {t_power} {vref})
rvref   vref_src vref 1k
* vtune is held by a loop filter's shunt capacitor. Fed through 1 kohm
* alone, the varactor gates carry the tank's second harmonic, which the
* model's block runs do not see.
vvtune  tune_src 0 {vsearch}
rvtune  tune_src vtune 1k
xcvtune vtune    0 cap_cmim w=40u l=40u
* Bank lines through 1 kohm, plates from the vreg level as in the top level
@CODES@

* Seeded noise current into the tank, as in the lo bench, off from t_kick_end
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

* The divider's clock pair is stood in for by its input capacitance. The
* toggling divider forced short steps and doubled the run's CPU time.
xclk_p  clk_p 0 cap_cmim w=4.0u l=4.0u
xclk_n  clk_n 0 cap_cmim w=4.0u l=4.0u

* Estimated wire loads of the top level
cw_vreg vreg  0 30f
cw_cp   clk_p 0 3f
cw_cn   clk_n 0 3f
cw_b2   bank2 0 10f
cw_b1   bank1 0 10f
cw_b0   bank0 0 10f

* ------------------------------------------------------------------------------
* Run
* ------------------------------------------------------------------------------

.control
save tank_p tank_n vbias
stop when time > $&t_kick_end
tran 10p $&t_stop 0 2p
delete all
alter ikick trrandom = [ 2 1 0 0 0 ]
resume
let vdiff = v(tank_p) - v(tank_n)
wrdata vco_wave.txt vdiff v(vbias)
.endc

.end
