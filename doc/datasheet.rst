=====================================
lerwick-lo quadrature LO on SG13G2
=====================================

.. The tables of section 4, the captions of section 5 and the list of
   section 6 are written by tools/datasheet.py from a sign-off run folder.
   Edit the text outside the generated blocks only.

1. Description
==============

lerwick-lo is a quadrature local oscillator for an IEEE 802.15.4 receiver on
IHP SG13G2. It delivers four 25% phases, 90 degrees apart, across 2.40 to
2.50 GHz into the 50 fF switch gates of a 4-path mixer, from the 1.2 V core
supply and a 40 MHz reference.

A tail-less NMOS LC VCO runs at 4.80 to 5.00 GHz from a 0.8 V local rail fed
through the inductor centre tap. An amplitude loop holds its single-ended
swing near 0.4 V peak to keep the drain at or below 1.32 V. A 3-bit MIM bank is
chosen once after enable by a binary search that counts the VCO over sixteen
against four reference periods. The varactor control pin (vtune) then tunes
within the band. A CML latch ring clocked by the tank divides it by two, and
a pass gate behind phase inverters forms each 25% phase from the falls of
two opposite 50% phases.

1.1 Block diagram
-----------------

The signal path and the search loop are shown below.

::

    vdd ──► regulator (soft start) ──vreg 0.8 V──► tank_inductor centre tap
    vref ─┴──► amp_loop ──vbias──┐
                 ▲ peak          ▼
           tank_p/tank_n ◄── vco_core (pair, AC-coupled varactors, bank) ◄── vtune, code[2:0]
                  │
          vco_buffer x2 (60 ohm series)
                  │ clk_p/clk_n
             div2_quad ──► lo_i_p lo_q_p lo_i_n lo_q_n (50 fF each)
                  │ q0 (q90, q180, q270 carry equal copies of the gate)
             tspc_div8 ──div16──► lo_search (RTL, d_cosim) ◄── ref_clk, en
                                      └──► code[2:0], count_en, done, fail

1.2 Blocks
----------

The blocks are listed below. Each analog block is one SPICE subcircuit in
``circuits/``, and the search logic is SystemVerilog in ``rtl/``.

.. list-table::
   :header-rows: 1
   :widths: 15 85

   * - Block
     - Contents
   * - regulator
     - PMOS pass device, 5-transistor OTA with NMOS input pair, soft start,
       enable
   * - amp_loop
     - peak detector biased at vref/2 against a replica at vref, error
       transconductor frozen until vreg is up, 2 pF filter on vbias
       precharged to vref, feedforward from the bank bits and vtune
   * - vco_core
     - cross-coupled pair with MIM-coupled gates and 56 ohm source
       resistors, AC-coupled varactor pair, 3-bit MIM bank, fixed MIM (the
       drawn core)
   * - tank_inductor
     - lumped 2 nH, 3.08 ohm per half, Q = 10 at 4.90 GHz
   * - vco_buffer
     - 60 ohm rppd from the tank node to the divider clock pair
   * - div2_quad
     - CML latch ring clocked by the tank, converters with a replica-biased
       second stage, keepers between complementary phases, phase inverters
       and a pass gate with a pulldown into each 50 fF load
   * - tspc_div8
     - clock gate on count_en, three TSPC stages, gate copies on the other
       phases
   * - lo_search
     - en synchroniser, start-up wait, three search steps
   * - lo_vco
     - real-number model of the VCO and the divider, with parameters from
       block AC runs at the corner

2. Pins
=======

The ports of ``lerwick_lo`` are listed below.

.. list-table::
   :header-rows: 1
   :widths: 25 12 63

   * - Port
     - Direction
     - Description
   * - vdd, vss
     - supply
     - 1.2 V core supply and ground
   * - en
     - input
     - enable, active high, asynchronous. Low resets the logic and turns
       the regulator off. It must rise at least 35 ns after vdd and vref
       are up, because vbias is precharged from vref while en is low.
   * - ref_clk
     - input
     - 40 MHz reference
   * - vref
     - input
     - 0.8 V reference for the regulator and the amplitude loop
   * - vtune
     - input
     - varactor control, 0.1 to 1.0 V, moved at most 10 V/us, held at
       vsearch (``benches/design.param``) until done is asserted
   * - lo_i_p, lo_q_p, lo_i_n, lo_q_n
     - output
     - 25% phases at 0, 90, 180 and 270 degrees
   * - code2..code0
     - output
     - bank code chosen by the search
   * - done, fail
     - output
     - search finished, search failed

