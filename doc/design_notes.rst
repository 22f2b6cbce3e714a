=======================
lerwick-lo design notes
=======================

Each design failure met while building lerwick-lo is kept here with its
cause and fix, in the order in which it was met.

1. Core and tank
================

1.1 Amplitude has a hard onset
------------------------------

With a fixed gate bias the tank swing was either zero or limited at 0.68 to
0.83 V peak (tt, code 4, vbias ramped down from 0.75 V, the swing collapsed
below 0.52 V). Closed round the amplitude loop the envelope then cycled
between zero and 0.73 V peak every 100 ns, with the drain at 1.63 V. The
cause is the bare pair at its onset. It reaches the loss there in moderate
inversion, where a device cut off for part of the cycle has a large-signal
Gm that rises with the swing, so no bias holds 0.4 V. A wider pair with a
smaller gate coupling (0.5 of the swing) moved the fold only to 0.65 V.

The fix is a 56 ohm rppd in each source. The degenerated device is close to
a linear rectifier, whose large-signal Gm falls as the swing grows, and the
swing now follows vbias continuously. The pair grew from 14 to 28 fingers,
and the fixed MIM shrank by the pair's extra capacitance. At tt the loop
now settles without cycling. The cost is start-up margin. The degenerated
Gm is 2.1 times the loss at tt and 1.9 at ss_hot against the 2.5 of the
sizing rule. With 42 fingers and 36 ohm the rule held (2.7 at ss_hot), but
the fold rose to about 0.45 V, above the set point.

1.2 A lower set point reached the fold
--------------------------------------

With a replica equal to the detector pair the loop settled at 0.47 V peak
at tt, with the drain at 1.31 V. The detector conducts in short pulses at
the peaks, so its Vgs there is above the DC Vgs of the replica. A replica of
a quarter of the detector's width lowered the set point onto the fold of
the degenerated pair (about 0.35 V), and the envelope cycled again. With
one replica device of half the width the loop settles at 0.45 V peak, and
the drain stays at 1.28 V.

1.3 Amplitude loop underdamped
------------------------------

With 1 pF on vbias the envelope overshot a 5% step of the loop's own vref by
43% (amp bench, tt). The loop's crossover, near 40 MHz, sat above the pole
of the pair's gate coupling (15 kohm with about 400 fF, 26 MHz). The vbias
capacitor is now 3 pF, which gives 8.5% overshoot. A 5 pF capacitor gave
6.8% but had not settled from start-up by the time of the step.

1.4 Type-0 amplitude loop drifted with the corner
-------------------------------------------------

The first loop pulled vbias down through 50 kohm from vreg. Its low DC gain
left 12 to 67 mV of error, so the settled swing ran from 0.41 V at ss_hot to
0.50 V at ff_cold, and a vref step still overshot by 14 to 35% (amp bench,
scratch runs at the four corners). The loop is now an integrator. A
push-pull transconductor, with split 2 uA tails and 50 kohm between the
sources, drives 2 pF to vss. The push mirror runs from vdd, because from
vreg it had 0.1 V left at ss_cold and its drain junction clamped vbias. The
capacitor goes to vss, because tied to vreg it dragged vbias up with the
rail ramp and the swing reached 0.58 V at ff_cold. While en is low, vbias is
precharged to 0.5 V from a tap of the vref divider, so the loop always
starts below its settled value (0.56 to 0.70 V) and never slews down
through the fold. A precharge of 0.56 V let the loop wind up during the
ramp (drain 1.38 V at ff_cold), and 0.4 V started ss_cold only after
279 ns. In the scratch runs the overshoot is 1.5 to 11.6% and the drain
peak 1.255 to 1.313 V over the corners.

1.5 Noise current read through a sense resistor
-----------------------------------------------

The first ``.noise`` run of the tank read the current through a 1 ohm
resistor, whose own 4kT/R noise (1.7e-20 A^2/Hz) hid the tank's. The kick
bench now shorts the tank through a 0 V source read by a noiseless
transresistance and gave 1.44e-22 A^2/Hz at the start-up bias of the bare
pair (tt).

1.6 Amplitude characteristic nearly flat at the set point
---------------------------------------------------------

The core was driven by a 5 GHz sine of fixed amplitude on both tank nodes
at a fixed vbias (tt, code 4, vtune 0.5 V), and the in-phase node current
gave the pair's large-signal conductance against the amplitude. With 28
fingers at 56 ohm the loop settles at vbias 0.61 V, where the small-signal
Gm is only 1.17 times the loss and 0.88 times at 0.45 V of swing. The
swing then moves by about 0.12 V for a 10% change of loss, and a bank
switch that raises the loss by 20% leaves the tank below its start point.
Larger gate couplers and 56 fingers raised the margin to 1.27 only. With
56 fingers at 28 ohm the set point falls near threshold, and the
conductance rises with the amplitude there (a fold). Not fixed.

1.7 Whole-tank loss above the inductor's
----------------------------------------

An AC run of the whole tank at 4.80 GHz with the pair held off gave an RP
of 464 to 475 ohm over the corners, against 590.6 ohm for the inductor
alone (lut bench, schematic). The two buffer inputs take about 0.16 mS of
the 2.1 mS differential loss, and the varactor bias resistors, now 5 kohm,
about 0.06 mS. With 56 fingers at 56 ohm the degenerated Gm reaches about
9.9 mS at a 1.1 V gate bias, short of the 11.5 mS that 2.5 times the loss
needs. At the 0.5 V precharge that the pair really starts from, the ratio is
0.83 at tt (lut bench, drawn core). Not fixed.

1.8 Precharge lost to the power-up
----------------------------------

In a disturb run at tt with a replica-finger precharge, vdd ramped over
10 ns and en rose at 15 ns, and the single replica finger (about 40 uA)
charged the 2 pF on vbias to only 0.2 V before en. The tank then waited for
the integrator until 140 ns. Four replica fingers (about 160 uA) and en
20 ns after the ramp removed the wait. That precharge was not kept (note
1.9).

1.9 Integrator wound up during the rail ramp
--------------------------------------------

With the detector and replica drains moved to vreg, the replica follower
(gate at vref) conducted before the detector (gates at vref/2) while vreg
ramped, so the loop pushed vbias from the 0.71 V precharge to 0.88 V and the
swing reached 0.67 V (drain 1.566 V, amp bench, tt). vbias then fell at
about 1 mV/ns, because the transconductor's current is its gm times the
error whatever its tail. In the disturb bench the swing followed each vtune
and rail step with 0.6 V peaks and dips to 0.04 V, a relaxation cycle of the
loop round the steep characteristic of note 1.6. The replica precharge and
the drains on vreg were left out of the design, and the row swing_hold is
open.

1.10 Precharge lost after a power-up
------------------------------------

In the disturb bench, which ramps vdd from zero before en, vbias was at
0.10 V instead of 0.5 V when en rose (tt, 920 ns record, 10.3 CPU-minutes).
The 200 kohm divider tap charges the 2 pF filter and the pair's gate network
through the NMOS switch with a time constant of about 130 ns, and the amp
bench never showed it because it holds vdd from time zero. The loop then
slewed vbias up at 1.8 mV/ns, the tank started 290 ns after en, and
swing_min_v read 0 with the drain at 1.380 V. The same wait sets the lo
bench's start-up at tt (336 ns). A PMOS switch that precharges vbias to
vref settles within a few ns of power-up (note 1.15). Not in the design.

1.11 Less degeneration brings the fold back
-------------------------------------------

A describing-function run (core, inductor and buffers driven by a 5 GHz
sine of fixed amplitude at fixed vbias, tt, code 4, vtune 0.5 V) gives the
pair's Gm as a multiple of the tank loss (1.95 mS).

.. list-table::
   :header-rows: 1

   * - Pair
     - vbias (V)
     - Gm at 0.02 V
     - Gm at 0.3 V
     - Gm at 0.5 V
   * - 28 fingers, 56 ohm
     - 0.60
     - 1.04
     - 1.01
     - 0.90
   * - 28 fingers, 28 ohm
     - 0.55
     - 1.07
     - 1.08
     - 1.05
   * - 28 fingers, 20 ohm
     - 0.50
     - 0.83
     - 0.91
     - 0.97
   * - 56 fingers, 56 ohm
     - 0.50
     - 1.10
     - 1.10
     - 1.10

With 28 ohm the curve is flat at the bias that gives 0.45 V, and with 20 ohm
Gm rises with the swing. 32 fingers at 28 ohm with vbias precharged to vdd
met gm_margin at every corner (lut: 2.56 at ss_hot, 2.79 at tt, 2.87 at
ss_cold, 2.58 at ff_cold), but in the disturb bench at tt the loop could
not hold any swing between 0 and 0.6 V. vbias cycled between 0.50 and
0.64 V and the swing between 0 and 0.70 V every 80 ns, so swing_min_v was 0
and the drain reached 1.539 V. A 1 pF filter with a 5 kohm zero resistor
gave the same cycle (1.526 V). The core keeps 28 fingers at 56 ohm, whose Gm
falls with the swing at the set point.

1.12 vtune moves change the tank loss by about 30%
--------------------------------------------------

