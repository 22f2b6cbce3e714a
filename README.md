# lerwick-lo

lerwick-lo is a quadrature local-oscillator IP for an IEEE 802.15.4 receiver on IHP SG13G2. From the 1.2 V core supply and a 40 MHz reference it delivers four 25%-duty phases, 90 degrees apart, across 2.40 to 2.50 GHz into the 50 fF switch gates of a 4-path mixer. A tail-less NMOS LC VCO at 4.80 to 5.00 GHz runs from a 0.8 V local rail, an amplitude loop holds its swing near 0.4 V peak, and a 3-bit capacitor bank is chosen once at start-up by a binary search that counts the VCO against the reference. The varactor control pin then tunes within the band.

## 1. Block diagram

The signal path and the search loop are shown below.

    vdd ──► regulator (soft start) ──vreg 0.8 V──► tank_inductor centre tap
    vref ─┴──► amp_loop ──vbias──┐
                 ▲ peak          ▼
           tank_p/tank_n ◄── vco_core (pair, AC-coupled varactors, bank) ◄── vtune, code[2:0]
                  │
          vco_buffer x2 (self-biased, AC-coupled)
                  │ clk_p/clk_n
             div2_quad ──► lo_i_p lo_q_p lo_i_n lo_q_n (50 fF each)
                  │ q0 (q90, q180, q270 carry equal copies of the gate)
             tspc_div8 ──div16──► lo_search (RTL, d_cosim) ◄── ref_clk, en
                                      └──► code[2:0], count_en, done, fail

Each block is one hand-written SPICE subcircuit in `circuits/`, with the reason for each size beside the device. The search logic is synthesisable SystemVerilog in `rtl/`.

| Block | File | Contents |
|---|---|---|
| regulator | circuits/regulator.spice | PMOS pass device, 5-transistor OTA with NMOS input pair, soft start, enable |
| amp_loop | circuits/amp_loop.spice | peak detector biased at vref/2 against a replica at vref, error transconductor and 3 pF filter on vbias |
| vco_core | circuits/vco_core.spice | cross-coupled pair with MIM-coupled gates and 56 ohm source resistors, AC-coupled varactor pair, 3-bit MIM bank, fixed MIM |
| tank_inductor | circuits/tank_inductor.spice | lumped 2 nH, 3.08 ohm per half, Q = 10 at 4.90 GHz |
| vco_buffer | circuits/vco_buffer.spice | coupling MIM, self-biased inverter, second inverter |
| div2_quad | circuits/div2_quad.spice | static latch ring, 25% gating, four drivers |
| tspc_div8 | circuits/tspc_div8.spice | clock gate on count_en, three TSPC stages, gate copies on the other phases |
| lerwick_lo | circuits/lerwick_lo.spice | top level, kit standard cells on the logic side, estimated wire loads |
| lo_search | rtl/lo_search.sv | en synchroniser, start-up wait, three search steps |

## 2. Ports

The ports of `lerwick_lo` are listed below.

| Port | Direction | Description |
|---|---|---|
| vdd, vss | supply | 1.2 V core supply (1.08 to 1.32 V) and ground |
| en | input | enable, active high, asynchronous; low resets the logic and turns the regulator off |
| ref_clk | input | 40 MHz reference |
| vref | input | 0.8 V reference for the regulator and the amplitude loop |
| vtune | input | varactor control, 0.1 to 1.0 V, held at vsearch = 0.50 V until done |
| lo_i_p, lo_q_p, lo_i_n, lo_q_n | output | 25% phases at 0, 90, 180 and 270 degrees, each into 50 fF |
| code2..code0, done, fail | output | chosen bank code, search finished, search failed |

## 3. Results

The table below gives each locked figure of the specification as measured here. Every figure is from the schematic (no layout is drawn yet), from `signoff sim signoff/lerwick_lo.toml BENCH --corner ...` runs of 2026-12-25 on this design, with the bench named in the first column. The drain peaks at ss_hot and ss_cold are printed by the deck before the post script voids the run. "void" means that the run gave no figure because the search failed or the divider did not divide, which is written down in `signoff/pending`. Quad figures are mean plus or minus three sigma over 20 fixed-seed mismatch samples.

