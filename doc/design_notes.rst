=======================
lerwick-lo design notes
=======================

Each design failure met while building lerwick-lo is kept here with its
cause and fix, in the order in which it was met.

1. Core and tank
================

1.1 Amplitude has a hard onset
------------------------------

With a fixed gate bias the tank swing was either zero or limited by triode
at 0.65 to 0.78 V peak. At tt, code 4, a bias of 0.45 V let a 0.4 V start
decay and 0.50 V grew it to 0.67 V. The cause is the tail-less pair itself.
A square-law device cut off for part of the cycle has a large-signal Gm that
rises with the swing, so no fixed bias holds 0.4 V. The amplitude loop must
therefore stabilise an amplitude that is unstable open loop, and its
crossover must sit above the envelope growth rate of the tank (a few
nanoseconds for 10% excess Gm). The core was kept, and the loop is designed
to this.

1.2 Noise current read through a sense resistor
-----------------------------------------------

The first ``.noise`` run of the tank read the current through a 1 ohm
resistor, whose own 4kT/R noise (1.7e-20 A^2/Hz) hid the tank's. The kick
bench now shorts the tank through a 0 V source read by a noiseless
transresistance and gives 1.44e-22 A^2/Hz at the start-up bias (tt), that
is 2.7 uA rms for 10 ps steps.

2. Benches
==========

2.1 Loop variables lost after an AC analysis
--------------------------------------------

In the lut bench, vectors made with ``let`` before an ``ac`` run were not
found after it, because each analysis makes a new current plot. The C-V
sweep now loops with ``foreach`` over shell variables.

3. Search logic
===============

3.1 Flops missed the reset at time zero
---------------------------------------

d_cosim drives its inputs to 0 at the start, before every flop waits for an
edge, so part of the logic stayed unknown. With div16 stuck low the search
then reported done with code 000. The cosimulation wrapper holds en unknown
for the first picosecond, so every flop sees a real falling edge, and an
unknown acknowledge takes the fail branch.

3.2 One flag could not tell a dead VCO
--------------------------------------

A stuck div16 never clocks its own domain, so a single compare flag reads
the same for "clear the bit" and "no oscillation". Two single-bit flags
cross back: keep (count of 31 or more) and an acknowledge that toggles at
the close of every window that counted 16 or more. A step without an
acknowledge raises fail.

3.3 A slow bridge edge counted twice
------------------------------------

An adc_bridge with a gap between its thresholds passes an edge through x,
and 0 to x to 1 counts as two rising edges in Verilog. The wrapper maps x and
z to 0 and the decks use equal thresholds.
