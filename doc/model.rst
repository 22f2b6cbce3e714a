=============================
lerwick-lo real-number model
=============================

1. Design
=========

The model ``lo_vco`` (model/lo_vco.sv) describes the VCO and the LO divider
for Icarus (``iverilog -g2012``). The tank frequency is

    (2 pi f)^2 = 2 / (L C) - (R/L)^2,    R/L = 2 pi 4.9 GHz / Q

which is the resonance of the inductor's series R and L across C/2. L and Q
are those of the lumped tank inductor, with Q given at 4.9 GHz, and C is the
capacitance of one tank node in the differential mode:

    C = c_fixed + c_load + sum of c_bit over the set code bits
        + H[varactor](vtune, A) + H[pair](A)

H[x] is the first-harmonic capacitance of a small-signal C-V curve over one
cycle of the node voltage

    v = s + A cos(theta) + Re(V2 exp(j 2 theta))

that is the cos(theta) part of the charge divided by A:

    H = (1 / (pi A)) integral of C(v) (-dv/dtheta) sin(theta) dtheta

With V2 = 0 this is the curve weighted by 2 sin^2(theta), so a constant C
gives itself and the odd part of a C-V curve cancels. The pair is taken
about s = 0 with V2 = 0. The varactor channel node is held at 0 V on
average by its rppd resistor, so the coupler takes a DC offset and the
branch swings about a shifted tank voltage s. The model finds s by
bisection, such that the channel voltage averages to zero over the cycle.

V2 is the common-mode second harmonic of the tank nodes. The pair's
even-order drain current and the varactor branch's own second-harmonic
current flow into both nodes alike, so they see the tank's common-mode
impedance Zcm (the inductor halves to the regulator output and every node
capacitance to vss):

    V2 = -Zcm(2 f) (I_pair + I_var)
    I_pair = (1 / pi) integral of i_d(A cos(theta)) cos(2 theta) dtheta
    I_var  = j (2 w A / pi) integral of C(s + A cos(theta)) sin^2(theta) cos(theta) dtheta

i_d is the pair's DC drain current of one node at the differential tank
voltage, and w = 2 pi f. The model first reduces each varactor row with
V2 = 0, takes f and Zcm(2 f) from that, and then reduces the row again with
V2. A second pass is not made, because the 0.4% shift of f changes Zcm(2 f)
by about 1%, which moves f by only about 0.005%.

The divider outputs follow from f. Each quarter LO period (half a VCO
period) exactly one of the four phases is high, in the order lo_i_p, lo_q_p,
lo_i_n, lo_q_n, and div16 toggles every sixteen quarters, so it runs at
f/16. With en low every output is held low and f_vco reads 0.

2. Ports
========

The ports are listed below.

.. list-table::
   :header-rows: 1

   * - Port
     - Direction
     - Description
   * - en
     - input
     - oscillator and divider enable, active high
   * - code[2:0]
     - input
     - bank code, unknown while en is high is a fatal error
   * - vtune
     - input (real)
     - varactor control in V, inside the varactor_c rows
   * - f_vco
     - output (real)
     - tank frequency in Hz, 0 while en is low
   * - div16
     - output
     - f_vco/16
   * - lo_i_p, lo_q_p, lo_i_n, lo_q_n
     - output
     - 25% phases at f_vco/2, a quarter LO period apart

3. Parameters
=============

The parameters are read at time zero from the file named by the plusarg
``+vco_params=FILE``. Each line holds a name and its values, and ``#``
starts a comment. A missing file or plusarg, an unknown or repeated name, a
missing name, a wrong count, a value that is not a number and a grid that
does not rise all stop the run with ``$fatal``. The names are given in the
table below. Every capacitance is per tank node and in F.