A higher vtune adds varactor capacitance, so the frequency falls and the
inductor's parallel resistance with it. In the disturb bench at tt the
swing dipped after every upward vtune move and rose after the downward
one. A loop four times faster (8 uA tails, 12.5 kohm, 8 uA detector load)
still dipped to 0.166 V, because the pair's gate network delays every vbias
move by about 6 ns while the envelope follows a loss step within 2 ns. A
capacitor from vtune onto vbias moves the gate bias with vtune at once.
With 280 fF the least swing at tt was 0.279 V and the drain reached
1.345 V, and 450 fF overcorrected the downward move (0.204 V). With 360 fF
and the gate resistors halved to 7.5 kohm the disturb bench met swing_hold
at tt (0.319 V, drain 1.319 V).

1.13 Wind-up during the rail ramp
---------------------------------

Between en and the start of the tank, about 30 ns while vreg ramps, the
detector sees no swing and the integrator winds vbias up. With vbias
precharged to vref it reached 0.95 V, the swing overshot to 0.57 V and the
drain reached 1.388 V (disturb bench, tt). Running the transconductor's
push path through an NMOS gated by vreg kept vbias from being pushed up
before the rail is at about 0.4 V, and the remaining rise is about 50 mV.

1.14 Bank switches at the slow corners
--------------------------------------

With the loop of notes 1.12 and 1.13 the disturb bench met swing_hold at
tt (0.319 V) but not at ss_hot (0.245 V), ss_cold (0.208 V) or ff_cold
(0.254 V). At the slow corners the least swing follows the first bank
switch (code 100 to 110) 10 to 15 ns after it, because a bank switch
changes the loss within one cycle, faster than any loop behind the gate
network. At ff_cold it follows the downward vtune move, which the
feedforward overcorrects there, and the amp bench overshot by 31.4%,
against 20%. That loop was therefore not taken into the design, which
keeps the loop of note 1.4 and its amp_stability at every corner.
Feedforward from the code bits onto vbias has not been tried.

1.15 The sizing rule at the real start-up bias
----------------------------------------------

With vbias precharged to vref the pair would start with its gates at 0.8 V,
and lut.gm_ratio is then 1.77 at tt, 1.52 at ss_hot, 1.58 at ss_cold and
2.02 at ff_cold, against 0.89 at tt with the 0.5 V precharge of the design.
Three routes to 2.5 were tried in the lut bench, each with the whole tank's
RP. 28 fingers at 28 ohm with vbias precharged to vdd reached 2.70 at tt
but only 2.46 at ss_hot, where no gate bias up to 1.1 V meets the rule,
because the pair enters triode above about 0.9 V. 28 fingers at 20 ohm
reached 2.76 at ss_hot and 3.01 at tt, and 32 fingers at 28 ohm 2.56 to
2.87 over the corners, but both have the fold of note 1.11, and the second
cycled between 0 and 0.70 V in the disturb bench. The rule and a fold-free
set point conflict for this pair, because the rule counts the gate-driven
Gm of a side while the oscillation sees it through the gate coupling
(about 0.75) and near threshold at the set point.

1.16 A bank switch turns on through a lossy state
-------------------------------------------------

An AC run of the whole tank (pair off, tt, vtune 0.4 V) gave the
differential loss against the gate voltage of the bit-1 switches with
their plates at 0 V. The loss is 1.96 mS with the switches off and 2.04 mS
with them on, but it peaks at 2.33 mS (18% more) at a gate voltage of
0.5 V, where the on-resistance matches the units' reactance. An off
switch has its plates at vreg, so when its bit rises the switch starts at
a gate-source voltage of vdd minus vreg (0.28 V at ss) and crosses that
peak while the 20 kohm bias resistors discharge the plates. In the
disturb bench at ss_cold the swing fell by 0.05 to 0.07 V within 2 ns of
every bit that turned on. The bank bias resistors are now 10 kohm, which
halves the crossing and brings the loss per unit from 0.040 to 0.029 mS,
for 3 to 6% more loss at every code (AC run, tt).

1.17 Start-up overshoot from a precharge at vref
------------------------------------------------

With vbias precharged to vref by a PMOS switch and the push path held
until vreg is up (notes 1.10 and 1.13), the tank started within 50 ns of
the rail at every corner, but from a bias 0.1 to 0.2 V above its settled
value. At ff_cold the swing reached 0.54 V and the drain 1.334 V (amp
bench), and at tt the loop was still removing the excess 150 ns later,
so that the first bank switches found it sliding down (least swing
0.251 V, disturb bench, tt). A capacitor from enb onto vbias now takes
about 0.2 vdd off the precharge when en rises. The step grows with vdd,
as the settled bias falls over the corners (0.70 V at ss_cold, 0.58 V at
ff_cold). With it the drain peak in the amp bench at ff_cold fell to
1.259 V.

1.18 A loop fast enough for the disturbances overshoots at ff_cold
------------------------------------------------------------------

The transconductor of note 1.12 (about 0.1 mS) overshot a 5% vref step by
37.3% at ff_cold (amp bench), because the pair's swing moves fastest
with vbias there. Half that transconductance gave 21.7%, a third 13.2%
(9.7% with the larger vbias capacitance of note 1.17), and half with that
capacitance 14.4%. The loop keeps half (25 kohm between the tails), and
the fast disturbances are left to the feedforward of note 1.19.

1.19 Feedforward of the bank code and of vtune
----------------------------------------------

A capacitor from each bank bit line onto vbias, weighted 1:2:4 like the
units, moves the gate bias within the same cycle as the loss, and the
integrator keeps the step. The loss change per unit came from the AC
run of note 1.16. The capacitor from vtune of note 1.12 now also has to
follow the varactor's nonlinear C-V, whose loss changes most near vsearch.
The least swing in the disturb bench over its first 440 ns (bank switches
and the vtune moves, runs outside signoff with the bench's own header)
went as follows, each with the loop of note 1.18 unless stated.

.. list-table::
   :header-rows: 1

   * - Change
     - Corner
     - Least swing (V)
     - Drain peak (V)
   * - loop of note 1.12 with bank feedforward, 53 fF a unit
     - ss_cold
     - 0.282
     - 1.294
   * - the same
     - tt
     - 0.251
     - 1.300
   * - precharge step of note 1.17, loop at a third
     - ss_cold
     - 0.227
     - 1.266
   * - loop at half
     - ss_cold
     - 0.249
     - 1.284
   * - 10 kohm bank resistors, feedforward 38 fF a unit
     - ss_cold
     - 0.242
     - 1.279
   * - the same
     - tt
     - 0.310
     - 1.303
   * - the same
     - ff_cold
     - 0.266
     - 1.316
   * - replica 1.1 um, vtune feedforward 450 fF, 30 fF a unit
     - ss_cold
     - 0.295
     - 1.297
   * - the same
     - ff_cold
     - 0.373
     - 1.330
   * - replica 1.0 um, vtune feedforward 560 fF
     - ss_cold
     - 0.290
     - 1.287
   * - the same
     - ff_cold
     - 0.300
     - 1.300

With 560 fF the downward vtune move overcorrected at ff_cold and the
upward move still undercorrected at ss_cold, because the swing's
sensitivity to vbias differs by about two between those corners while
the feedforward is fixed.

1.20 A hold switch on one side of a mirror moved the set point
--------------------------------------------------------------

The push mirror's output device had the vreg-gated hold switch in its
source and its diode had none. While vreg was below about 0.75 V the
switch degenerated the output by a few tens of mV, so the loop settled at
a swing lower by up to 0.05 V, which rose as the regulator settled. At
ss_cold, where the regulator takes about 200 ns to settle, the swing
slid from 0.41 to 0.32 V before the first bank switch (disturb bench).
The pull side, which had no switch, also dragged vbias down during the
rail ramp while the push side was starved. Every mirror device now has
its own switch gated by vreg, so the loop is frozen during the ramp and
its set point no longer follows vreg. With a 1.0 um replica the least
swing at ss_cold rose from 0.290 to 0.322 V.

1.21 Third amplitude-loop attempt at the four corners
-----------------------------------------------------

The loop taken has the transconductor of note 1.18, the hold switches of
note 1.20, a precharge step of 0.85 pF from enb, 500 fF of vtune
feedforward, 30 fF a unit of bank feedforward and a replica of 0.8 um.
The disturb bench over its whole record gave 0.336 V least swing at tt
(drain 1.306 V), 0.310 V at ss_hot (1.295 V), 0.290 V at ss_cold
(1.287 V) and 0.359 V at ff_cold (1.336 V), and the amp bench overshot by
2.4 to 7.8% over the corners. At ss_cold the least swing follows the
upward vtune move, where the linear feedforward lags the varactor's loss.
At ff_cold the drain peak comes 1.5 ns after the 50 mV vdd step, when vreg
rises by about 20 mV for 2 ns on top of a 0.44 V swing. A replica of
0.9 um gave 0.306 V at ss_cold but 1.323 V at ff_cold in runs to 440 ns,
so the set point's spread over the corners (0.40 V at ss_cold, 0.44 to
0.49 V at ff_cold) leaves no single replica that meets both rows. With the
amp bench's step at 300 ns it read 52% at ss_hot, because vreg was still
10 mV low and the envelope still falling, so the step stays at 450 ns.

1.22 Precharge through the vref pin
-----------------------------------

