========================
lerwick-lo design review
========================

1. Findings
===========

The plan was reviewed before design work by working concrete failing cases
through it. The table below carries each finding with its severity, the fix
taken into the design and the run that covers it. A row of the sign-off
configuration is named as ``bench.figure``. Where the covering run is not
built yet, the row stands in ``signoff/pending``.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - Item
     - Failing case
     - Severity
     - Fix or reason for none
     - Covered by
   * - R1
     - With the gates at 0.8 V and the pair sized for 2.5 times the loss at
       ss_hot, nothing limits the swing short of triode, so the drain peaks
       near 1.5 V against 1.32 V.
     - fatal
     - Amplitude loop (amp_loop) on MIM-coupled gates, vbias precharged to
       0.5 V while en is low (design note 1.4), rail soft start of about
       100 ns.
     - ``lo.drain_peak_v`` and ``lo.startup_ns`` at every corner,
       ``amp.overshoot_pct`` (amp bench)
   * - R2
     - A varactor whose gate sits at the tank's 0.8 V DC tunes only for vtune
       below about 0.6 V, so vsearch = 0.55 V leaves 5 to 40 MHz of upward
       tuning.
     - fatal
     - Varactor channel AC-coupled to the tank through 2 pF and held at vss
       through rppd, gate on vtune. vsearch is chosen from the first-harmonic
       C-V so that every code tunes at least 200 MHz up and 240 MHz down.
     - ``lo.f_low_ghz``, ``lo.f_high_ghz``, ``lo.band_margin_mhz`` at every
       corner, own rows ``lo.tune_up_mhz`` and ``lo.tune_down_mhz``, and the
       split printed by the lut bench (``lut.tune_up_mhz``,
       ``lut.tune_down_mhz``, ``lut.vsearch_balanced_v``)
   * - R3
     - Reading the counter at the reference edge that closes the window reads
       28 or 29 counts at 5.00 GHz, or a torn value.
     - serious
     - Window, counter and compare in the div16 domain, single-bit flags
       back to the reference domain, 6 reference cycles a step.
     - ``tests/rtl/tb_lo_search.sv`` (edge-of-count cases), lo bench at
       every corner
   * - R4
     - Unequal loads on the four 50% nodes skew two edges by 2.7 ps
       (2.4 degrees) before mismatch.
     - serious
     - Identical copies of the TSPC clock gate on all four nodes, and the
       quad bench includes the TSPC and its copies.
     - ``quad.phase_error_deg``, ``quad.duty_min_pct``,
       ``quad.duty_max_pct`` with 20 samples at every corner
   * - R5
     - A noiseless symmetric deck need never oscillate, and a dead VCO then
       looks like a search that chose code 000.
     - serious
     - The benches start the tank from a seeded random current sized from
       ``.noise`` (kick bench). The logic raises fail and keeps done low
       when a window counts outside 26 to 37 or when the div16 domain stops
       acknowledging windows.
     - kick bench, ``lo.startup_ns``, the stuck-div16 cases of
       ``tests/rtl/tb_lo_search.sv``
   * - R6
     - Power taken at the ss_hot sizing current gives 11 to 13 mW.
     - serious
     - The amplitude loop sets the steady current, and power is taken at tt
       from the oscillating current after the search.
     - ``lo.power_mw`` at tt
   * - R7
     - The whole-circuit run at 1 ps steps exceeds the default time-out.
     - serious
     - Largest step 3 ps (design note 2.11), 60 minutes allowed on lo,
       faults aimed at short benches, sampled rows with their corners.
     - lo run time per corner in the README results table
   * - R8
     - A time-averaged C-V and the series-form inductance keep the model
       from 0.5% frequency agreement.
     - serious
     - The model must use Lp = L(1 + 1/Q^2) and first-harmonic capacitance.
       The model (model/lo_vco.sv) does both, with its parameters from
       block AC runs at the corner (doc/model.rst).
     - ``model.freq_error_pct`` (model bench, every corner)
   * - R9
     - Pushing taken only at vsearch misses the control voltage, where
       df/dvreg can equal the VCO gain.
     - serious
     - The AC-coupled varactor of R2 removes vreg from its bias, and the
       push figure is the worst over codes 0, 4 and 7 and over vtune.
     - ``push.df_lo_khz`` at every corner
   * - R10
     - The static divider toggles near 5.6 GHz at code 000 during the search
       at 1.08 V.
     - minor
     - Toggle rate of 5.6 GHz budgeted at ss_hot and ss_cold with the full
       load.
     - own row ``toggle.div16_ratio_error_pct`` (toggle bench, 5.6 GHz,
       every corner), met at every corner in the README's results
   * - R11
     - Node capacitances computed with 2 nH instead of 2.02 nH were 1% high.
     - minor
     - Node capacitance taken as 2/(w^2 Lp).
     - ``lut.c_left_ff`` (``tools/lomeasure/tank.py``)