| Figure (bench) | Limit | tt | ss_hot | ss_cold | ff_cold |
|---|---|---|---|---|---|
| band margin, MHz (lo) | >= 0 | 67.3 | void | void | 51.5 |
| f_low after the search, GHz (lo) | <= 4.80 | 4.665 | void | void | 4.697 |
| f_high after the search, GHz (lo) | >= 5.00 | 5.337 | void | void | 5.382 |
| tuning up from vsearch, MHz (lo) | >= 200 | 432 | void | void | 451 |
| tuning down from vsearch, MHz (lo) | >= 240 | 240.2 | void | void | 233.7 |
| start-up to 90% amplitude, ns (lo) | <= 300 | 55.2 | void | void | 43.6 |
| LO valid from enable, ns (lo) | <= 300 | 1015 (never full swing) | void | void | 30.3 |
| drain peak, V (lo) | <= 1.32 | 1.387 | 1.344 | 1.358 | 1.407 |
| power after the search, mW (lo) | <= 10 | 6.49 | | | |
| chosen code, done, fail (lo) | | 3, 1, 0 | 4, 0, 1 | 4, 0, 1 | 4, 1, 0 |
| lo run time, minutes on one thread (lo) | 60 | 35 | 34 | 33 | 38 |
| phase error, degrees (quad) | <= 3 | 10.4 | void | void | 6.5 |
| duty low, % (quad) | >= 23 | 20.3 | void | void | 25.6 |
| duty high, % (quad) | <= 27 | 29.9 | void | void | 29.3 |
| LO pushing, kHz (push) | <= 300 | 11900 | 9660 | 6365 | 7116 |
| regulator phase margin, degrees (reg) | >= 50 | 71.2 | 72.8 | 73.0 | 70.0 |
| amplitude-loop overshoot, % (amp) | <= 20 | 1.4 | 2.5 | 1.3 | 9.5 |
| Gm / (2/RP + go) at start-up (lut) | >= 2.5 | 2.14 | 1.88 | 1.95 | 2.42 |
| capacitance left, fF (lut) | >= 0 | 772 | 779 | 777 | 763 |

The push figures at ss_cold and ff_cold come from the clean-clone CI run of the same commit, in which the push run at ss_hot was stopped by the kernel for memory (design note 2.6). The drain peak comes from the vtune ramp of the bench, faster than the amplitude loop, and the swing settles at 0.44 V peak at tt (drain 1.28 V). The whole-circuit run at tt is plotted below: the rail ramps in about 100 ns, the tank settles, the three search steps set code 100, 010 and 011, done rises at 778 ns after enable, and vtune then moves to each end of its range.

![Whole-circuit start-up at tt](doc/lo_startup.png)

![LO phases at tt after the search](doc/lo_phases.png)

![gm/ID and go/ID of one pair finger at tt](doc/lut_gmid.png)

The plots are written by `tools/plots.py` from the lo and lut run folders. The sizing arithmetic is in `doc/sizing.rst`, the design review in `doc/design_review.rst` and the design failures met in `doc/design_notes.rst`.

## 4. Use

The project needs the sign-off tool `signoff`, ngspice 45 with the d_cosim Icarus code model (ivlng), Icarus Verilog, Yosys and Python 3, and the IHP SG13G2 kit under `PDK_ROOT`. `signoff run` judges every row of `signoff/lerwick_lo.toml` and ends with one verdict line. Only SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed stands in `signoff/pending`.

Two commands do the set-up and the main jobs.

    make typ      # whole circuit at the typical corner, from enable through the search
    make test     # build, unit and logic tests, then signoff run on every configuration

Further targets are listed below.

| Target | Action |
|---|---|
| make corners | lo bench at tt, ss_hot, ss_cold and ff_cold |
| make wake SUPPLY=1.08 TEMP=-40 | lo bench at one supply and temperature (typical process) |
| make push | supply pushing over codes and the control range, every corner |
| make kick | tank noise at the start-up bias, which sizes the start-up current of the benches |
| make lvs, make pex | fail: the core has no layout yet |
| make model, make cal-mc | fail: the real-number model is not built yet |
