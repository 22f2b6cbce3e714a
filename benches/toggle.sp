lerwick-lo toggle bench
* ==============================================================================
* toggle.sp    Division check at 5.6 GHz and the least tank swing
* ==============================================================================

* ------------------------------------------------------------------------------
* Parameters
* ------------------------------------------------------------------------------

.param f_src   = 5.6g
.param a_src   = 0.3
.param t_ramp  = 0.2n
.param t_clock = 0.4n

* ------------------------------------------------------------------------------
* Supplies
* ------------------------------------------------------------------------------

* power-up from zero, the tank swing starts once the rails are up
vbuf    vdd_buf  0      pwl(0 0 {t_ramp} {vdd})
vdiv    vdd_div  0      pwl(0 0 {t_ramp} {vdd})
vtspc   vdd_tspc 0      pwl(0 0 {t_ramp} {vdd})

* count_en from the logic level through 1 kohm
ven     en_src   0      pwl(0 0 {t_ramp} {vdd})
xren    en_src   count_en 0      rppd   w=1u l=3.8u

* ------------------------------------------------------------------------------
* Tank-like source
* ------------------------------------------------------------------------------

* 0.8 V DC behind 300 ohm, the single-ended RP/2 of the tank
vsrc_p  src_p    0      sin(0.8 {a_src} {f_src} {t_clock} 0 0)
vsrc_n  src_n    0      sin(0.8 {a_src} {f_src} {t_clock} 0 180)
xrsrc_p src_p    tank_p 0      rppd   w=4u l=4.3u
xrsrc_n src_n    tank_n 0      rppd   w=4u l=4.3u

* ------------------------------------------------------------------------------
* Chain under test
* ------------------------------------------------------------------------------

xbuf_p  tank_p   clk_p  vdd_buf  0      vco_buffer
xbuf_n  tank_n   clk_n  vdd_buf  0      vco_buffer

xdiv    clk_p clk_n lo_i_p lo_q_p lo_i_n lo_q_n q0 q90 q180 q270 vdd_div 0 div2_quad

xtspc   q0 q90 q180 q270 count_en div16 vdd_tspc 0 tspc_div8

* ------------------------------------------------------------------------------
* Loads
* ------------------------------------------------------------------------------

* 50 fF mixer load on each phase, 10 fF of logic input on div16
xcl_ip  lo_i_p   0      cap_cmim w=5.77u l=5.77u
xcl_qp  lo_q_p   0      cap_cmim w=5.77u l=5.77u
xcl_in  lo_i_n   0      cap_cmim w=5.77u l=5.77u
xcl_qn  lo_q_n   0      cap_cmim w=5.77u l=5.77u
xcl_d16 div16    0      cap_cmim w=2.58u l=2.58u

* estimated wire, the same as in lerwick_lo
cw_cp   clk_p    0      3f
cw_cn   clk_n    0      3f
cw_q0   q0       0      2f
cw_q90  q90      0      2f
cw_q180 q180     0      2f
cw_q270 q270     0      2f
cw_ce   count_en 0      5f
cw_d16  div16    0      3f

* ------------------------------------------------------------------------------
* Run
* ------------------------------------------------------------------------------

.control
set num_threads=1
save v(lo_i_p) v(lo_q_p) v(lo_i_n) v(lo_q_n) v(div16)

* Code 000 runs here during the search. Four div16 periods follow the
* buffer settling, so a skipped edge moves the ratio by several percent.
tran 2p 15n 3.5n 2p

set wr_singlescale
set wr_vecnames
* all four phases are written, so the swing of each can be read from the record
wrdata toggle_waves.txt v(lo_i_p) v(lo_q_p) v(lo_i_n) v(lo_q_n) v(div16)
.endc

.end
