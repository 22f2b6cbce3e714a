lerwick-lo quad bench
* ==============================================================================
* quad.sp    Buffers, divider and TSPC from a tank-like source
* ==============================================================================

* ------------------------------------------------------------------------------
* Supplies
* ------------------------------------------------------------------------------

vbuf    vdd_buf  0      {vdd}
vdiv    vdd_div  0      {vdd}
vtspc   vdd_tspc 0      {vdd}

* count_en from the logic level through 1 kohm
ven     en_src   0      {vdd}
xren    en_src   count_en 0      rppd   w=1u l=3.8u

* ------------------------------------------------------------------------------
* Tank-like source
* ------------------------------------------------------------------------------

* 0.8 V +- 0.4 V behind 300 ohm, the single-ended RP/2 of the tank
.param f_src = 4.9g

vsrc_p  src_p    0      sin(0.8 0.4 {f_src} 0 0 0)
vsrc_n  src_n    0      sin(0.8 0.4 {f_src} 0 0 180)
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
* Initial state
* ------------------------------------------------------------------------------

* Both clocks start at the buffer trip point, where the two latches are half
* open and the only DC solution of the ring is its metastable midpoint. With
* mismatch that point is often not found, and the fallback transient op can
* hang or leave the ring metastable. The latch and TSPC nodes are therefore
* set to one valid state.
.ic v(xdiv.a)=0            v(xdiv.ab)={vdd}
.ic v(xdiv.b)=0            v(xdiv.bb)={vdd}

* q0 starts low, so stage 1 and 2 clocks are low and stage 3 clock is high
.ic v(xtspc.t1)={vdd}      v(xtspc.xdiv1.x)=0     v(xtspc.xdiv1.y)={vdd}
.ic v(xtspc.t2)=0          v(xtspc.xdiv2.x)={vdd} v(xtspc.xdiv2.y)={vdd}
.ic v(xtspc.t3)={vdd}      v(xtspc.xdiv3.x)=0     v(xtspc.xdiv3.y)=0

* ------------------------------------------------------------------------------
* Run
* ------------------------------------------------------------------------------

.control
set num_threads=1
save v(lo_i_p) v(lo_q_p) v(lo_i_n) v(lo_q_n) v(div16) v(vdd_div) i(vbuf) i(vdiv) i(vtspc)

* The self-bias of the buffers settles with 1.2 ns, so 8 ns leaves it well
* settled. The 16 ns window still holds four div16 periods.
tran 1p 24n 8n 1p

meas tran vsupply avg v(vdd_div) from=8n to=24n
meas tran ibuf    avg i(vbuf)    from=8n to=24n
meas tran idiv    avg i(vdiv)    from=8n to=24n
meas tran itspc   avg i(vtspc)   from=8n to=24n
let buffer_mw = -1e3 * vsupply * ibuf
let div_mw    = -1e3 * vsupply * idiv
let tspc_mw   = -1e3 * vsupply * itspc
echo "buffer_power_mw = $&buffer_mw"
echo "div_power_mw = $&div_mw"
echo "tspc_power_mw = $&tspc_mw"

set wr_singlescale
set wr_vecnames
wrdata quad_phases.txt v(lo_i_p) v(lo_q_p) v(lo_i_n) v(lo_q_n) v(div16)
.endc

.end