2. Second review cases
======================

The two cases below came from a second reading of the plan. Both held for the
plan as written.

.. list-table::
   :header-rows: 1
   :widths: 6 34 30 30

   * - Case
     - Failing case
     - Fix
     - Covered by
   * - S1
     - The range rows judge the one code that a single lo run chose. A
       window that can read either of two counts can ship a code whose
       varactor reaches only 4.98 GHz.
     - The lo bench prints the tuning from vsearch to each end of the
       control range, and the project's own rows hold it to at least
       200 MHz up and 240 MHz down at every corner, so either neighbour of
       a code is covered.
     - own rows ``tune_up`` and ``tune_down`` (``lo.tune_up_mhz``,
       ``lo.tune_down_mhz``), met at every corner in the README's results
   * - S2
     - A vref step moves vreg too, and the swing of a voltage-biased VCO
       follows vreg on its own, so a poorly damped amplitude loop shows
       little overshoot.
     - The amp bench drives the regulator and the amplitude loop from
       separate references and steps only the loop's.
     - ``amp.overshoot_pct`` at every corner

3. Degenerated pair and integrating loop
========================================

The amplitude loop could not hold the swing of the bare pair (design note
1.1), so the core gained a 56 ohm rppd in each source and the pair grew to
28 fingers, and the loop became an integrator with a precharged vbias
(design note 1.4). Both changes were worked through the cases below.

.. list-table::
   :header-rows: 1
   :widths: 6 34 30 30

   * - Case
     - Failing case
     - Outcome
     - Covered by
   * - D1
     - The degenerated Gm at the start-up point falls below the 2.5 times
       the loss of the sizing rule.
     - Holds as a fault. The lut bench gives 2.1 at tt and 1.9 at ss_hot.
       More fingers or less degeneration restore the rule but move the
       amplitude fold above the set point. The row stays open.
     - ``lut.gm_ratio`` (pending), ``lo.startup_ns`` at every corner
   * - D2
     - The source drop takes headroom from the drain at the trough of the
       swing.
     - Does not hold. The sources sit at 0.12 V at the start-up current
       (lut bench, tt) and at about 0.07 V at the oscillating mean current
       of 2.6 mA, against a drain trough of about 0.34 V.
     - ``lut.source_v``
   * - D3
     - The resistors add noise to the tank.
     - Open until the phase-noise estimate exists, because the Leeson
       estimate takes its excess-noise factor as given.
     - ``model.pn_dbc`` (pending)
   * - D4
     - An integrating amplitude loop starts vbias from a precharge of 0.5 V,
       not from vreg, so the pair no longer starts at the gm/ID design
       point with its gates at 0.8 V.
     - Holds as a change of the plan. The precharge keeps the loop from
       slewing vbias down through the amplitude fold, which the type-0 loop
       did. The start-up margin now comes from the loop winding vbias up,
       and the sizing figure at 0.8 V stays the plan's definition.
     - ``lo.startup_ns`` and ``lo.drain_peak_v`` at every corner,
       ``amp.overshoot_pct``

4. Review of the first landing
==============================