In the lo bench vref reaches its pin through 1 kohm and was up 5 ns
before en. The precharge switch charged the 4.4 pF on vbias (filter,
step, feedforward and the pair's gate network) only to 0.31 V by then,
the step at en took it to 0.07 V, the loop slewed vbias up from there,
and the tank started near 320 ns with a drain peak of 1.368 V (tt, run
outside signoff). A PMOS switch barely conducts while vref is low, so an
NMOS now sits beside it, and vbias then reaches 0.41 V by 5 ns after the
ramp, still limited by the pin's 1 kohm and 4.4 pF. The bench now raises
en 35 ns after vdd and vref are up, which the README states as an
operating condition. With 2 um switches the tank then reached 90% of its
swing 139 ns after en at tt but 328 ns after en at ss_hot, where the
switches' own resistance kept vbias near 0.55 V at en (lo bench). With
8 um switches a start-up deck (the disturb deck with the lo bench's supply
and en timing, 400 ns) gave 63 ns at tt, 177 ns at ss_hot, 189 ns at
ss_cold and 40 ns at ff_cold, with drain peaks of 1.227 to 1.263 V.
Doubling the transconductor's tails and degeneration to slew faster kept
the tank from starting at ss_hot within 400 ns and was not kept. A
precharge that draws no charge from the vref pin would
remove that condition and was not built.

2. Benches
==========

2.1 Loop variables lost after an AC analysis
--------------------------------------------

In the lut bench, vectors made with ``let`` before an ``ac`` run were not
found after it, because each analysis makes a new current plot. The C-V
sweep now loops with ``foreach`` over shell variables.

2.2 Push figure read the amplitude loop's transient
---------------------------------------------------

The first push run at tt gave 45 MHz. Each rail moved in 1 ns and the
frequency was read 20 ns later, and the vbias capacitor, tied to vreg,
carried every vreg step straight onto the pair's gates. The envelope jumped
by 20% and had not settled when it was read, and the return of vreg at the
vdd step briefly stopped the oscillation. The rails now ramp over 10 ns, vdd
is raised on top of the raised vreg, and every window closes 80 ns after
its ramp.

2.3 Whole-circuit run near its time limit
-----------------------------------------

The lo run at tt took 54 minutes of its 60 (815 000 steps for 940 ns,
against 470 000 at the 2 ps limit). The start-up noise source switched
every 10 ps, and each switch is a breakpoint, and d_cosim made ngspice drop
trtol to 1. Over the first 150 ns, 40 ps steps of the same density up to
5 GHz and ``set xtrtol=7`` cut the steps by 32%, with the drain peak within
1 mV. With the degenerated pair the kick bench gives 1.0e-22 A^2/Hz at tt,
that is 1.12 uA rms for 40 ps steps.

2.4 vtune steps upset the amplitude loop
----------------------------------------

vtune stepped from vsearch to 0.1 V in 2 ns, and the swing rose at once to
0.56 V peak, so the drain reached 1.38 V before the loop could follow. The
step from 0.1 to 1.0 V then nearly stopped the oscillation (0.06 V peak),
because vbias was still low. A control loop never steps vtune, so the bench
now ramps it over 20 ns and measures each end 15 ns after its ramp.

2.5 No operating point at ss_cold
---------------------------------

The whole-circuit run at ss_cold found no operating point. Gmin and source
stepping failed, the transient op failed with every node at NaN, and the
run ended before its first step. The latch ring and the TSPC have dynamic
or bistable nodes, which the quad bench had already met. The lo bench now
sets those nodes to one valid state with .ic, and the operating point is
found at ss_cold.

2.6 Push run out of memory
--------------------------

In the clean-clone CI run the push run at ss_hot reached the 6 GB data
limit of ngspice and was killed for memory, because the three codes keep
their transient, linearized and AC plots in memory to the end. The row was
already open. The deck must destroy each code's plots once its figures
are written. Not fixed yet.

2.7 Short LO pulses voided the whole run
----------------------------------------

At tt the LO pulses stay below 90% of vdd at the high end of the control
range, which closes the record, so the lo post script found no valid cycle
and exited with an error. Every lo figure at tt, function_typ among them,
was then lost. A phase that toggles but never reaches full swing for good
now reads as valid only at the end of the record, which fails the
lo_startup row and leaves the other figures standing. A phase that does not
toggle at all still fails the run.

2.8 Tuning windows read before the tank settled
-----------------------------------------------

The f_low and f_high windows opened 15 ns after a 50 ns vtune ramp, while
the amplitude loop needs about 60 ns and the varactor channel node about as
long, and vtune moved at 18 V/us. At tt tune_down read 240.2 MHz and the
drain peaked at 1.387 V on the ramp to 0.1 V. vtune now moves at 5 V/us
(125 mV a reference period, no faster than a tuning loop), from vsearch to
0.1 V and then to 1.0 V, and each end is read over 20 ns after 60 ns of
settling. The schedule is written once in the deck as parameter expressions,
which the post script evaluates with the same reader
(``tools/lomeasure/deck.py``).

2.9 A number printed that was not measured
------------------------------------------

When a phase never reached full swing, lo.lo_valid_ns printed the end of the
record (1015 ns), and validity was judged out to the end of the run at
vtune = 0.1 V, where the LO is out of band. Validity is now judged from en
to the end of the hold at vsearch after the search, a phase that stops
toggling before that point is never valid, and no figure is printed when
no cycle qualifies.

2.10 Operating point set by .ic on bistable nodes
-------------------------------------------------

The .ic on the latch ring and TSPC nodes (note 2.5) rescued ss_cold but not
a point at 1.32 V and -40 C, where gmin and source stepping both failed.
The lo deck now ramps vdd and vref from zero over 5 ns before en rises at
10 ns, so the operating point is the all-off state and no bistable node
decides it.

2.11 Largest time step
----------------------

The step bench (``make step``) runs the VCO with its regulator, amplitude
loop and buffers for 400 ns at tt at largest steps of 1, 2 and 3 ps. Read
between 360 and 390 ns, the tank ran at 4.8631, 4.8590 and 4.8530 GHz, so
2 ps moves the frequency by 4 MHz (0.08%) against 1 ps and 3 ps by 10 MHz
(0.2%, low). The lo bench takes 3 ps, because the whole-circuit run with the
slower vtune ramps of note 2.8 took 55 CPU-minutes at 2 ps (tt, schematic)
against its 60-minute limit, and 47 at 3 ps (tt, drawn core). The tuning
figures therefore read about 10 MHz low. Read between 260 and 290 ns the three runs
disagreed by up to 220 MHz, because the amplitude loop had not settled and
each run took its own path there. A first run read at 160 to 190 ns showed
the same scatter.

2.12 Broken and closed loop coupled through shared pins
-------------------------------------------------------

With both copies of the regulator in the reg bench fed from one vbias and
one vtune source through 1 kohm, the AC test signal of the broken loop
reached the closed copy through the pair's gates and the varactors. The
rejection at 1 MHz then read -34.9 dB instead of -40.7 dB (reg bench, tt,
mean-current case). Each copy now has its own bias and control sources.

2.13 Push bench bound by the varactor settling
----------------------------------------------

A run at tt (code 4, vtune 0.50 V, 1 us) stepped vreg by 50 mV and then
vdd by 50 mV. The vreg step kicked the varactor channel node by 35 mV and
the frequency by 60 MHz, which decayed with about 45 ns and was still
0.5 MHz off 200 ns later. The vdd step settled within 60 ns. A gear run
with a 10 or 20 ps step limit damped the oscillation out, and a looser
reltol or the trapezoidal rule saved only about 20%. The run costs about
0.6 CPU-s per simulated ns, limited by the devices rather than the step.

The bench now walks five states at each vtune point (nominal, vreg up,
vreg and vdd up, vdd up, nominal), so every rail is stepped alone once up
and once down, and waits 330 ns per state. A code takes 5.1 us of
simulated time and 49 to 56 CPU-minutes at tt, so a corner needs about
160 CPU-minutes, which CI cannot carry. The bench runs with ``make push``
outside CI, and the push row stays open. At tt the worst figure, 300.8 kHz
at code 0 and vtune 0.1 V, comes from the first point after start-up,
whose up and down slopes disagree (vreg 164 and 42 MHz/V), so that point is
not settled. The other points give at most 269 kHz. Stepped alone with vreg
held (code 4, vsearch), vdd moves the VCO by -12.0 MHz/V through the
buffers, +17.4 MHz/V through the amplitude loop and +10.3 MHz/V through the
bank drivers, the last before the plate drivers moved to vreg.

2.14 Dynamic pushing by a 1 MHz ripple
--------------------------------------

One run of the ripple deck at tt (code 4, vtune 0.50 V, frequency fitted
over 400 to 1150 ns, schematic, an earlier regulator with 1.35 pF of plain
bypass) gave 113 kHz peak at the LO for 20 mV peak at 1 MHz on vdd through
the regulator, and 5400 kHz peak for 20 mV forced on vreg, that is
540 MHz/V of dynamic pushing at the VCO. Both cases took 27.8 CPU-minutes.

2.15 Shorter disturb bench
--------------------------

The disturb bench took 10.3 to 14 CPU-minutes for a 920 ns record at tt.
Bank and vdd steps are now held 25 ns and vtune and vreg steps 50 ns,
because the varactor channel nodes (13 ns) and the regulator's soft-start
filter follow the latter. The record is 605 ns.

2.16 Amplitude step read on a decaying envelope
-----------------------------------------------

In the clean-clone CI run of commit 03e0a12 the amp bench gave 493%
overshoot at ss_cold. The tank there starts near 170 ns (note 1.10), and at
the 300 ns step its envelope was still falling by about 1% in 10 ns from the
start-up overshoot, so the envelope after the 5% step read lower than
before it and the step's share was near zero. The step now comes at 450 ns
over 2 ns (a 1 ns ramp at 450 ns stopped ngspice with a time step too small
at every corner), and the record ends at 650 ns. tt then gives 1.9% and
ss_cold 1.4%.

2.17 CI time with the NOR divider and the third loop
----------------------------------------------------

The clean-clone CI run of commit 7cfef8d spent 222 CPU-minutes in
simulation, against 164 for commit 7f61024: lo 149.3 (109.8 before), amp
30.9 (23.5), disturb 22.2 (14.6), quad 17.1 (14.9), toggle 2.0 and reg 0.7.
The lo bench runs 30 ns longer for the later en, and its divider now has
the NOR drivers, keepers and split-bias stages. The run took 51 minutes
on 8 cores, with two amp runs of the crossings beside it. The clean-clone
run of commit 2d5a8e2 still spent 206.9 (lo 141.4). Note 2.18 brings it down.

2.18 Start-up noise and tolerance of the long runs
--------------------------------------------------

The lo run is not bound by its 3 ps step limit. The first 350 ns of the tt
run took 151 000 time points (2.3 ps on average) and 609 CPU-seconds at a
3 ps limit, and as many at 4 and 5 ps, with 85% of the time in device
evaluation. Each 40 ps step of the start-up noise source is a breakpoint, and
ngspice cuts the step after every breakpoint. The noise only seeds the
start-up, so the lo, amp and disturb decks switch it off 150 ns after en
(stop, alter and resume in the control block). By then the tank at ss_cold,
the slowest corner, has grown to some 10 mV, far above the noise, and the
envelope read after the switch-off moved by at most 1.5 mV at tt. Over those
350 ns the switch-off saved 13% of the time and a reltol of 1e-3 in place
of 1e-4 another 12% (24% together). On the VCO of the step bench at tt
(400 ns, 3 ps limit) the tank read 4.86525 GHz at a 1 ps limit, 4.85547 GHz
at 3 ps with reltol 1e-4 (10 MHz low) and 4.85445 GHz with 1e-3 (11 MHz
low), so the looser tolerance moves the frequency by 1 MHz. The lo deck now
uses 1e-3, and its hold at vsearch ends at 810 ns, 7 ns after the 20 ns
read after done (782.7 ns at every corner). A first try at 770 ns left no
read window after done, because done_ns counts from en at 40 ns, and the
post script rejected the run at ss_hot and ss_cold.

vtune now moves at 10 V/us in place of 5, and each end of the control range
is read over 10 ns in place of 20, which takes 140 ns off the run. With both
changes the lo bench at the four corners took 100.4 CPU-minutes (1440 to
1571 s a corner), against 141.4 for commit 2d5a8e2, with the drain at most
1.305 V (ff_cold) and tune_up and tune_down within 1.1 MHz of the 5 V/us
run. Holding the amp bench at a 3 ps step in place of 2 ps saved nothing,
so it stays at 2 ps.

The clean-clone CI run of commit 6474462, with the model, cal-mc, search and
flow benches and three planted faults added, spent 180.8 CPU-minutes in its
runs (lo 90.0, amp 24.0, disturb 18.9, quad 18.2, model 16.7, calmc 6.9)
and took 26.8 minutes on 8 cores.

2.19 Pushing at the four corners
--------------------------------

The push bench's first state now waits 900 ns, so that the first point is
read after the start-up has settled. ``make push`` at commit 292aada
(schematic blocks, drawn core extracted, 535 CPU-minutes for the four
corners) gave the figures below, each the worst over codes 0, 4 and 7 and
vtune 0.1, vsearch and 1.0 V. Every corner misses the 300 kHz limit, and
every worst case is at vtune 0.1 V, where vdd moves the VCO by 55 to
80 MHz/V against 12 to 40 MHz/V at the other two points.

.. list-table::
   :header-rows: 1

   * - Corner
     - LO shift, kHz
     - Worst code
     - df/dvdd, MHz/V
     - df/dvreg, MHz/V
     - Regulator rejection at 1 MHz, dB
   * - tt
     - 728.1
     - 0
     - -72.0
     - 89.0
     - -41.1
   * - ss_hot
     - 790.3
     - 7
     - -78.0
     - 67.5
     - -36.5
   * - ss_cold
     - 807.1
     - 0
     - -79.9
     - 76.1
     - -39.3
   * - ff_cold
     - 557.0
     - 0
     - -55.2
     - 75.3
     - -43.6

The vreg path adds only about 1 MHz/V after the regulator, so the vdd
paths set the figure. Two copies of the ss_hot deck cut to code 0 and the
first point, each stepping vdd on one group of pins, gave -39 to -41 MHz/V
through the amplitude loop's supply and -30 to -43 MHz/V through the
buffers' and bank drivers' supplies. Both paths are about three times
larger at vtune 0.1 V than at vsearch, so both act mainly through the
swing, which the varactor turns into frequency most strongly at that end of
the control range. The 300.8 kHz at tt of note 2.13 was read on an earlier
commit with a 500 ns first state, and the cause of the difference was not
traced. Not fixed yet. The loop's detector and replica followers draw from
vdd, and moving their drains to a regulated rail is the first candidate,
not tried yet.

2.20 CI time with the model's common-mode run
---------------------------------------------

The clean-clone CI runs of commits 6d963b4 and b4af728 ran the same
benches and took 180.3 and 199.0 CPU-minutes (ledger of each run) and 27.1
and 29.9 minutes on 8 cores. Every bench took about 10% longer in the
second, so the difference is the machine's, not the work's. The cal-mc
bench rose from 6.9 to 10.8 CPU-minutes with the common-mode AC run of note
8.7, whose eight sweeps each solve the regulator's operating point again.
The sum is therefore close to the 200 CPU-minutes aimed at, and the next
saving should come from that run or from the lo bench.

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

3.4 A divider that drops edges passed the search
------------------------------------------------

In a run at 1.08 V and 85 C outside the locked corners every window counted
between 16 and 30, so all three bits were cleared, done rose with code 000
and fail stayed low while the LO ran at 1.34 to 1.46 GHz. The alive count of
16 could not tell a chain that skips edges from a slow VCO. Only a window
that counts 26 to 37, the counts that some code can give at some corner
(4.16 to 5.92 GHz), now toggles the acknowledge, so any other count fails the
step at no extra search time. The first window also opens 300 ns after en,
the start-up limit of the specification, instead of 350 ns.

4. Buffers and divider
======================

4.1 The slow corners do not divide
----------------------------------

At ss_hot and ss_cold the buffers give clk_p only 0.01 to 0.76 V at 5.6 GHz
on 1.08 V, and the latch ring divides wrongly (f_lo 0.89 GHz at ss_hot with
4.9 GHz in). ss devices carry about 57% of the tt current, so every stage
with a fan-out of two or more loses swing at that speed. The quad post
script now fails a run whose division ratio is wrong, so the quad rows
cannot pass on such a run. The buffers need a taper of about 1.5 a stage
and a lighter clock load. Not fixed yet.

4.2 Pulses short of the rails and large mismatch
------------------------------------------------

At tt the LO pulses peak at 0.90 to 1.04 V into 50 fF, below 90% of vdd,
because latch nodes ramp over 80 ps and gate plus driver take about 95 ps.
With 20 mismatch samples the phase error reaches 10.4 degrees at
mean plus three sigma. The timing error roughly doubles at each stage, and
a short PMOS keeps about 1.9% delay sigma at any width, because the kit
draws its length mismatch once an instance. Retimed gating (each pulse
gated by the clock half in which its 50% phase is steady) gave 0.1 degree
at tt nominal, but 27.4% duty and 5.8 mW, and still failed at ss. Not
fixed yet.

4.3 Power-up start of the quad bench
------------------------------------

The quad bench set the latch and TSPC nodes with .ic, so it never showed
how the chain starts. The supplies now ramp from zero before the tank
swing starts, and no node is set. The TSPC then needs several nanoseconds
to start, and a 9 ns run at ff_cold held only one div16 edge. The window
was therefore widened to 3 to 13 ns at a 2 ps step, which costs 15 to 19 s
of CPU per sample.

4.4 Common-mode lock of a clocked-inverter latch ring
-----------------------------------------------------

A differential latch whose write stage drives both nodes (tristate
inverters on a shared clocked foot and head) copies equal inputs to equal
outputs. A ring of two such latches powered up at tt with both master
nodes between 0.69 and 1.16 V and both slave nodes below 0.34 V, and it
stayed there. An off-centre hold pair broke the lock for some sizes, but a
stronger PMOS write brought it back at tt. A stack that pulls q low only
while q and qb are both high in the hold phase broke it only at 3 um, and
that load slowed the ring to a division by about ten. The original latch,
with its always-on keeper, started correctly from power-up at tt and
ff_cold. Not kept.

4.5 NMOS-clocked latch with cross-coupled PMOS loads
----------------------------------------------------

This latch cannot lock in common mode, but at tt it divided by four to
six. Each write is gated by the previous latch's rising node, and that
node is pulled up only by the PMOS loads after the write has overcome
them. With 3 um NMOS and 1 um PMOS the rising node took about 120 ps,
against a 102 ps half period. Feeding the next latch from the phase
inverters gave fast edges but brought back the common-mode lock. Not
kept.

4.6 Self-biased inverters at ss_cold
------------------------------------

At ss and -40 C the NMOS carries about 3 uA/um at a gate voltage of
0.54 V and 230 uA/um at 1.08 V. Both thresholds are near 0.6 V, so an
inverter biased at its trip point is in subthreshold. In a buffer-only
run at 5.6 GHz and 0.30 V peak, a fully AC-coupled tank stage swung only
0.46 to 0.65 V. A self-biased second stage driven with 0.42 V peak swung
0.32 to 0.77 V. A tank-side NMOS held at the 0.8 V tank level, with a
self-biased PMOS, swung 0.02 to 0.94 V at the same point. Stages biased
from the tank level through rppd swing rail to rail, but their output
level then sets the clock duty, which was 30% at ss_cold and 48% at tt.
Not fixed.

4.7 Gate delay at ss_cold
-------------------------

An 11-stage ring of 1/2 um inverters gives 42 ps a stage at ss_cold and
26.6 ps at tt. With sharp clocks from an inverter driver, a push-pull
latch with about 18 fF per node wrote in 64 ps (falling) and 94 ps
(rising) at ss_cold, and its phase inverter added 82 ps. Neither the
original ring nor a lighter push-pull ring divided at ss_cold at 4.9 GHz,
even from a valid start. A TSPC Johnson counter divided correctly at
1 GHz at tt, but its outputs rose 110 ps after the clock, more than the
102 ps half period at 4.9 GHz. Division at 5.6 GHz at ss_cold therefore
needs fewer gate delays per half period than these static latches have.
A sliced output stage (four gate and four driver slices) gave 9.22 degrees
and 22.2 to 30.7% duty over 20 samples at tt (quad bench), at 23 s a
sample. Not kept.

4.8 A tail-less CML latch starves at ss_cold
--------------------------------------------

With the clock pair driven by the inverter buffer (0.26 to 0.80 V at
ss_cold and 5.6 GHz), each latch carried about 100 uA and its nodes swung
only 0.92 to 1.06 V, too little gain to regenerate (toggle deck, ss_cold).
The data pair sits on a tail near 0.2 V, and ss devices at -40 C give only
about 25 uA/um there. The clock pair is now driven by the tank itself at its
0.8 V DC level through 60 ohm, which reaches 1.1 V at 0.30 V peak, and the
latch then swings 0.53 to 1.04 V and divides at 5.6 GHz at every corner.

4.9 The CML ring toggled in common mode without mismatch
--------------------------------------------------------

A mismatch-free run kept both nodes of every latch equal, so the ring
followed the clock at 11.2 GHz in common mode. One load resistor of each
latch is 1.3% longer, so the symmetric state no longer exists at power-up.

4.10 The CML level cannot drive an AC-coupled inverter at ss_cold
-----------------------------------------------------------------

An inverter held at its trip point by a feedback resistor is in
subthreshold at ss, -40 C and 1.08 V, and gave only 0.37 to 0.60 V from a
0.5 V CML swing at 2.8 GHz. The first converter stage is now an NMOS on the
CML level with an AC-coupled, self-biased PMOS, which swings 0.01 to 0.93 V.
A DC-coupled inverter after it gave 68% duty, because its input sits low, so
the second stage is AC-coupled and self-biased and the 50% phases are within
about 3% of half duty.

4.11 The 25% gating fails at the slow corners
---------------------------------------------

The latch ring, converters and TSPC divide correctly at 5.6 GHz at every
corner (div16 within 0.01%, toggle bench nominal), but the NAND and driver
give pulses of only 0.14 to 0.16 V at ss_hot and ss_cold, so toggle_division
is met at tt and ff_cold only. The pulse width is set by the NAND's fall
against its rise, so the LO duty follows the corner (36.4% at tt, 18.6 to
20.8% at ss_hot, quad bench nominal), and 20 mismatch samples at tt give
5.85 degrees and 34.2 to 38.3% at mean plus three sigma. The swing and the
duty that followed the corner were fixed by the NOR
gating of notes 4.17 and 4.18.

4.12 CML pulse gates lose the pulse in the converter
----------------------------------------------------

Each 25% phase was formed as a CML AND of one clock half with the latch
output that is steady in that half, so that both edges come from the clock
crossing. With a shared tail under the clock pair the differential pulse is
98.6 ps wide at tt (24.2% at 2.45 GHz), but its swing is about 0.35 V near
vdd, and a cross-coupled PMOS converter on that swing does not complete its
flip within the pulse. A tail-less gate swings 0.2 to 1.2 V at tt, but its
output edges are no longer mirror images, because the side being switched
on slews and the side being switched off recovers through its load
resistor. Inverters on both sides averaged onto one node then gave 17.6 to
18.2% duty at tt, and the low side never tripped them at ss_cold. An
AC-coupled converter moves its trip point to the average of a 25% waveform
and gave 42 to 44% duty at tt. 23 such variants were run (quad bench
nominal at tt and ss_cold, a CML AND gate with 20 samples at tt gave 6.73
degrees). None was kept.

4.13 CMOS stages at ss_cold are too slow for a 100 ps pulse
-----------------------------------------------------------

At ss_cold a NAND of the 50% phases forms a full 98 ps pulse on a lightly
loaded node, but each following inverter loses 50 to 70 ps of it. A 3 um
PMOS with its gate at 0.1 V lifts a buffer input only to 0.75 V within the
pulse, and the 50 fF load then peaks at 0.13 V. Averaging a NAND of the
true phases with a NOR of the opposite phases cancels the skew at tt (28.7%
duty), but at ss_cold the NOR path runs about 70 ps behind the NAND and the
average collapses. The pulse must therefore reach the 50 fF driver through
at most one CMOS stage, or through a stage whose gain stays differential.
Not fixed yet.

4.14 Select timing of clock-set pulses
--------------------------------------

A 25% pulse whose edges are both set by the tank clock needs a select that
is steady over the selected clock half and changes only in the other half.
In a toggle-like run at 5.6 GHz the CML master nodes cross 34 to 40 ps after
the rising crossing of tank_p at ss_cold and 28 to 30 ps at ff_cold, but the
50% CMOS phases behind the converter cross 127 to 141 ps after it at ss_cold
and 69 to 71 ps at ff_cold. That spread is wider than the 89 ps half
period, so no fixed pairing of a 50% phase with a clock half keeps the
select out of the selected half at every corner. Not pursued.

4.15 Split-bias tank stage
--------------------------

An inverter whose NMOS and PMOS gates are each coupled from clk_p by a
cap_cmim and held at a diode replica's voltage was tried as the first stage
of a full-swing 5 GHz clock. With separate replicas (a 2 um NMOS fed from
vdd and a 4 um PMOS fed to vss, each through about 13 kohm), 10 kohm gate
resistors and 73 fF couplers, a 4/8 um stage swung 0.05 to 1.06 V at
ss_cold and 5.6 GHz, but the taper behind it reached only 0.42 V there,
because each stage takes 40 to 50 ps at ss_cold, and the couplers took the
source's swing from 0.26 to 0.23 V peak. Retiming the 50% phases by
clocked inverters behind that clock gave 50 to 80% of vdd and 20.4 degrees
at ff_cold and no output at ss_cold. Not kept.

4.16 The CML ring free-runs without a tank swing
------------------------------------------------

With the source amplitude held at zero for the first 4 ns, both clock pairs
sit at the 0.8 V tank level and both tails of every latch conduct. At
ff_cold the ring then oscillates on its own (q0 crossed vdd/2 17 times
between 0.5 and 4 ns), while at tt it stays still. A 4 or 5 um hold tail
kept the ring still at ff_cold but stopped the division at ss_hot and
5.6 GHz. Tail sizing alone cannot meet both conditions. Not fixed yet.

4.17 Static NAND gating against a single NOR stage
--------------------------------------------------

With ideal 50% inputs of 40 ps edges and a 102 ps overlap, a NAND and an
inverter into 50 fF widen the pulse to 115 to 150 ps and reach full swing
at ss_cold only when the NAND's rise is slow, so the width follows the
ratio of NAND rise to fall. A single NOR of the opposite phases (series
PMOS of 32 um) forms the overlap as 100 to 105 ps at all four corners with
40 ps inputs and 92 to 108 ps with 80 ps inputs. Every 25% phase is now one
NOR stage of the opposite 50% phases into its load (note 4.18).

4.18 Converter second stage held at its thresholds
--------------------------------------------------

The self-biased second converter stage (note 4.10) sits in subthreshold at
ss_cold and gave 50% phases with 60 to 90 ps edges, too slow for the NOR.
Its NMOS and PMOS gates are now coupled apart from the first stage's output
and held at the voltages of a shared NMOS and PMOS replica, a phase driver
(8/18 um) follows, and weak cross-coupled inverters join each pair of
complementary phases, so that both edges of a 50% phase come from one
mirrored transition and its duty stays near 50%. The latch loads went from
1 to 1.5 kohm (0.46 mW less at tt, division kept at 5.6 GHz at every
corner). With the NOR's late input next to its output (25 um per PMOS,
8.5 um NMOS), the nominal quad bench gives 23.7 to 26.0% duty and 0.64 to
0.85 degrees at the four corners, and the toggle bench divides at every
corner (div16 within 0.061%). The chain takes 6.84 mW at tt (quad bench,
TSPC included), against 4.85 mW before, so it exceeds the 4 mW aimed at.
Variants with a smaller NOR or converter (down to 6.4 mW) lost swing or
duty at ss_hot, where the phases peak at 0.97 to 0.98 V, about 90% of vdd.
A converter with a DCVSL first stage widened the duty to 31 to 33% and
miscounted div16 in 18 of 20 mismatch samples at ss_hot. Not kept.

