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

RESULTS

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
