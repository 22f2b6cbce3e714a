* ==============================================================================
* tspc_div8.spice    Gated TSPC divide-by-eight with phase dummies
* ==============================================================================

.subckt tspc_div8 q0 q90 q180 q270 count_en div16 vdd vss

* ------------------------------------------------------------------------------
* Clock gates
* ------------------------------------------------------------------------------

* the three dummies give q90, q180 and q270 the same load as q0
xgate0  q0     count_en clk1   vdd    vss    tspc_clock_gate
xgate1  q90    count_en dummy1 vdd    vss    tspc_clock_gate
xgate2  q180   count_en dummy2 vdd    vss    tspc_clock_gate
xgate3  q270   count_en dummy3 vdd    vss    tspc_clock_gate

* ------------------------------------------------------------------------------
* Divider stages
* ------------------------------------------------------------------------------

* each stage toggles on the rising edge of its clock, the inverter restores
* the dynamic output before it clocks the next stage
xdiv1   clk1   t1     vdd    vss    tspc_toggle
xinv1   t1     clk2   vdd    vss    tspc_inv
xdiv2   clk2   t2     vdd    vss    tspc_toggle
xinv2   t2     clk3   vdd    vss    tspc_inv
xdiv3   clk3   t3     vdd    vss    tspc_toggle
xinv3   t3     t3b    vdd    vss    tspc_inv

* ------------------------------------------------------------------------------
* Output
* ------------------------------------------------------------------------------

* the TSPC nodes float once the clock stops, so count_en low holds div16 low
xout    t3b    count_en div16  vdd    vss    tspc_clock_gate

.ends tspc_div8

* ------------------------------------------------------------------------------
* Clock gate, AND of clock and enable
* ------------------------------------------------------------------------------

.subckt tspc_clock_gate clk en out vdd vss

* small on the clock pin, because the 50% node also drives two gating NANDs
xna     nand   clk    nmid   vss    sg13_lv_nmos w=1u   l=0.13u ng=1
xnb     nmid   en     vss    vss    sg13_lv_nmos w=1u   l=0.13u ng=1
xpa     nand   clk    vdd    vdd    sg13_lv_pmos w=1u   l=0.13u ng=1
xpb     nand   en     vdd    vdd    sg13_lv_pmos w=1u   l=0.13u ng=1
xmn     out    nand   vss    vss    sg13_lv_nmos w=1u   l=0.13u ng=1
xmp     out    nand   vdd    vdd    sg13_lv_pmos w=2u   l=0.13u ng=1

.ends tspc_clock_gate

* ------------------------------------------------------------------------------
* TSPC toggle flip-flop
* ------------------------------------------------------------------------------

.subckt tspc_toggle clk q vdd vss

* the three-stage TSPC inverts, so q fed back to its own input divides by two
xp1     x1     q      vdd    vdd    sg13_lv_pmos w=1u   l=0.13u ng=1
xp2     x      clk    x1     vdd    sg13_lv_pmos w=1u   l=0.13u ng=1
xn1     x      q      vss    vss    sg13_lv_nmos w=0.5u l=0.13u ng=1

xp3     y      clk    vdd    vdd    sg13_lv_pmos w=1u   l=0.13u ng=1
xn2     y      x      y1     vss    sg13_lv_nmos w=1u   l=0.13u ng=1
xn3     y1     clk    vss    vss    sg13_lv_nmos w=1u   l=0.13u ng=1

xp4     q      y      vdd    vdd    sg13_lv_pmos w=1u   l=0.13u ng=1
xn4     q      y      q1     vss    sg13_lv_nmos w=1u   l=0.13u ng=1
xn5     q1     clk    vss    vss    sg13_lv_nmos w=1u   l=0.13u ng=1

* weak keeper on q
* q floats whenever clk is low, and without a DC path the operating point
* fails at -40 C. The 1 um long feedback pair is about 20 times weaker
* than the stage that drives q.
xkin    qk     q      vss    vss    sg13_lv_nmos w=0.15u l=0.13u ng=1
xkip    qk     q      vdd    vdd    sg13_lv_pmos w=0.15u l=0.13u ng=1
xkfn    q      qk     vss    vss    sg13_lv_nmos w=0.15u l=1u    ng=1
xkfp    q      qk     vdd    vdd    sg13_lv_pmos w=0.15u l=1u    ng=1

.ends tspc_toggle

* ------------------------------------------------------------------------------
* Restoring inverter
* ------------------------------------------------------------------------------

.subckt tspc_inv in out vdd vss

xmn     out    in     vss    vss    sg13_lv_nmos w=0.5u l=0.13u ng=1
xmp     out    in     vdd    vdd    sg13_lv_pmos w=1u   l=0.13u ng=1

.ends tspc_inv