4.19 Mismatch of the converter
------------------------------

With 20 mismatch samples the new chain gives 8.80 degrees of phase error
and 21.8 to 30.6% duty at mean plus and minus three sigma at ss_hot (quad
bench). Turning off the mismatch of all but one group of devices (the kit's
mm_ok, in a scratch copy) left 1.5 to 5.0 degrees with only the converters
drawn, 0.6 to 3.6 with only the NORs, 0.2 to 2.3 with only the latches and
0.2 to 1.9 with only the keepers. The first stage senses the single-ended
CML level on its slow edge, so its threshold mismatch becomes timing error.
Splitting the converter and NOR devices into separate instances, which
averages the kit's per-instance length draw, gave 9.18 degrees and lower
swing. A latch offset of 0.5% in place of 1.3% gave 8.37 degrees, and the
first two converter stages at 0.2 um length with their widths scaled to keep
the current (2.3 times the area) loaded the latch nodes so far that no
sample divided at ss_hot. A finer split of the mismatch (one stage at a
time, ss_hot) left 1.26 degrees of sigma with only the second stage drawn,
0.86 with only the first, 0.75 with only the NOR PMOS, 0.59 with only the
phase driver and 0.43 with only the NOR NMOS, so no single stage sets it.
A second stage of twice the width in two instances, with 120 fF couplers,
gave 7.72 degrees, 21.9 to 28.5% duty and 0.38 mW more at tt. Not fixed
yet.

