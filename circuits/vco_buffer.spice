* ==============================================================================
* vco_buffer.spice    Series feed from the tank to the CML clock pair
* ==============================================================================

.subckt vco_buffer in out vdd vss

* The CML latches are clocked by the tank itself at its 0.8 V DC level, which
* gives the clock pair more gate drive at ss and 1.08 V than any inverter
* stage. The resistor only separates the tank node from the clock wiring.
xrs     in     out    vss    rppd   w=4u   l=0.5u

* xrs    about 60 ohm, 1.5 ps with the 25 fF of clock gates

.ends vco_buffer
