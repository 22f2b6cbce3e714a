* ==============================================================================
* div2_quad.spice    CML divide-by-two with 25% pass-gate gating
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

* Both edges of a pulse come from falls of the 50% phases (the rise of b(k) is
* the fall of q(k+180)), so the width is their 90 degree spacing and does not
* follow the phases' duty. Both edges pass through the same phase inverter.
xiv0    q180   b0     vdd    vss    div2_phase_inverter
xiv90   q270   b90    vdd    vss    div2_phase_inverter
xiv180  q0     b180   vdd    vss    div2_phase_inverter
xiv270  q90    b270   vdd    vss    div2_phase_inverter

* lo_k follows b(k) until b(k+90) rises and pulls it low
xgi_p   b0     b90    q270   lo_i_p vdd    vss    div2_gate
xgq_p   b90    b180   q0     lo_q_p vdd    vss    div2_gate
xgi_n   b180   b270   q90    lo_i_n vdd    vss    div2_gate
xgq_n   b270   b0     q180   lo_q_n vdd    vss    div2_gate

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
* xmn3   8/18 um drive a phase inverter, a pass NMOS, a keeper and a TSPC
*        clock gate

.ends div2_level

* ------------------------------------------------------------------------------
* Phase keeper
* ------------------------------------------------------------------------------

.subckt div2_keeper in out vdd vss
xn      out    in     vss    vss    sg13_lv_nmos w=0.5u l=0.13u ng=1
xp      out    in     vdd    vdd    sg13_lv_pmos w=1u   l=0.13u ng=1
.ends div2_keeper

* ------------------------------------------------------------------------------
* Phase inverter
* ------------------------------------------------------------------------------

.subckt div2_phase_inverter in out vdd vss
xn      out    in     vss    vss    sg13_lv_nmos w=5u   l=0.13u ng=2
xp      out    in     vdd    vdd    sg13_lv_pmos w=28u  l=0.13u ng=4

* xp  28 um, charges the 50 fF load through the pass gate
* xn  5 um, b(k) must be low before the pulse that it gates starts a quarter
*     period later, and 4 um cut that pulse short at ss_hot

.ends div2_phase_inverter

* ------------------------------------------------------------------------------
* Pass gate and pulldown
* ------------------------------------------------------------------------------

.subckt div2_gate start stop stop_n out vdd vss
xpass   out    stop   start  vdd    sg13_lv_pmos w=18u  l=0.13u ng=4
xpassn  out    stop_n start  vss    sg13_lv_nmos w=3u   l=0.13u ng=2
xpull   out    stop   vss    vss    sg13_lv_nmos w=9.8u l=0.13u ng=2

* xpassn  gated by q(k+270), which falls before b(k+90) rises, so it never
*         fights the pulldown
* xpull   9.8 um sets the duty, and a stronger pulldown shortens the pulse
*         more at ss_hot than at tt

.ends div2_gate