4.20 A planted fault that stops the ring is not measured
--------------------------------------------------------

A patch that clocks the slave latch by clk_p, like the master, stops the
ring, so no phase toggles in the toggle bench. The post script then exits
with an error, and the clean-clone CI run of commit 7cfef8d counted the row
as not measured under the fault, not as failed, so the fault check did not
pass. The fault was taken out again. It needs the toggle post script to
print a failing ratio for a phase that never toggles (its frequency is
zero) while a missing or garbled record still fails the run.

The toggle post now reads a phase with fewer than two rising edges as its
least ratio error: the edges are then more than half the record apart, so
the frequency is below 2/T and the ratio off by at least 1 - 2/(T f). It no
longer exits with an error on a wrong ratio; the rows judge it, and
lo_i_p has its own row beside div16. A record shorter than three expected
periods, a missing or garbled record still fail. With the patch applied to a
copy, ``signoff sim`` of the toggle bench at tt read lo_i_p 93.8% and div16
50.3% off, both rows missed, and the fault is back in the configuration.

4.21 Phase swing at ss_hot against the NOR size
-----------------------------------------------

At ss_hot the 25% pulses are too short for the NOR to pull its 50 fF load
to the rail. The nominal quad bench (4.9 GHz source) read the lowest phase
peak at 80.3% of vdd with the NOR of note 4.18 (25 um per PMOS, 8.5 um NMOS,
duty 25.1 to 25.9%). 32 um PMOS raised it to 86.9% but widened the duty to
30.6 to 31.3%, and 32 um PMOS with 11 um NMOS gave 83.7% at 27.2 to 27.9%.
The peak follows the pull-up strength and the duty its ratio to the
pull-down, so no NOR size gives both at ss_hot. The lo run at ss_hot now
reads lo_valid_ns = 749.0, the first cycle after which every phase passes
90% of vdd up to the end of the hold at vsearch. The gating of note 4.33
fixed it.