.. list-table::
   :header-rows: 1

   * - Name
     - Values
     - Source
   * - inductance
     - 1, H
     - 2 l_p of circuits/tank_inductor.spice
   * - inductor_q
     - 1
     - 2 pi 4.9 GHz L / (2 r_p) of the same file
   * - c_fixed
     - 1
     - AC run of the extracted core at rest (code 0, vsearch, gates and
       varactor channels held at their DC points), less the varactor branch
       at rest
   * - c_load
     - 1
     - AC run of the two buffers with their clock load and the amplitude
       loop's detector
   * - c_bit
     - 3, bit 0 first
     - AC runs of the extracted core with one bit set, less code 0
   * - swing
     - 8, V peak
     - transistor transient (model bench) or the loop's set point of 0.40 V
       (cal-mc)
   * - pair_v, pair_c
     - grid and curve
     - AC runs of the extracted core with the tank nodes held at 0.8 V +- v
       and the gates at vbias -+ k v (k is the gate coupling ratio from the
       rest run), as the change from rest
   * - varactor_v
     - grid
     - tank voltage about its DC level, shared by the two rows below
   * - varactor_c
     - vtune, then the curve
     - branch C = Cc (1 - H) from AC runs of the extracted varactor branch
       with its channel held at each voltage, one row per vtune
   * - varactor_u
     - vtune, then the curve
     - channel voltage at each tank voltage, the integral of 1/H
   * - pair_i
     - curve on pair_v, A
     - DC operating points of the same pair runs, the current into one
       drain (node p at +v and node n at -v, averaged)
   * - common_f
     - grid, Hz
     - 7.5 to 12.5 GHz in 0.25 GHz steps
   * - common_r, common_x
     - code, then R or X in ohm at each common_f point
     - AC run of the tank in common mode, 1 A into each node: regulator
       (en high), inductor, extracted core at rest (vbias, vsearch and the
       code), both buffers with their clock load and the amplitude loop's
       detector

The varactor branch is cut from the extracted core as the elements that
touch var_p or var_n, with every other node they reach tied to vss. This
keeps the 1225 AC points of a corner near 6 CPU-s. Inner nodes are held at
their DC points through 1 kH, which is open at the 4.9 GHz test frequency.
No transistor frequency is used to fit any parameter. The transistor run
gives only the swing of each code and the mean vbias at which the block
runs are made.

4. Benches
==========

4.1 Model bench
---------------

benches/model.py runs at each corner. It first runs one transistor VCO
transient (benches/model/vco.sp): regulator, amplitude loop, extracted core,
inductor and both buffers, with vdd and vref ramped from zero before en and
vtune at vsearch. vtune is fed through 1 kohm and held by a 40 um by 40 um
MIM at the pin, as a loop filter's shunt capacitor would hold it. The block
runs hold vtune with a source, and fed through 1 kohm alone the pin carries
the varactors' second harmonic, which lowered the transistors' code 0 by
0.13%. en rises at 40 ns and the start-up noise ends 150 ns later. Code 0
is read over 290 to 300 ns, once the tank at ss_cold has settled, and each
later code over the last 10 ns of a 20 ns hold after its bank switch. The divider's
clock pair is stood in for by a 4 um by 4 um MIM on each buffer output,
because the toggling divider doubled the CPU time. The AC load deck uses the
same stand-in, and the real divider's load is printed beside it
(c_load_divider_ff). The block AC runs then give the parameter file, and the
model runs in Icarus at each code at vsearch and over vtune from 0 to 1.2 V.

model.freq_error_pct is the largest |f_model - f_transistor| / f_transistor
over the eight codes. model.pn_dbc is the worst over the codes of

    L = 10 log10((2 F k T / Ps) (f0 / (2 QL df))^2)

with f0 = 5 GHz, df = 1 MHz and F = 4. Ps = (2 A)^2 / (2 RP) is the power of
the differential swing 2A across the differential RP, and QL = RP / (2 pi f
Lp), with Lp = L (1 + (R / (2 pi f L))^2) at the model's frequency. RP comes from an AC run of the whole tank (inductor, core with the pair
held off, buffers, detector) at the model's frequency of each code. The
oscillating pair's own conductance is not in RP. The figure is an estimate,
because ngspice has no periodic noise analysis.

4.2 Cal-mc bench
----------------

