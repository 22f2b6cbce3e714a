* ==============================================================================
* div2_quad.spice    CML divide-by-two with 25% NOR gating
* ==============================================================================

.subckt div2_quad clk_p clk_n lo_i_p lo_q_p lo_i_n lo_q_n q0 q90 q180 q270 vdd vss

* ------------------------------------------------------------------------------
* Latch ring
* ------------------------------------------------------------------------------

* master transparent while clk_p is high, slave while clk_n is high
* the slave's inverted output closes the ring, so m and s run 90 degrees apart
xmaster clk_p  clk_n  s_n    s_p    m_p    m_n    vdd    vss    div2_cml_latch
xslave  clk_n  clk_p  m_p    m_n    s_p    s_n    vdd    vss    div2_cml_latch

* ------------------------------------------------------------------------------
* Converter bias
* ------------------------------------------------------------------------------

* Each replica holds its device at 15 to 25 uA/um, so the AC-coupled gates
* of the converters' second stage sit just above threshold at every corner.
xrbn    vdd    bias_n vss    rppd   w=0.5u l=25u
xmbn    bias_n bias_n vss    vss    sg13_lv_nmos w=2u   l=0.13u ng=1
xrbp    bias_p vss    vss    rppd   w=0.5u l=25u
xmbp    bias_p bias_p vdd    vdd    sg13_lv_pmos w=4u   l=0.13u ng=1

* ------------------------------------------------------------------------------
* CML to CMOS
* ------------------------------------------------------------------------------

* three inversions, so each phase takes the opposite latch node
xcv0    m_n    q0     bias_n bias_p vdd    vss    div2_level
xcv90   s_n    q90    bias_n bias_p vdd    vss    div2_level
xcv180  m_p    q180   bias_n bias_p vdd    vss    div2_level
xcv270  s_p    q270   bias_n bias_p vdd    vss    div2_level

* Weak cross-coupled inverters make complementary phases cross together, so
* each 50% phase gets the same rise and fall delay and keeps its duty.
xk0     q180   q0     vdd    vss    div2_keeper
xk180   q0     q180   vdd    vss    div2_keeper
xk90    q270   q90    vdd    vss    div2_keeper
xk270   q90    q270   vdd    vss    div2_keeper

* ------------------------------------------------------------------------------
* 25% gating and drivers
* ------------------------------------------------------------------------------

* lo_k = not q(k+180) and not q(k+90), one NOR stage into the 50 fF load
* pin b starts the pulse with its falling edge, pin a ends it with its rise
xgi_p   q90    q180   lo_i_p vdd    vss    div2_gate
xgq_p   q180   q270   lo_q_p vdd    vss    div2_gate
xgi_n   q270   q0     lo_i_n vdd    vss    div2_gate
xgq_n   q0     q90    lo_q_n vdd    vss    div2_gate

.ends div2_quad

* ------------------------------------------------------------------------------
* Tail-less CML latch
* ------------------------------------------------------------------------------

.subckt div2_cml_latch clk clkb d_p d_n q_p q_n vdd vss

* resistor loads
* xrl_n is 1.3% longer, a few mV of offset, so that a run without mismatch
* leaves the symmetric state at power-up instead of toggling in common mode.
xrl_p   vdd    q_p    vss    rppd   w=1u   l=5.7u
xrl_n   vdd    q_n    vss    rppd   w=1u   l=5.78u

* sample pair, on while clk is high
xs_p    q_n    d_p    tail_s vss    sg13_lv_nmos w=4u   l=0.13u ng=2
xs_n    q_p    d_n    tail_s vss    sg13_lv_nmos w=4u   l=0.13u ng=2
xcs     tail_s clk    vss    vss    sg13_lv_nmos w=6u   l=0.13u ng=3

* hold pair, on while clkb is high
xh_p    q_n    q_p    tail_h vss    sg13_lv_nmos w=4u   l=0.13u ng=2
xh_n    q_p    q_n    tail_h vss    sg13_lv_nmos w=4u   l=0.13u ng=2
xch     tail_h clkb   vss    vss    sg13_lv_nmos w=6u   l=0.13u ng=3

* xrl    1.5 kohm, about 0.5 V swing at ss and 1.08 V, 0.7 mW a latch at tt
* xs, xh 4 um, about 25 uA/um at ss_cold with the tail near 0.2 V
* xcs    6 um, keeps the tail low while the tank is at its 1.1 V peak

.ends div2_cml_latch

* ------------------------------------------------------------------------------
* CML to CMOS converter
* ------------------------------------------------------------------------------

.subckt div2_level in out bias_n bias_p vdd vss

* NMOS on the CML level, PMOS AC-coupled and self-biased
xmn1    mid    in     vss    vss    sg13_lv_nmos w=3u   l=0.13u ng=1
xcc     in     pgate  cap_cmim w=6.32u l=6.32u
xmp1    mid    pgate  vdd    vdd    sg13_lv_pmos w=9u   l=0.13u ng=3
xrf     mid    pgate  vss    rppd   w=0.5u l=38u

* xmn1   3 um, about 6 fF on the latch node
* xmp1   9 um, mid swings about 0.01 to 0.93 V at ss_cold and 2.8 GHz
* xrf    20 kohm, high-pass corner far below 2.4 GHz

* Second stage with its NMOS and PMOS gates coupled apart, each held at its
* replica's threshold. An inverter self-biased at its trip point is in
* subthreshold at ss_cold, where Vtn + |Vtp| is above vdd.
xccn    mid    gate_n cap_cmim w=7u   l=7u
xrgn    bias_n gate_n vss    rppd   w=0.5u l=19u
xccp    mid    gate_p cap_cmim w=7u   l=7u
xrgp    bias_p gate_p vss    rppd   w=0.5u l=19u
xmn2    mid2   gate_n vss    vss    sg13_lv_nmos w=3u   l=0.13u ng=2
xmp2    mid2   gate_p vdd    vdd    sg13_lv_pmos w=8u   l=0.13u ng=2

* phase driver
xmn3    out    mid2   vss    vss    sg13_lv_nmos w=8u   l=0.13u ng=2
xmp3    out    mid2   vdd    vdd    sg13_lv_pmos w=18u  l=0.13u ng=4

* xccn   73 fF against about 8 fF of gate, 10 kohm keeps the corner near 200 MHz
* xmn3   8/18 um drive two NOR pins, a keeper and a TSPC clock gate, about
*        90 fF

.ends div2_level

* ------------------------------------------------------------------------------
* Phase keeper
* ------------------------------------------------------------------------------

.subckt div2_keeper in out vdd vss
xn      out    in     vss    vss    sg13_lv_nmos w=0.5u l=0.13u ng=1
xp      out    in     vdd    vdd    sg13_lv_pmos w=1u   l=0.13u ng=1
.ends div2_keeper

* ------------------------------------------------------------------------------
* Gating NOR and 50 fF driver
* ------------------------------------------------------------------------------

.subckt div2_gate a b out vdd vss

* pin b sits next to the output, so the pulse starts as soon as it falls
xpa     stack  a      vdd    vdd    sg13_lv_pmos w=25u  l=0.13u ng=4
xpb     out    b      stack  vdd    sg13_lv_pmos w=25u  l=0.13u ng=4
xna     out    a      vss    vss    sg13_lv_nmos w=8.5u l=0.13u ng=2
xnb     out    b      vss    vss    sg13_lv_nmos w=8.5u l=0.13u ng=2

* xpa, xpb  25 um each, the most that keeps the duty near 25% at ss_hot
* xna, xnb  8.5 um, sized against the stack so the duty stays 24 to 26.5% over
*           the corners

.ends div2_gate