4.22 NAND pulse on a light node with an inverter driver
-------------------------------------------------------

Each 25% phase was formed as a NAND of the true phases, q(k) and
q(k+270), followed by an inverter into the 50 fF load (nominal quad bench
on commit 292aada with the gate replaced). With a 6/5 um NAND and a
20/8 um driver it gave 31.4 to 32.1% duty at tt and 30.9 to 31.2% at
ff_cold, against 22.4 to 24.6% at ss_hot and 23.0 to 25.4% at ss_cold. The
lowest peak was 72.7% of vdd at ss_hot, and the chain took 6.42 mW at tt. A
larger NAND and driver (8/6 um and 22/12 um, scratch copy of the deck)
reached 83.4% at ss_hot with 25.0 to 26.8% duty, but tt stayed at 31.4 to
32.0%. A weak NAND PMOS gave full swing (99.7%) and 38 to 41% duty. The
NAND uses the high parts of the 50% phases, so its duty follows theirs
(note 4.24). Not kept.

4.23 NOR pulse on a light node with two inverters
-------------------------------------------------

A small NOR of the opposite phases was followed by a taper of two
inverters (12/3 um NOR, 10/6 um and 22/10 um inverters, scratch copies of
the quad deck, nominal). It gave 29.0 to 29.5% duty at tt and 27.0 to 28.0%
at ss_hot, but only 67.4% of vdd at ss_hot. At ss_hot the phase duty
drifts during the first 5 ns of the run, and the NOR pulse grows from 98 to
112 ps as it does. Each stage takes 40 to 60 ps there, so the taper widens
that to 60 to 120 ps at the output. A 4 um NOR NMOS gave 25.5 to 25.9% at
tt but 18.5 to 20.3% and a 50.3% peak at ss_hot, and a 6 um NMOS stopped
lo_i_n at ss_hot. The chain took 7.5 to 7.7 mW at tt. Not kept.

4.24 Duty of the 50% phases
---------------------------

At vdd/2 the 50% phases are high for 49.3% of the cycle at tt, 45.3% at
ss_hot, 45.6% at ss_cold and 51.5% at ff_cold (quad bench nominal, commit
292aada, 3 to 8 ns), and at ss_hot they drift by a further 11 ps over the
first 5 ns of the window. A gate that passes these edges sharply, as full
swing into 50 fF needs, passes this error into the 25% duty, about 3%
between the corners. The single NOR hides it only through its slow,
partial swing, which is why its peak stays near 80% of vdd at ss_hot
(note 4.21). Full swing with 25 +/- 1% duty therefore needs 50% phases
within about 1% of half duty, or a gate whose two edges both come from
edges of one direction of the 50% phases, which note 4.33 uses.

4.25 Converter delay by device
------------------------------

At ss_hot a latch edge takes 167 ps to reach q0 through the converter (quad
bench nominal, commit 292aada), with every stage edge near 60 ps from 20 to
80%. Nominal ss_hot runs outside signoff, with one device of one converter
moved by one sigma of the kit's own mismatch parameters (threshold, or
length by 2 nm), moved the lo_i_n rising edge by the amounts below. Every
other device and the keepers moved it by less than 0.12 ps.

.. list-table::
   :header-rows: 1

   * - Device
     - Parameter
     - Edge shift, ps
   * - xmp2
     - length
     - 1.47
   * - xmn1
     - threshold
     - 0.90
   * - xmn3
     - threshold
     - 0.70
   * - xmp2
     - threshold
     - 0.55
   * - xmn2
     - threshold
     - 0.53
   * - xmp1
     - length
     - 0.37

Summed in quadrature, one converter spreads an edge by 2.05 ps, and 20
samples with mismatch in the converters, keepers and bias alone gave 6.8
degrees at mean plus three sigma (ss_hot, outside signoff). The keepers are
too weak to average complementary edges. With the mean near twice the
sigma, 3 degrees at mean plus three sigma needs a total sigma near 0.6
degrees, while the NORs alone give 0.86 (note 4.19), so the converter alone
cannot meet the row.

4.26 Second-stage PMOS as separate instances
--------------------------------------------

xmp2 is held near threshold by its replica, so each instance's length draw
moves its delay. Eight 1 um instances in place of one 8 um device cut that
term from 1.47 to 0.49 ps. With 20 samples at ss_hot the quad bench gave
8.15 degrees and 22.5 to 29.9% duty, against 8.80 degrees and 21.8 to
30.6% on commit 292aada, at 0.04 mW more at tt, and the toggle bench
divided at every corner. The single-finger instances add drain junction to
the second stage's output, and the lowest phase peak at ss_cold fell from
89.1 to 88.2% of vdd (quad bench nominal). Four 2 um instances gave 0.71 ps
and 88.5%. Splitting xmp1 and xmp3 into single fingers as well gave 6.9
degrees with converter mismatch alone but lowered the ss_hot peak to 75.4%.
None was kept, because the gain is a tenth of what the row needs and the
swing at ss_cold is what the whole circuit's start-up row reads there.

4.27 Keeper and second-stage variants
-------------------------------------