3. Operating conditions
=======================

The IP is specified over the conditions below.

.. list-table::
   :header-rows: 1
   :widths: 40 15 15 15 15

   * - Condition
     - Min
     - Typ
     - Max
     - Unit
   * - Supply vdd
     - 1.08
     - 1.20
     - 1.32
     - V
   * - Temperature
     - -40
     - 27
     - 85
     - C
   * - Reference ref_clk
     - ..
     - 40
     - ..
     - MHz
   * - Reference voltage vref
     - ..
     - 0.8
     - ..
     - V
   * - Control voltage vtune
     - 0.1
     - ..
     - 1.0
     - V
   * - Slew rate of vtune
     - ..
     - ..
     - 10
     - V/us
   * - Load on each LO phase
     - ..
     - 50
     - ..
     - fF

4. Electrical characteristics
=============================

4.1 Corners
-----------

Every figure is simulated at the process, supply and temperature corners
below. Passives follow the kit's worst-case (wcs) and best-case (bcs)
resistor, capacitor and bipolar corners.

.. begin corners, generated by tools/datasheet.py

.. list-table::
   :header-rows: 1

   * - Corner
     - Process
     - vdd (V)
     - Temperature (C)
     - Passives
     - vref (V)
   * - tt
     - tt
     - 1.20
     - 27
     - typical
     - 0.8
   * - ss_hot
     - ss
     - 1.08
     - 85
     - wcs
     - 0.8
   * - ss_cold
     - ss
     - 1.08
     - -40
     - wcs
     - 0.8
   * - ff_cold
     - ff
     - 1.32
     - -40
     - bcs
     - 0.8

.. end corners

4.2 Figures
-----------

Each row of the specification is given with its least figure over the
corners (Min), its figure at tt (Typ) and its greatest figure (Max). A row
with mismatch samples gives mean minus and plus three sigma at each corner,
or every sample where each must hold. Its typical figure is then the mean at
tt. The View column says whether a figure comes from the real-number model,
from the schematic blocks with the extracted core, from the extracted core
alone, or from the logic in Icarus. The phase-noise rows are estimates.

.. begin characteristics, generated by tools/datasheet.py

The figures below come from the sign-off run at commit 6d963b4.