The whole circuit at the typical corner was then reviewed from its
netlists, benches and waveforms, with runs at tt and at points outside the
locked corners. Its findings V1 to V14 are carried below with the fix taken
and the row or run that covers each. Where the fix is not made, the reason
is given and the row stands in ``signoff/pending``.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - Item
     - Failing case
     - Severity
     - Fix or reason for none
     - Covered by
   * - V1
     - The latch ring does not divide at 1.08 V at ss_hot and ss_cold,
       and stops near 5.36 GHz at ff, 1.08 V and 85 C.
     - fatal
     - The divide-by-two is now a tail-less CML latch ring clocked by the
       tank through 60 ohm (design notes 4.8 to 4.10). It divides at
       5.6 GHz from a 0.30 V tank at every corner, and div16 counts every
       edge. Each 25% phase is now formed by a pass gate behind phase
       inverters from the falls of two opposite 50% phases (note 4.33),
       fed by a converter whose second stage is held at its thresholds by
       replicas (note 4.18), and the toggle rows are met at every corner.
       A planted fault that
       clocks the slave by the master's phase stops the ring; the toggle
       post reads a stopped phase as its least ratio error (note 4.20).
     - own rows ``toggle.div16_ratio_error_pct`` and
       ``toggle.lo_i_p_ratio_error_pct`` (toggle bench, every corner),
       planted fault ``tests/faults/slave_clock_phase.patch``, lo bench at
       every corner
   * - V2
     - Triangular pulses, and gating through about five untimed stages
       multiplies the per-instance length mismatch: 10.4 degrees at three
       sigma at tt.
     - fatal
     - Partly fixed. The pulse width no longer follows the duty of the
       50% phases, and the phases swing rail to rail at every corner
       (nominal quad bench, note 4.33), so the whole circuit's start-up
       row reads full-swing phases. With 20 samples the converter stages
       set the phase error and the duty spread (notes 4.19 and 4.25), and
       the three quad rows are open with their figures in
       ``signoff/pending``. Open.
     - ``quad.phase_error_deg``, ``quad.duty_min_pct``,
       ``quad.duty_max_pct`` with 20 samples at every corner
   * - V3
     - The push figure was a bench artifact of steps read before the
       varactor node settled, and the real pushing is close to the limit.
     - serious
     - The push bench steps each rail alone both ways after five time
       constants, waits 900 ns for the start-up, and frees each code's
       plots (notes 2.13 and 2.19). The bank plate drivers now run from
       vreg. The bench costs about 130 CPU-minutes a corner, so it runs
       with ``make push`` outside CI. It misses 300 kHz at every corner at
       vtune 0.1 V, where vdd reaches the swing through the amplitude
       loop's supply and through the buffers and bank drivers, and the
       varactor turns the swing into frequency (note 2.19). Open, with the
       figures in ``signoff/pending``.
     - ``push.df_lo_khz`` (``make push``)
   * - V4
     - vreg ripple at 1 MHz reaches the varactor channel through its
       3 MHz high-pass.
     - serious
     - The varactor bias resistor is 5 kohm (corner near 12 MHz). One
       ripple run at tt gave 113 kHz at the LO for 20 mV at 1 MHz on vdd
       through the regulator (note 2.14).
     - ``make ripple`` (outside CI), recorded in note 2.14
   * - V5
     - The degenerated pair has an amplitude fold near 0.35 V, and the
       oscillation stopped after a vtune step in the push run.
     - fatal
     - Partly fixed. The loop now gets feedforward from the bank bit
       lines and from vtune onto vbias, is frozen until vreg is up, and
       the bank bias resistors are 10 kohm (notes 1.16 to 1.21). The
       least swing, after the upward vtune move, meets 0.30 V at tt and
       ff_cold and misses it at ss_hot and ss_cold, with the figures in
       ``signoff/pending``. Three attempts are recorded (notes 1.6 to 1.15
       and 1.21). Open.
     - own row ``disturb.swing_min_v`` (disturb bench, every corner)
   * - V6
     - The pair starts from a 0.5 V precharge, where the gm/ID rule does
       not hold, and the rule was evaluated at 0.8 V.
     - serious
     - vbias is now precharged to vref through 8 um switches while en is
       low, and a step from enb takes about 0.2 vdd off at en, so the pair
       starts near its settled bias and the tank starts 40 to 190 ns after
       en (notes 1.17 and 1.22). With RP from an AC run of the whole tank
       the rule misses 2.5 at every corner at the locked 0.8 V point, with
       the figures in ``signoff/pending``. Three attempts to reach 2.5 are
       recorded (notes 1.11 and 1.15). Open.
     - ``lut.gm_ratio`` at every corner, ``lo.startup_ns``,
       ``lo.drain_peak_v``
   * - V7
     - The tuning windows opened before the tank settled, and vtune moved
       faster than any tuning loop.
     - serious
     - vtune moves at 5 V/us, each end is read after 60 ns of settling,
       and vsearch is 0.40 V from the lut split (note 2.8).
     - ``lo.tune_up_mhz``, ``lo.tune_down_mhz``, ``lo.drain_peak_v`` at
       every corner
   * - V8
     - Symmetric known answers let a swapped pair, a flipped sign, min for
       max, a fixed vdd or an ignored fail pass, and a glitch set
       startup_ns.
     - serious
     - Asymmetric lo records at 1.08 V, start-up judged as staying above
       90%, a cosim case that ends at code 110, count-range and stuck-high
       cases in the logic bench. Each of these changes was tried in a copy
       and caught: swapped tune_up and tune_down, a flipped sign and min
       for max in lo_valid_ns, vdd fixed at 1.2 V, fail ignored, LO
       validity judged to the end of the record, min for max in the band
       margin, the alive count of 16, the count range moved by one at
       either end, the keep count at 30, the en synchroniser not cleared,
       and the code bits reversed in the cosimulation wrapper.
     - ``tests/test_lo.py``, ``tests/rtl/tb_lo_search.sv``,
       ``make test-cosim``
   * - V9
     - lo_valid_ns printed the record's end when no cycle qualified, and
       validity was judged out of band.
     - serious
     - Judged at vsearch up to the end of its hold after the search, with
       no figure when never valid (note 2.9).
     - ``lo.lo_valid_ns`` at every corner
   * - V10
     - The regulator's phase margin was 23 to 27 degrees with an idle pair,
       and vreg's DC value was not shown at dropout.
     - serious
     - Damped output capacitance and a Miller zero resistor, shown over 24
       load cases from the idle pair to 4.4 mA; vreg is 0.7934 V at
       ss_cold and 4.4 mA (notes 6.1 to 6.3).
     - ``reg.pm_deg`` at every corner, ``reg.vreg_full_v``
   * - V11
     - The documents disagreed with the files.
     - minor
     - R1, R5, R7 and R10 corrected, each number stated once, and the
       README's results written by ``tools/results.py`` from a named run.
     - reading
   * - V12
     - CI took about 62 minutes on 8 cores and would not land on 2.
     - serious
     - Tool installation moved into ``tools/setup.sh``, a ledger of every
       run's time printed by ``make test``, the largest lo step chosen
       against a 1 ps run (note 2.11), the first search window at 300 ns,
       the push bench moved out of CI, a shorter disturb bench. The
       clean-clone CI run of commit 03e0a12 spent 166.7 CPU-minutes in its
       simulations (lo 115.2, about 29 a corner) and took 37 minutes on
       8 cores. The divider and loop of later commits raised it to 206.9;
       the start-up noise now ends 150 ns after en and the lo deck runs at
       reltol 1e-3 (note 2.18). The clean-clone CI run of commit 6474462,
       with the model, cal-mc, search and flow benches added, spent 180.8
       CPU-minutes and took 26.8 minutes on 8 cores, and that of commit
       6d963b4 180.3 CPU-minutes and 27.1 minutes.
     - the ledger in the README
   * - V13
     - A divider that drops edges passed the search with code 000.
     - serious
     - Only windows that count 26 to 37 acknowledge, so any other count
       fails the step (note 3.4).
     - ``tests/rtl/tb_lo_search.sv`` (counts 25, 26, 37, 38, half rate)
   * - V14
     - The whole-circuit operating point depended on .ic on bistable nodes
       and failed at one crossing.
     - serious
     - The lo and quad decks ramp vdd from zero before en (notes 2.10 and
       4.3).
     - lo at every corner, ``make crossings``, ``make crossings-lo``

5. Conditions of the stated figures
===================================

.. list-table::
   :header-rows: 1
   :widths: 6 34 30 30

   * - Case
     - Failing case
     - Fix
     - Covered by
   * - W1
     - Power, drain limit and band margin held only at vsearch, at slow
       vtune and for one landing.
     - Each condition now stands beside its figure; vtune slew is an
       operating condition.
     - reading