These were judged from nominal ss_hot quad runs and the sensitivity sweep
of note 4.25, outside signoff. Keepers of 2/4 um lowered the xmn1 term only
from 0.90 to 0.74 ps, raised the xmn3 term, and moved the duty to 23.6 to
24.3% and the peak to 72.9%. Keepers of 1/2 um lowered it by less than 10%.
xmn2 at 4/0.18 um with xmn3 as two 5.5/0.18 um instances dropped the peak to
69.4%. xmn3 at 12 um raised the peak to 93.0% but moved the duty to 33.4 to
34.1%, because q then falls early against its rise. A differential first
stage would cut the xmn1 term by only about 1/sqrt(2) at the same input
capacitance, and its tail and loads need power and headroom of their own.
It was not built. Not kept.

4.28 Pass gate fed by the 50% phases
------------------------------------

Each phase q(k) was passed to lo_k by a PMOS gated by q(k+90), and an NMOS
on q(k+90) pulled lo_k low, so the converter's phase driver charged the
50 fF load itself. With a 16 um pass and an 8 um pulldown the nominal quad
bench gave 21.3 to 21.6% duty and a 98.6% peak at tt, but 11.2 to 12.5%
and a 59.7% peak at ss_hot, at 5.55 mW for the chain at tt. A 32 um pass
with a 5 um pulldown gave 30.1 to 30.5% at tt and a 66.5% peak at ss_hot.
The converter drivers cannot carry the load at ss_hot. Not kept.

4.29 Phase buffers of two inverters
-----------------------------------

A buffer of two inverters on each phase made both pulse edges rises of q,
and each lo_k was the pass of b(k) under b(k+90) with an NMOS on b(k+90).
With 3/6 um and 6/24 um buffers, a 24 um pass and an 8 um pulldown the
duty was 24.3 to 24.6% at tt and 24.9 to 25.0% at ff_cold, but 20.1 to
20.9% with an 81.2% peak at ss_hot and 21.6 to 22.4% with 85.6% at ss_cold,
for 7.38 mW. With larger buffers and a 32 um pass the pulldown moved the
ss_hot duty more than the tt duty, and an 8.5 um pulldown put every corner
between 24.1 and 26.1% with a 94.6% peak at ss_hot, but the chain took
8.16 mW. The second inverter of each buffer costs about 1.2 mW. Not kept.

4.30 Pulse node with a two-inverter driver
------------------------------------------

A transmission gate formed the pulse on a light node from q(k), under
q(k+90) and q(k+270), and a 6/12 um and a 12/26 um inverter drove the load.
It gave 26.0 to 26.4% duty at tt and 26.3 to 26.5% at ff_cold, but 14.7 to
17.4% with a 74.5% peak at ss_hot, at 7.42 mW. At ss_hot the pulse node
peaked at 85.5% of vdd, and the driver's rise took 51 ps against 34 ps for
its fall. Not kept.

4.31 Pass-transistor mux into one driver
----------------------------------------

An active-low pulse node was pulled up while q(k) was low and took q(k+90)
through a transmission gate while q(k) was high, and one 10/24 um inverter
drove the load. It gave 27.7 to 28.1% duty at tt at 6.34 mW. At ss_hot the
node fell only to 33% of vdd, because it discharges through the converter
driver of q(k+90), and lo_i_p did not toggle. Buffered phases and an added
NMOS stack gave at best a 91.7% peak with 35.2 to 39.8% duty. Not kept.

4.32 Pass PMOS in its own well
------------------------------

Tying the pass PMOS bulk to its source raised the ss_hot peak at 5.4 GHz
from about 90% to 94.7%. The kit's MOS model leaves out the
well-to-substrate junction, and an estimate of 10 fF on each b node (a
plain capacitor in a scratch copy) brought the peak back to 88.5%. Not
kept.

4.33 Gating from the falls of the opposite phases
-------------------------------------------------

Each lo_k now follows b(k) = not q(k+180) through a pass gate, an 18 um
PMOS on b(k+90) and a 3 um NMOS on q(k+270), until b(k+90) rises and a
9.8 um NMOS pulls lo_k low. Both edges are rises of identical phase
inverters (5/28 um), so the width is the 90 degree spacing of the phase
falls and does not follow the phases' duty (note 4.24). The NMOS pass turns
off before the pulldown turns on, because q(k+270) falls one inverter delay
before b(k+90) rises. The nominal quad bench (commit 4580174 with the
change) gives 24.3 to 26.0% duty and 0.64 to 0.89 degrees at the four
corners, a lowest peak of 96.5% of vdd at ss_hot and 90.3% there with a
5.4 GHz source, against 80.3% and 70.2% with the NOR. The chain takes
7.05 mW at tt, 0.19 mW more than with the NOR. The toggle bench divides at
every corner (div16 within 0.055%). Twenty mismatch samples at ss_hot give
9.52 degrees and 21.6 to 27.9% duty at mean plus and minus three sigma,
against 8.80 degrees and 21.8 to 30.6% with the NOR, so the phase error is
no better and the converters still set it (note 4.25).

5. Drawn core
=============

5.1 Devices drawn empty
-----------------------

The first layout run gave MOS cells that held only two strips of guard
ring. The drawing script had defined procedures named ``port`` and
``place``, and the kit's device generators call Magic's own ``port``
command, so they stopped part way. Every procedure of the script now has a
``draw_`` prefix.

5.2 Varactor coupler too large for the generator
------------------------------------------------

LVS found the 36.5 um varactor couplers at 900 um^2 instead of 1332 um^2,
because the kit's cap_cmim generator draws at most 30 um a side. Each
coupler is drawn as four 18.25 um quarters on one Metal5 plate, which LVS
merges into the schematic's device.

5.3 Poly resistors not seen as devices
--------------------------------------

Magic writes rppd without the EXTBlock layer, so the LVS extraction found no
resistor. ``layout/extblock.py`` adds EXTBlock over every PolyRes body after
Magic writes the GDS, 0.2 um wider and 0.61 um longer at each head, as the
kit's own rppd cell draws it.

5.4 Finger-by-finger extraction
-------------------------------

Magic extracts each finger of the kit's MOS generator as its own device, 184
devices for the core's 12, which would have doubled the device count and run
time of the whole-circuit bench. ``tools/merge_fingers.py`` joins fingers
with the same terminals and length, with drain and source taken in either
order, and the sign-off configurations simulate that netlist.

5.5 Space beside a wide Metal1 plate
------------------------------------

The kit's DRC deck passed the core, but the project's own rule script
(``tools/rules.py``) found the Metal1 plate that ties each dummy's fingers
0.185 um from its guard ring over a 1.22 um run, under the 0.22 um that a
line wider than 0.3 um needs. The plate now joins the ring.

6. Regulator
============

6.1 Light-load phase margin
---------------------------

The phase margin fell to 26.8 degrees at tt with the pair nearly idle
(vbias 0.30 V, 10 uA), against 74 degrees at the 4.3 mA peak. Below about
0.5 mA the pass device's transconductance is small, the output pole falls
below the gate pole and the Miller split no longer acts. A larger Miller
capacitor made it worse (18.5 degrees), a Miller zero resistor alone gave
27.4 degrees and 20 pF of plain output capacitance 27.5 degrees. A minimum
load would have needed about 0.3 mA (53 degrees), over the 0.2 mW bias
budget. The output capacitance is now 17.5 pF in series with 1 kohm, whose
zero near 9 MHz restores the phase where the two poles meet, and 2.4 pF of
plain bypass for the pair's 2f0 current. With 1.35 pF of bypass the rail
carried 31 mV peak to peak at 2f0 (amp bench, tt). The Miller capacitor
has 6 kohm in series. The least margin is now 57.5 degrees at tt, 60.4 at
ss_hot, 56.1 at ss_cold and 54.3 at ff_cold (reg bench, 24 load cases from
the idle pair to 4.4 mA), each at 14 to 28 uA of load.

6.2 Regulation error at the start-up peak
-----------------------------------------

At ss_cold and 4.4 mA the rail sat at 0.7911 V. Of the 8.9 mV, 3.6 mV was
the regulator's bias current across the 1 kohm reference source, and the
rest the error amplifier, whose output sits near 0.45 V at that load.
Longer load devices lowered the pass gate further (0.7899 V), and a wider
input pair gained 0.3 mV at 1.2 degrees of margin. The bias current is now
2 uA (166 kohm into a 40 to 1 mirror), which gives 0.7934 V at ss_cold and
0.7933 V at ss_hot.

6.3 Soft-start resistor loaded the reference while disabled
-----------------------------------------------------------

The device that holds the soft-start capacitor at zero while en is low
also held one end of the 20 kohm resistor, so the regulator drew 40 uA
from vref while disabled. A PMOS switch now opens the resistor while en is
low, and the disabled regulator draws at most 6 pA from vref (reg bench).

7. Crossings
============

``make crossings`` runs the shortest bench of each block once, nominal, at
two points inside the specification's ranges that the locked corners leave
out: ss at -40 C and 1.32 V with bcs passives (ss_cold_hv), and ff at 85 C
and 1.08 V with wcs passives (ff_hot_lv). Both are defined in
``benches/extra.toml``. The run at commit 5f14a67 (schematic blocks, drawn
core extracted) gave the figures below, failures included.

