* ==============================================================================
* lerwick_lo.spice    Quadrature LO top level
* ==============================================================================

.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice

.subckt lerwick_lo vdd vss en ref_clk vref vtune lo_i_p lo_q_p lo_i_n lo_q_n
+ code2 code1 code0 done fail

* ------------------------------------------------------------------------------
* Supply, VCO and amplitude loop
* ------------------------------------------------------------------------------

xreg    vdd vss en_i vref vreg regulator
xamp    vdd vss en_i vref vreg tank_p tank_n vbias vtune bank2 bank1 bank0
+       amp_loop
xind    tank_p tank_n vreg tank_inductor
xcore   tank_p tank_n vbias vtune bank2 bank1 bank0 bankb2 bankb1 bankb0 vss
+       vco_core

* ------------------------------------------------------------------------------
* Buffers and dividers
* ------------------------------------------------------------------------------

xbuf_p  tank_p clk_p vdd vss vco_buffer
xbuf_n  tank_n clk_n vdd vss vco_buffer
xdiv    clk_p clk_n lo_i_p lo_q_p lo_i_n lo_q_n q0 q90 q180 q270 vdd vss
+       div2_quad
xtspc   q0 q90 q180 q270 count_en div16 vdd vss tspc_div8

* ------------------------------------------------------------------------------
* Search logic
* ------------------------------------------------------------------------------

* The logic runs in Icarus through d_cosim, with 50 ps bridges.
.model search_logic d_cosim simulation="ivlng" delay=50p
+ sim_args=["$ROOT/build/rtl/lo_search_cosim.vvp"]
.model to_logic adc_bridge in_low={vdd/2} in_high={vdd/2}
+ rise_delay=50p fall_delay=50p
.model to_analog dac_bridge out_low=0 out_high={vdd} out_undef={vdd/2}
+ input_load=1e-15 t_rise=50p t_fall=50p

xin_en  en_i en vdd vss sg13g2_buf_1
xin_ref ref_i ref_clk vdd vss sg13g2_buf_1
xin_div div16_i div16 vdd vss sg13g2_buf_1
ain     [div16_i ref_i en_i] [div16_d ref_d en_d] to_logic
alogic  [div16_d ref_d en_d]
+       [fail_d done_d count_en_d code2_d code1_d code0_d] search_logic
aout    [fail_d done_d count_en_d code2_d code1_d code0_d]
+       [fail_l done_l count_en_l code2 code1 code0] to_analog

* bank drivers: code on the switch gates, its complement on the plates.
* The plate drivers run from vreg, so an off unit's plates sit at the tank's
* common mode and vdd does not reach the tank through their junctions.
xdrv2   bank2 code2 vdd vss sg13g2_buf_2
xdrv1   bank1 code1 vdd vss sg13g2_buf_2
xdrv0   bank0 code0 vdd vss sg13g2_buf_2
xdrvb2  bankb2 code2 vreg vss sg13g2_inv_1
xdrvb1  bankb1 code1 vreg vss sg13g2_inv_1
xdrvb0  bankb0 code0 vreg vss sg13g2_inv_1
xout_dn done done_l vdd vss sg13g2_buf_1
xout_fl fail fail_l vdd vss sg13g2_buf_1
xout_ce count_en count_en_l vdd vss sg13g2_buf_1

* ------------------------------------------------------------------------------
* Estimated wire loads
* ------------------------------------------------------------------------------

* The tank and vbias wiring is inside the drawn core and comes with its
* extracted netlist
cw_vreg vreg    vss  30f
cw_cp   clk_p   vss  3f
cw_cn   clk_n   vss  3f
cw_q0   q0      vss  2f
cw_q90  q90     vss  2f
cw_q180 q180    vss  2f
cw_q270 q270    vss  2f
cw_ce   count_en vss 5f
cw_d16  div16   vss  3f
cw_b2   bank2   vss  10f
cw_b1   bank1   vss  10f
cw_b0   bank0   vss  10f

.ends lerwick_lo
