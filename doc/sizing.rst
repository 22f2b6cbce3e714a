=========================
lerwick-lo core sizing
=========================

1. Method
=========

The cross-coupled pair is sized by the gm/ID method, after the voltage-biased
VCO of "Limits for Low Supply Voltage Operation of a 5 GHz VCO to Drive a
4-Path Mixer" (Siniscalchi, Galup-Montoro, Bourdel, Silveira), section II.
The lut bench runs one sg13_lv_nmos finger of the pair (2 um by 0.13 um)
through DC and AC sweeps at the corner, builds the table of gm/ID, go/ID and
the per-finger Cgs, Cdb and Cgd, reads the finger count N and the source
resistor from the core's netlist, and prints the two sizing conditions of
the specification. The start-up point has the gates and drains at 0.8 V,
because vbias is precharged to vref while en is low. When en rises, the
amplitude loop takes about 0.2 vdd off that precharge, so the pair really
starts from 0.55 to 0.65 V, close to its settled bias, and the ratio there
is lower than the one printed.

The figures below come from the lut bench on the schematic (run of
2026-12-25, ``signoff sim signoff/lerwick_lo.toml lut``), at tt and at the
worst corner for gm, ss_hot.

2. Tank
=======

The 2 nH inductor has 3.08 ohm in series per half, so Q is 10 at 4.90 GHz.
Its parallel form is Lp = L(1 + 1/Q^2) = 2.02 nH, and the parallel
resistance at the low band edge is RP = 590.6 ohm (differential). Each node
needs C = 2/(w^2 Lp), that is 1089 fF at 4.80 GHz and 1003 fF at 5.00 GHz.

3. Transconductance
===================

The condition is Gm >= 2.5 (2/RP + go), with 2/RP = 3.39 mS. The finger
figures at the start-up point are listed below.

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - ss_hot
   * - gm/ID of one finger (1/V)
     - 5.42
     - 5.41
   * - gm of 28 fingers (mS)
     - 30.5
     - 23.6
   * - go of 28 fingers (mS)
     - 1.52
     - 1.21
   * - bare ratio gm / (2/RP + go)
     - 6.2
     - 5.1
   * - Gm of one side with its 56 ohm source resistor (mS)
     - 8.15
     - 7.13
   * - go of one side with its source resistor (mS)
     - 0.43
     - 0.40
   * - degenerated ratio (``lut.gm_ratio``)
     - 2.14
     - 1.88
   * - source voltage (V)
     - 0.12
     - 0.11
   * - start-up current of the pair (mA)
     - 4.35
     - 3.66

The bare pair met the condition with 14 fingers (2.9 at ss_hot), but its swing has a
hard onset and the amplitude loop cannot hold 0.4 V (design note 1.1). The
degenerated pair follows vbias smoothly. Its Gm is bounded by the source
resistor and the body effect, so more fingers raise the ratio only slowly,
and a smaller resistor raises the amplitude fold above the set point. The
ratio of 1.88 at ss_hot is below the 2.5 of the specification and stands in
``signoff/pending``. Start-up at each corner is shown by ``lo.startup_ns``
in the whole-circuit run.

4. Capacitance
==============

Each finger adds Cgs + Cdb + 4 Cgd to a tank node, the Miller factor of 4
standing for the cross-coupled gate. At tt these are 2.20, 0.70 and 1.23 fF,
so the pair takes 28 x 7.82 = 218.9 fF and the buffer input 12.8 fF. The
capacitance left for bank, varactor, fixed MIM and wiring is
1003 - 218.9 - 12.8 = 771.9 fF at 5.00 GHz (``lut.c_left_ff``), and is
least at ff_cold with 763 fF.

The varactor branch is a 2 pF MIM in series with an NMOS of 48 fingers on
vtune, whose channel sits at vss through rppd. Weighted by sin^2 over a
cycle of the 0.4 V swing, the branch gives 213 fF at vtune = 0.1 V, 424 fF at
vsearch = 0.50 V and 516 fF at 1.0 V at tt. From that split the lut bench
estimates 547 MHz of tuning up and 218 MHz down from vsearch. The
whole-circuit run at tt measured 459 MHz up and 253 MHz down after the
search, so vsearch stays at 0.50 V, where both exceed the 200 and 240 MHz
that a one-count error of the search needs.
