* ==============================================================================
* div2_quad.spice    Static latch-ring divide-by-two with 25% gating
* ==============================================================================

.subckt div2_quad clk_p clk_n lo_i_p lo_q_p lo_i_n lo_q_n q0 q90 q180 q270 vdd vss

* ------------------------------------------------------------------------------
* Latch ring
* ------------------------------------------------------------------------------

* master transparent on clk_p, slave on clk_n
* the slave's inverted output closes the ring, so a and b run 90 degrees apart
xmaster clk_p  clk_n  bb     b      a      ab     vdd    vss    div2_latch
xslave  clk_n  clk_p  a      ab     b      bb     vdd    vss    div2_latch

* ------------------------------------------------------------------------------
* 50% phases
* ------------------------------------------------------------------------------

* each latch node carries exactly one inverter, so the ring stays symmetric
xq0     ab     q0     vdd    vss    div2_phase_inv
xq90    bb     q90    vdd    vss    div2_phase_inv
xq180   a      q180   vdd    vss    div2_phase_inv
xq270   b      q270   vdd    vss    div2_phase_inv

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
* Differential static latch
* ------------------------------------------------------------------------------

.subckt div2_latch clk clkb d db q qb vdd vss

* clocked write stages, q follows d while clk is high
* 2 um NMOS stacks overpower the 1 um keeper PMOS
* 6 um PMOS stacks match the NMOS write delay, because the pulse width
* of each LO phase is set by the rise of one latch node against the fall
* of the next (about 1.1% duty per um at tt)
xwn1    q      db     wn1    vss    sg13_lv_nmos w=2u   l=0.13u ng=1
xwn2    wn1    clk    vss    vss    sg13_lv_nmos w=2u   l=0.13u ng=1
xwp1    q      db     wp1    vdd    sg13_lv_pmos w=6u   l=0.13u ng=1
xwp2    wp1    clkb   vdd    vdd    sg13_lv_pmos w=6u   l=0.13u ng=1

xwn3    qb     d      wn3    vss    sg13_lv_nmos w=2u   l=0.13u ng=1
xwn4    wn3    clk    vss    vss    sg13_lv_nmos w=2u   l=0.13u ng=1
xwp3    qb     d      wp3    vdd    sg13_lv_pmos w=6u   l=0.13u ng=1
xwp4    wp3    clkb   vdd    vdd    sg13_lv_pmos w=6u   l=0.13u ng=1

* keeper, always on
* kept weak because every write must flip it within one clock half period
xkn1    q      qb     vss    vss    sg13_lv_nmos w=0.5u l=0.13u ng=1
xkp1    q      qb     vdd    vdd    sg13_lv_pmos w=1u   l=0.13u ng=1
xkn2    qb     q      vss    vss    sg13_lv_nmos w=0.5u l=0.13u ng=1
xkp2    qb     q      vdd    vdd    sg13_lv_pmos w=1u   l=0.13u ng=1

.ends div2_latch

* ------------------------------------------------------------------------------
* Phase inverter
* ------------------------------------------------------------------------------

.subckt div2_phase_inv in out vdd vss

* drives two gating pins and one TSPC clock gate, about 20 fF
xmn     out    in     vss    vss    sg13_lv_nmos w=1.5u l=0.13u ng=1
xmp     out    in     vdd    vdd    sg13_lv_pmos w=3u   l=0.13u ng=1

.ends div2_phase_inv

* ------------------------------------------------------------------------------
* Gating NAND and 50 fF driver
* ------------------------------------------------------------------------------

.subckt div2_gate a b out vdd vss

* NAND of two adjacent 50% phases
* pin a sits next to the output, so its rising edge starts the pulse quickly
xna     nand   a      nmid   vss    sg13_lv_nmos w=2u   l=0.13u ng=1
xnb     nmid   b      vss    vss    sg13_lv_nmos w=2u   l=0.13u ng=1
xpa     nand   a      vdd    vdd    sg13_lv_pmos w=2u   l=0.13u ng=1
xpb     nand   b      vdd    vdd    sg13_lv_pmos w=2u   l=0.13u ng=1

* driver into 50 fF
* at 3/6 um the edges take about 95 ps at tt, so the pulses are triangular
* and peak near 0.97 V
xdn     out    nand   vss    vss    sg13_lv_nmos w=3u   l=0.13u ng=2
xdp     out    nand   vdd    vdd    sg13_lv_pmos w=6u   l=0.13u ng=2

.ends div2_gate