.. list-table::
   :header-rows: 1

   * - Row
     - Min
     - Typ (tt)
     - Max
     - Unit
     - Limit
     - View
     - Bench, commit
     - Status
   * - function_typ
     - 110.2
     - 110.2
     - 110.2
     - MHz
     - >= 0
     - schematic, extracted core
     - lo, 6d963b4
     - met
   * - function
     - 98.38
     - 110.2
     - 126.1
     - MHz
     - >= 0
     - schematic, extracted core
     - lo, 6d963b4
     - met
   * - range_low
     - 4.54
     - 4.54
     - 4.603
     - GHz
     - <= 4.8
     - schematic, extracted core
     - lo, 6d963b4
     - met
   * - range_high
     - 5.22
     - 5.22
     - 5.322
     - GHz
     - >= 5
     - schematic, extracted core
     - lo, 6d963b4
     - met
   * - startup
     - 46.04
     - 136.8
     - 205.3
     - ns
     - <= 300
     - schematic, extracted core
     - lo, 6d963b4
     - met
   * - lo_startup
     - 41.17
     - 61.95
     - 202.6
     - ns
     - <= 300
     - schematic, extracted core
     - lo, 6d963b4
     - met
   * - drain_peak
     - 1.243
     - 1.255
     - 1.305
     - V
     - <= 1.32
     - schematic, extracted core
     - lo, 6d963b4
     - met
   * - power
     - 9.727
     - 9.727
     - 9.727
     - mW
     - <= 10
     - schematic, extracted core
     - lo, 6d963b4
     - met
   * - phase_error
     - -2.21
     - 2.934
     - 9.52
     - deg
     - <= 3
     - schematic
     - quad, 6d963b4
     - missed at ss_hot
   * - duty_low
     - 21.57
     - 25.08
     - 26.23
     - \%
     - >= 23
     - schematic
     - quad, 6d963b4
     - missed at ss_hot
   * - duty_high
     - 23.51
     - 26.53
     - 28.81
     - \%
     - <= 27
     - schematic
     - quad, 6d963b4
     - missed at ss_cold
   * - push
     - not measured in this run
     - ..
     - ..
     - kHz
     - <= 300
     - ..
     - push
     - not measured in this run
   * - reg_pm
     - 53.37
     - 56.46
     - 59.25
     - deg
     - >= 50
     - schematic, extracted core
     - reg, 6d963b4
     - met
   * - amp_stability
     - 1.281
     - 1.281
     - 6.371
     - \%
     - <= 20
     - schematic, extracted core
     - amp, 6d963b4
     - met
   * - gm_margin
     - 1.604
     - 1.846
     - 2.073
     - ..
     - >= 2.5
     - extracted
     - lut, 6d963b4
     - missed at ss_hot
   * - cap_left
     - 752.9
     - 761.6
     - 768.4
     - fF
     - >= 0
     - extracted
     - lut, 6d963b4
     - met
   * - model_match
     - 0.15
     - 0.223
     - 0.298
     - \%
     - <= 0.5
     - model
     - model, 6d963b4
     - met
   * - pn
     - -114.7
     - -113.1
     - -111.2
     - dBc/Hz
     - <= -105
     - model
     - model, 6d963b4
     - met
   * - pn_stretch
     - -114.7
     - -113.1
     - -111.2
     - dBc/Hz
     - <= -108 (stretch)
     - model
     - model, 6d963b4
     - met (stretch)
   * - calmc_margin
     - 15.19
     - 30.63
     - 34.93
     - \%
     - >= 20 (stretch)
     - model
     - calmc, 6d963b4
     - missed at ff_cold (stretch)
   * - search_bench
     - 0
     - 0
     - 0
     - ..
     - <= 0
     - RTL
     - search, 6d963b4
     - met
   * - logic_reset
     - 0
     - 0
     - 0
     - ..
     - <= 0
     - RTL
     - reset, 6d963b4
     - met
   * - flow_violations
     - 0
     - 0
     - 0
     - ..
     - <= 0
     - RTL
     - flow, 6d963b4
     - met
   * - flow_setup
     - 0.8809
     - 0.8809
     - 0.8809
     - ns
     - >= 0
     - RTL
     - flow, 6d963b4
     - met
   * - flow_hold
     - 0.1259
     - 0.1259
     - 0.1259
     - ns
     - >= 0
     - RTL
     - flow, 6d963b4
     - met
   * - tune_up
     - 349.9
     - 363.7
     - 393.1
     - MHz
     - >= 200
     - schematic, extracted core
     - lo, 6d963b4
     - met
   * - tune_down
     - 305.9
     - 316.9
     - 424.6
     - MHz
     - >= 240
     - schematic, extracted core
     - lo, 6d963b4
     - met
   * - swing_hold
     - 0.282
     - 0.3341
     - 0.36
     - V
     - >= 0.3
     - schematic, extracted core
     - disturb, 6d963b4
     - missed at ss_cold
   * - toggle_division
     - 0.0012
     - 0.0097
     - 0.0547
     - \%
     - <= 1
     - schematic
     - toggle, 6d963b4
     - met
   * - calmc_cover
     - 15.19
     - 30.63
     - 34.93
     - \%
     - >= 0
     - model
     - calmc, 6d963b4
     - met
   * - toggle_lo_division
     - 0.0026
     - 0.0152
     - 0.0977
     - \%
     - <= 1
     - schematic
     - toggle, 6d963b4
     - met

.. end characteristics