.. list-table::
   :header-rows: 1

   * - Bench
     - Figure
     - ss_cold_hv
     - ff_hot_lv
   * - reg
     - phase margin, least over the load range
     - 51.4 deg
     - 70.7 deg
   * - amp
     - envelope overshoot after a 5% vref step
     - 21.4% (fails 20%), drain 1.328 V
     - 4.8%, drain 1.240 V
   * - lut
     - gm_ratio at the start-up bias
     - 0.36 (fails 2.5)
     - 1.18 (fails 2.5)
   * - quad
     - phase error, duty (nominal)
     - 0.65 deg, 25.7 to 26.0%
     - 0.90 deg, 25.7 to 26.2%
   * - toggle
     - div16 error at 5.6 GHz, worst phase peak
     - 0.0001%, 107.8% of vdd
     - 0.051%, 103.4% of vdd
   * - core
     - small-signal span at code 100
     - 966 MHz
     - 837 MHz

The amp figures are from a rerun at commit 28d0227, after the start-up
noise was cut short (note 2.18). The amplitude loop of note 1.21 overshoots
by 21.4% at ss_cold_hv there, against 23.3% at commit 5f14a67, and its
start-up takes the drain to 1.328 V, so it is listed in
``signoff/pending`` as the crossing case crossing_amp. The loop
before it overshot by 27.4% there and 18.8% at ff_hot_lv. The lut failures
are those of the locked corners. The whole circuit at the
crossings (``make crossings-lo``) was not run. The quad and toggle rows
are of the pass-gate gating of note 4.33, rerun at commit 5a3c6eb. The NOR
gating of note 4.18 gave 0.67 and 0.92 degrees with 25.0 to 25.9% duty
there, and the divider before it 37.7 to 37.9% duty at ss_cold_hv and 34.0
to 34.5% at ff_hot_lv.

8. Model and logic views
========================

8.1 Search on the model met an unknown bank code
------------------------------------------------

The first cal-mc run (tt, 20 samples) stopped every sample with "code is
unknown while en is high". lo_search resets only on a falling en, and en
started at 0, so code stayed unknown until the first reference edge, after en
had risen. The cal-mc top now starts en unknown and drives it low at 1 ns.

8.2 Varactor sweep on the whole extracted core too slow
-------------------------------------------------------

1225 AC points of the varactor channel on the whole extracted core took
125 CPU-s at tt, because each point solves the whole core. The sweep now runs
on the elements that touch var_p and var_n, with their other nodes tied to
vss, in 6 CPU-s, and the branch C agrees within 2 fF. Reducing all 25
varactor rows for 8 swings in Icarus took over 100 CPU-s; a lookup by
bisection, 180 points a cycle and one reduction per swing value, done only
when first needed, bring a model sweep to about 10 s.

8.3 Transistor run of the model bench
-------------------------------------

With the toggling divider, the stopped TSPC and the standard-cell bank
drivers, the model bench's VCO transient ran at about 1.9 CPU-s per simulated
ns (tt). Without the TSPC and the drivers it ran at about 1.0, and with the
divider's clock pair replaced by a MIM of its input capacitance at about
0.55. The transistor frequencies moved by less than 0.15%. Code 0 was first
read 130 ns after en, before the tank at ss_cold had started (swing 0.3 mV,
model_match 3.1% and pn -52.7 dBc/Hz there), so it is now read 260 ns after
en. ss_hot then gave 0.480% and ss_cold 0.636%.

8.4 Model frequency against the transistors
-------------------------------------------

The model reads low at every code and corner. Three attempts at tt are
recorded. The first bench gave 1.038% (code 0). Sine-driven transients of
the extracted core at tt (code 0, 5.19 GHz) agreed with the block AC runs
within 0.2 fF for a purely differential drive with vtune held by a source,
so the block runs and the first-harmonic reduction are sound. Fed through
1 kohm alone, vtune carried the varactors' second harmonic, and the driven
core fell to 902.2 fF from 913 fF. The bench now holds vtune with a 40 um
MIM at the pin, as a loop filter's shunt capacitor would, which gave 0.940%.
The model then took the series R-L resonance, (2 pi f)^2 = 2/(L C) - (R/L)^2,
in place of Q fixed at 4.9 GHz, which gave 0.896% at tt, 1.274% at ss_hot
and 0.784% at ff_cold. A run with the tank nodes saved showed a common-mode
second harmonic of 37 mV and a tank DC of 0.745 V against the 0.8 V of the
block runs. The second harmonic takes about 10 fF per node off the
first-harmonic capacitance (0.5% of frequency), and the model has no
common-mode term. About 7 fF per node at tt is still unexplained. The
varactor channel's mean sat at +13.8 mV instead of 0 V, which points to
rectification in its junction. Not fixed yet.

8.5 Search bench
----------------

In Icarus 13, ``$isunknown`` of a concatenation returned 1 inside an
expression although every bit was known, and 22 of 57 checks of one group
failed with correct outputs. The bench finds unknown bits with a reduction
XOR. An automatic task that waited and wrote an output argument into an
array element with a variable index crashed vvp (exit 139); the planner now
solves into locals. One case raised en exactly on a reference edge, and the
synchroniser and the bench's window schedule then disagreed by one edge;
every en edge of the bench now falls between reference edges. The slow and
fast tanks of the bench carry wider varactors than the design, so that 25
and 38 counts can be reached at every step.

8.6 Search logic through the stock flow
---------------------------------------

The logic went through the kit's stock OpenROAD flow (slow and fast corners
repaired together, one thread) with no routing, DRC or antenna violation,
so no design change was made. Timing is judged with the kit's own slow and
fast Liberty, revision 0.1.4, while the flow's platform copies are revision
0.1.3, and the slow corner's ref_clk setup slack moved from 10.71 ns to
10.63 ns between them. The router's DRC report is empty when the layout is
clean, so its count is checked against the router's last logged count.

8.7 Common-mode second harmonic in the model
---------------------------------------------

The residual of note 8.4 is the tank's common-mode second harmonic. A
copy of the model bench's transistor deck with the tank, channel, vtune and
vreg nodes saved (tt, code 0, read over 290 to 300 ns on a uniform time
grid) gave a common-mode second harmonic of 41.1 mV at 25.9 degrees to the
differential fundamental, a tank DC of 0.788 V with vreg at 0.791 V, and a
channel mean of +1.0 mV. The 0.745 V and +13.8 mV of note 8.4 are not
seen in this record. A DC sweep of the varactor branch (channel from -0.6
to 0.6 V, vtune 0 to 1.2 V, tt) found the channel current linear within
0.1%, so there is no junction rectification to model, and the tank DC
moves the core by under 1 fF (note 8.4). Neither is in the model.

The model now predicts the second harmonic from block runs. The pair's DC
drain current of one node over the differential swing (operating points of
the pair runs) and the varactor branch's own second-harmonic current (from
its C-V) flow into both nodes, and an AC run of the tank in common mode
(regulator, inductor, extracted core at rest, buffers, detector) gives
their impedance at 2 f. At tt, code 0, the model's equations on the
bench's parameter file give 0.295 mA from the pair
and 1.551 mA from the varactor into 4.95 - j24.6 ohm, so 39.6 mV at 22.1
degrees, which the varactor row then sees in its first harmonic (7.7 fF
less per node). The varactor, not the pair, drives most of it. The table
below gives model.freq_error_pct (model bench) at commit 292aada and with
the change on top of it. The tt and ff_cold figures at 292aada were rerun
and agree with the CI run of commit 6474462, from which the ss_hot and
ss_cold figures before are taken.

.. list-table::
   :header-rows: 1

   * - Corner
     - Before
     - After
   * - tt
     - 0.598
     - 0.223
   * - ss_hot
     - 0.480
     - 0.150
   * - ss_cold
     - 0.636
     - 0.222
   * - ff_cold
     - 0.699
     - 0.298

The model still reads low, by 0.07% at code 0 to 0.22% at code 7 (tt),
and the residual grows with the bank code. The vtune pin carried 7.0 mV of
second harmonic at 160 degrees in the same record, which the branch runs
do not see because they hold vtune with a source, and the bank switches'
junctions are taken at rest. Both are candidates for the rest.

The cal-mc bench uses the same parameters, so it now lands higher. At tt
with 2 mismatch samples it landed on code 4 with 30.05 to 30.12% margin,
where the same clone without the change landed on code 3 with 22.59 to
22.61%. Each sample takes 4.9 to 5.0 CPU-s against 2.6 to 2.7, of which
1.0 s is the common-mode AC run, because each of its eight sweeps solves
the regulator's operating point again.

8.8 Simulator warnings inside echoed rows
-----------------------------------------

A 100-sample cal-mc run at commit 28d0227 lost 2 of the 100 ss_cold samples
(44 and 77), because the common-mode AC run's warning "singular
matrix" on an inner node of the regulator's Miller resistor landed in the
middle of an echoed row, and the row was refused as unparsed. ngspice
writes warnings to stderr unbuffered and rows to stdout through a buffer,
and the command benches sent both to one file. The runs now keep the two
streams in separate files, read rows from stdout alone, and still fail on
an error line in either.

8.9 Search bench tanks without the common-mode term
---------------------------------------------------

The clean-clone CI run of commit 6e092e3 stopped the search bench with
"pair_i missing", because the model now requires the pair current and the
common-mode impedance and the search bench's own tank files had neither.
With search_bench giving no value, the planted keep_threshold fault could
catch nothing either. The files now carry a zero pair current and a zero
common-mode impedance, so their tanks have no second harmonic, and the
bench and the fault run as before (0 failures, and 24 with the fault applied
to a copy).
