* ==============================================================================
* tank_inductor.spice    Lumped 2 nH centre-tapped tank inductor
* ==============================================================================

* Q = 2*pi*4.90G*2n/6.16 = 10.0, series form, halves not coupled
.subckt tank_inductor tank_p tank_n ct
l_p     tank_p  mid_p   1n
r_p     mid_p   ct      3.08
l_n     tank_n  mid_n   1n
r_n     mid_n   ct      3.08
.ends tank_inductor