The function, range and tuning figures are those of one landing of the
search. The search counts div16 over a 100 ns window, and the count is the
floor or the ceiling of f/16 x 100 ns depending on the window's phase against
the reference at enable, so the landed code depends on that phase and can lie
a code or two from the one of this run. f_low, f_high, the tuning split and
the band margin then move with the code, and the function row's Min, the
least band margin, is not a drift budget that every landing gives.

The power figure is taken after the search with vtune at vsearch. The power
rises as vtune moves toward 1.0 V, because the amplitude loop raises the
pair's bias as the varactor's loss grows, and at tt it exceeds 10 mW with
vtune at 1.0 V, where the LO lies below the band.

4.3 Row definitions
-------------------

The figure behind each row is defined below.

.. begin descriptions, generated by tools/datasheet.py

.. list-table::
   :header-rows: 1
   :widths: 20 80

   * - Row
     - Figure
   * - function_typ
     - after the search, all four LO phases at their 50 fF loads cover 2.40 to 2.50 GHz over the control range (transistors)
   * - function
     - after the search, all four LO phases at their 50 fF loads cover 2.40 to 2.50 GHz over the control range (transistors)
   * - range_low
     - after the search, the chosen code reaches 4.80 GHz at the high-capacitance end of the control range (extracted core, transistors)
   * - range_high
     - after the search, the chosen code reaches 5.00 GHz at the low-capacitance end of the control range (extracted core, transistors)
   * - startup
     - enable to 90% of the final differential tank amplitude, regulator included (transistors)
   * - lo_startup
     - enable to the first LO cycle from which all four phases swing rail to rail, self-biased buffer included (transistors)
   * - drain_peak
     - highest tank-node voltage over the whole run from enable (transistors)
   * - power
     - mean power from the 1.2 V supply after the search (transistors)
   * - phase_error
     - largest deviation of the four LO phases from 90 degree spacing, untrimmed (transistors, fixed-seed mismatch)
   * - duty_low
     - lowest duty cycle of the four LO phases (transistors, fixed-seed mismatch)
   * - duty_high
     - highest duty cycle of the four LO phases (transistors, fixed-seed mismatch)
   * - push
     - LO frequency deviation for 20 mV peak at 1 MHz on the 1.2 V rail: regulator rejection at 1 MHz times static pushing, worst over codes and the control range (transistors)
   * - reg_pm
     - regulator loop phase margin, least over its load range (transistors)
   * - amp_stability
     - tank envelope overshoot after a 5% step of vref, as a share of the step: the amplitude loop's stability, 20% standing for 50 degrees of phase margin (transistors)
   * - gm_margin
     - gm / (2/RP + go) of the cross-coupled pair with gates and drains at 0.8 V, its start-up point, RP at the lower band edge (transistors)
   * - cap_left
     - node capacitance left for bank and varactor after N fingers' Cgs + Cdb + 4Cgd and the buffer input, least of both band edges (transistors)
   * - model_match
     - largest error of the model's frequency against the transistors', over the eight band codes (model against transistors)
   * - pn
     - Leeson estimate at 5 GHz and 1 MHz offset from transistor tank loss and amplitude, excess-noise factor 4 (model)
   * - pn_stretch
     - Leeson estimate at 5 GHz and 1 MHz offset (model)
   * - calmc_margin
     - varactor margin of the code that the search lands on, each process corner and mismatch sample (model)
   * - search_bench
     - failed checks of the self-checking search bench around the model
   * - logic_reset
     - outputs left unknown after reset in Icarus
   * - flow_violations
     - routing and DRC violations after the kit's stock OpenROAD flow
   * - flow_setup
     - worst setup slack at the slow and fast corners with a 5% derate
   * - flow_hold
     - worst hold slack at the slow and fast corners with a 5% derate
   * - tune_up
     - after the search, tuning from vsearch to the low-capacitance end of the control range (transistors)
   * - tune_down
     - after the search, tuning from vsearch to the high-capacitance end of the control range (transistors)
   * - swing_hold
     - least single-ended tank swing after start-up through the search's bank switches, a 10 ns vtune move across 0.1 to 1.0 V and 50 mV steps of vreg and vdd both ways, every loop closed (transistors)
   * - toggle_division
     - deviation of div16 from a sixteenth of a 5.6 GHz tank source at 0.30 V peak, nominal run (transistors)
   * - calmc_cover
     - the code that the search lands on covers 4.80 to 5.00 GHz over the control range, each process corner and mismatch sample (model)
   * - toggle_lo_division
     - deviation of lo_i_p from half of a 5.6 GHz tank source at 0.30 V peak, nominal run (transistors)