benches/calmc.py runs at each corner and mismatch sample. It runs the block
AC runs on coarser grids (vtune in 0.1 V steps, 50 mV in the tank voltage),
takes the amplitude loop's set point of 0.40 V as every code's swing and a
pair bias of 0.60 V, and runs rtl/lo_search.sv on the model
(model/calmc_top.sv, 40 MHz reference, vtune at vsearch). It prints
calmc.margin_min_pct, the least of (f_max - 5.00 GHz) and (4.80 GHz - f_min)
as a share of the landed code's range, with f_max and f_min the model's
frequencies at vtune 0.1 and 1.0 V. A search that fails prints -100.

5. Results
==========

The results below come from the clean-clone CI run of commit 6d963b4, one
run of the model bench at each corner on the extracted core. The row
model_match is met at every corner.

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - ss_hot
     - ss_cold
     - ff_cold
     - Limit
   * - model.freq_error_pct
     - 0.223
     - 0.150
     - 0.222
     - 0.298
     - at most 0.5
   * - model.pn_dbc
     - -113.14
     - -111.20
     - -113.66
     - -114.68
     - at most -105
   * - model bench CPU time (s)
     - 256
     - 246
     - 230
     - 265
     - about 300

The worst code is code 7 at every corner. The signed error of each code,
(f_model - f_transistor) / f_transistor in %, read from the frequencies that
the bench printed to 0.1 MHz, is given in the table below.

.. list-table::
   :header-rows: 1

   * - Code
     - tt
     - ss_hot
     - ss_cold
     - ff_cold
   * - 0
     - -0.07
     - -0.07
     - -0.10
     - -0.11
   * - 1
     - -0.09
     - -0.03
     - -0.09
     - -0.18
   * - 2
     - -0.10
     - -0.02
     - -0.10
     - -0.16
   * - 3
     - -0.15
     - -0.09
     - -0.16
     - -0.21
   * - 4
     - -0.10
     - -0.02
     - -0.10
     - -0.18
   * - 5
     - -0.10
     - -0.04
     - -0.10
     - -0.17
   * - 6
     - -0.16
     - -0.09
     - -0.16
     - -0.23
   * - 7
     - -0.22
     - -0.15
     - -0.22
     - -0.30

.. figure:: model_tuning.png

   Tuning curve of each code from the model (lines) with the transistors'
   frequency of each code at vsearch (crosses), written by
   tools/plot_model.py from the model bench of the CI run of commit
   6d963b4.

5.1 Residual
------------

The model still reads low at every code and corner, by up to 0.30%, and the
error grows with the bank code. Two effects are not in the model. The
vtune pin carried about 7 mV of second harmonic in a transistor run at tt
(note 8.7), which the block runs do not see because they hold vtune with a
source, and the bank switches' junctions are taken at rest. Design notes 8.4 and 8.7 give
the runs that found the common-mode term.

5.2 Calibration Monte Carlo
---------------------------

The signoff command of ``make cal-mc`` ran 100 fixed-seed mismatch samples
at each corner at commit 6c558c2 on two cores, with the common-mode term of section 1 in the model. Every
one of the 400 samples landed on a code that covers 4.80 to 5.00 GHz. The
table below gives the margin of the landed code.

.. list-table::
   :header-rows: 1

   * - Corner
     - Landed
     - Codes
     - Least margin
     - Median
     - Greatest
     - Below 20%
   * - tt
     - 100 of 100
     - 4
     - 29.7%
     - 30.5%
     - 31.4%
     - 0
   * - ss_hot
     - 100 of 100
     - 1 to 3
     - 18.6%
     - 28.8%
     - 32.3%
     - 4
   * - ss_cold
     - 100 of 100
     - 2, 3
     - 26.4%
     - 34.1%
     - 35.1%
     - 0
   * - ff_cold
     - 100 of 100
     - 4 to 6
     - 15.2%
     - 21.3%
     - 27.9%
     - 7

The stretch row's 20% is missed by 11 samples. At ss_hot they are samples
32, 54, 94 and 98, which land on code 1 (18.6 to 18.9%), and at ff_cold
samples 3, 16, 19, 36, 60, 73 and 93, which land on code 4 (15.2 to
15.4%). No sample failed to land. The histogram is doc/calmc_margin.png,
written by tools/plot_model.py. The run took 25.5 CPU-minutes of user time.

.. figure:: calmc_margin.png

   Margin of the landed code over 100 mismatch samples a corner (make
   cal-mc, commit 6c558c2).
