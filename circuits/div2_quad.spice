* ==============================================================================
* div2_quad.spice    CML divide-by-two with 25% CMOS gating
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
* CML to CMOS
* ------------------------------------------------------------------------------

xcv0    m_p    q0     vdd    vss    div2_level
xcv90   s_p    q90    vdd    vss    div2_level
xcv180  m_n    q180   vdd    vss    div2_level
xcv270  s_n    q270   vdd    vss    div2_level

* ------------------------------------------------------------------------------
* 25% gating and drivers
* ------------------------------------------------------------------------------

* lo_k = q(k) and q(k-90); pin a takes the rising edge, pin b the falling edge
* every 50% node drives one pin a and one pin b
xgi_p   q0     q270   lo_i_p vdd    vss    div2_gate
xgq_p   q90    q0     lo_q_p vdd    vss    div2_gate
xgi_n   q180   q90    lo_i_n vdd    vss    div2_gate
xgq_n   q270   q180   lo_q_n vdd    vss    div2_gate

.ends div2_quad

* ------------------------------------------------------------------------------
* Tail-less CML latch
* ------------------------------------------------------------------------------

.subckt div2_cml_latch clk clkb d_p d_n q_p q_n vdd vss

* resistor loads
* xrl_n is 1.3% longer, a few mV of offset, so that a run without mismatch
* leaves the symmetric state at power-up instead of toggling in common mode.
xrl_p   vdd    q_p    vss    rppd   w=1u   l=3.8u
xrl_n   vdd    q_n    vss    rppd   w=1u   l=3.85u

* sample pair, on while clk is high
xs_p    q_n    d_p    tail_s vss    sg13_lv_nmos w=4u   l=0.13u ng=2
xs_n    q_p    d_n    tail_s vss    sg13_lv_nmos w=4u   l=0.13u ng=2
xcs     tail_s clk    vss    vss    sg13_lv_nmos w=6u   l=0.13u ng=3

* hold pair, on while clkb is high
xh_p    q_n    q_p    tail_h vss    sg13_lv_nmos w=4u   l=0.13u ng=2
xh_n    q_p    q_n    tail_h vss    sg13_lv_nmos w=4u   l=0.13u ng=2
xch     tail_h clkb   vss    vss    sg13_lv_nmos w=6u   l=0.13u ng=3

* xrl    1 kohm, about 0.4 V swing at ss and 1.08 V
* xs, xh 4 um, about 25 uA/um at ss_cold with the tail near 0.2 V
* xcs    6 um, keeps the tail low while the tank is at its 1.1 V peak

.ends div2_cml_latch

* ------------------------------------------------------------------------------
* CML to CMOS converter
* ------------------------------------------------------------------------------

.subckt div2_level in out vdd vss

* NMOS on the CML level, PMOS AC-coupled and self-biased
xmn1    mid    in     vss    vss    sg13_lv_nmos w=3u   l=0.13u ng=1
xcc     in     pgate  cap_cmim w=6.32u l=6.32u
xmp1    mid    pgate  vdd    vdd    sg13_lv_pmos w=9u   l=0.13u ng=3
xrf     mid    pgate  vss    rppd   w=0.5u l=38u

* xmn1   3 um, about 6 fF on the latch node
* xmp1   9 um, mid swings about 0.01 to 0.93 V at ss_cold and 2.8 GHz
* xrf    20 kohm, high-pass corner far below 2.4 GHz

* second inverter AC-coupled and self-biased at its own trip point, so the
* 50% phase keeps its duty whatever the DC level of mid
xcc2    mid    gate2  cap_cmim w=6.32u l=6.32u
xmn2    out    gate2  vss    vss    sg13_lv_nmos w=5u   l=0.13u ng=2
xmp2    out    gate2  vdd    vdd    sg13_lv_pmos w=10u  l=0.13u ng=4
xrf2    out    gate2  vss    rppd   w=0.5u l=38u

* xmn2   5/10 um drive two gating pins and one TSPC clock gate

.ends div2_level

* ------------------------------------------------------------------------------
* Gating NAND and 50 fF driver
* ------------------------------------------------------------------------------

.subckt div2_gate a b out vdd vss

* pin a sits next to the output, so its rising edge starts the pulse quickly
xna     nand   a      nmid   vss    sg13_lv_nmos w=3u   l=0.13u ng=1
xnb     nmid   b      vss    vss    sg13_lv_nmos w=3u   l=0.13u ng=1
xpa     nand   a      vdd    vdd    sg13_lv_pmos w=2u   l=0.13u ng=1
xpb     nand   b      vdd    vdd    sg13_lv_pmos w=2u   l=0.13u ng=1

xdn     out    nand   vss    vss    sg13_lv_nmos w=4u   l=0.13u ng=2
xdp     out    nand   vdd    vdd    sg13_lv_pmos w=8u   l=0.13u ng=2

* xna/xpb set the pulse width by the NAND's fall against its rise, so the
* LO duty follows the corner

.ends div2_gate