.. end descriptions

5. Typical curves
=================

5.1 Tuning
----------

.. begin figure tuning, generated by tools/datasheet.py

.. figure:: datasheet_tuning.png

   Tuning curve of each code from the model (lines, code 000 on top) with the transistor frequency of each code at vsearch (crosses), at tt, ss_hot, ss_cold, ff_cold. The dashed lines mark the control range and the band is shaded. The model bench of the run at commit 6d963b4 made it, and the largest difference between model and transistors at vsearch is 0.30%.

.. end figure tuning

5.2 Start-up and search
-----------------------

.. begin figure startup, generated by tools/datasheet.py

.. figure:: datasheet_startup.png

   Start-up at tt from the rising edge of en (lo bench, schematic blocks with the extracted core, run at commit 6d963b4). The tank reaches 90% of its final amplitude at 136.8 ns (dashed line), and done rises at 742.7 ns with code 101. vtune is then moved to both ends of the control range.

.. end figure startup

5.3 LO phases
-------------

.. begin figure phases, generated by tools/datasheet.py

.. figure:: datasheet_phases.png

   The four LO phases at tt, each into its 50 fF load, at 2.450 GHz (quad bench, mismatch sample 1, run at commit 6d963b4). In this sample the phase error is 2.40 degrees and the duty lies between 25.23% and 26.22%.

.. end figure phases

5.4 Phase noise
---------------

.. begin figure noise, generated by tools/datasheet.py

.. figure:: datasheet_noise.png

   Leeson estimate of the phase noise against offset, F = 4, from the tank loss, loaded Q and swing that the model bench printed for its worst code (run at commit 6d963b4). It is an estimate, since ngspice has no periodic noise analysis, and it leaves out the 1/f region. At 1 MHz it gives -113.1 dBc/Hz at tt, -111.2 dBc/Hz at ss_hot, -113.7 dBc/Hz at ss_cold, -114.7 dBc/Hz at ff_cold.

.. end figure noise

5.5 Quadrature error over mismatch
----------------------------------

.. begin figure quadrature, generated by tools/datasheet.py

.. figure:: datasheet_quadrature.png

   Untrimmed phase error of each mismatch sample (quad bench, run at commit 6d963b4, 20 samples a corner). The largest sample is 6.03 degrees at tt, 7.83 degrees at ss_hot, 7.07 degrees at ss_cold and 4.87 degrees at ff_cold. The dashed line is the limit of 3 degrees, which the specification applies to mean plus three sigma.

.. end figure quadrature

5.6 Calibration margin over mismatch
------------------------------------

.. begin figure calmc, generated by tools/datasheet.py

.. figure:: datasheet_calmc.png

   Varactor margin of the code that the search lands on, for each mismatch sample of the cal-mc run on the model (run at commit 6d963b4, 20 samples a corner). The least margin is 30.1% at tt, 28.4% at ss_hot, 26.6% at ss_cold and 15.2% at ff_cold. Below 0% the landed code does not cover the band.

.. end figure calmc

5.7 Drawn core
--------------

.. figure:: vco_core_layout.png

   The drawn VCO core (pair, varactors and bank), plotted by
   ``tools/plot_layout.py`` from ``build/layout/vco_core.gds``. The pair is
   a row of four half devices in A B B A order with dummies at both ends.

6. Rows not met
===============

A row that is missed or has no figure at one of its corners is listed in
``signoff/pending`` with its best figure and the reason.

.. begin unmet, generated by tools/datasheet.py

Rows missed in this run: phase_error, duty_low, duty_high, gm_margin, swing_hold. Stretch rows missed, which gate nothing: calmc_margin. Rows not measured in this run: push.

.. end unmet
