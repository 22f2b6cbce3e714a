// ==============================================================================
// tb_lo_search.sv    Self-checking testbench of the band search
// ==============================================================================

`timescale 1ns/1fs

module tb_lo_search;

    // ------------------------------------------------------------------------
    // Bench constants
    // ------------------------------------------------------------------------

    localparam real REF_PERIOD   = 25.0;      // ns, 40 MHz
    localparam real WINDOW       = 100.0;     // ns, four reference periods
    localparam real DONE_LIMIT   = 825.0;     // ns from en
    localparam real EDGE_GUARD   = 0.010;     // ns, least div16 edge spacing from a window edge

    localparam int  FIRST_WINDOW_EDGE = 13;   // reference edges after en, counting from 1
    localparam int  STEP_EDGES        = 6;
    localparam int  DONE_EDGE         = 30;

    localparam int  VCO_STUCK_LOW  = 0;
    localparam int  VCO_STUCK_HIGH = 1;
    localparam int  VCO_TUNED      = 2;       // f = f0 - code * step, phase continuous
    localparam int  VCO_ANCHORED   = 3;       // fixed f, edges on a fixed grid

    // ------------------------------------------------------------------------
    // Device under test
    // ------------------------------------------------------------------------

    reg        en;
    reg        ref_clk;
    reg        div16;
    wire [2:0] code;
    wire       count_en;
    wire       done;
    wire       fail;

    lo_search dut (
        .en       (en),
        .ref_clk  (ref_clk),
        .div16    (div16),
        .code     (code),
        .count_en (count_en),
        .done     (done),
        .fail     (fail)
    );

    // ------------------------------------------------------------------------
    // Reference clock
    // ------------------------------------------------------------------------

    initial ref_clk = 1'b0;
    always #(REF_PERIOD / 2.0) ref_clk = ~ref_clk;

    // ------------------------------------------------------------------------
    // Result bookkeeping
    // ------------------------------------------------------------------------

    integer failures = 0;
    integer checks   = 0;

    task automatic check(input string name, input bit ok, input string detail);
        checks = checks + 1;
        if (ok) begin
            $display("PASS  %-44s %s", name, detail);
        end else begin
            failures = failures + 1;
            $display("FAIL  %-44s %s", name, detail);
        end
    endtask

    // ------------------------------------------------------------------------
    // Behavioural VCO, seen through the divide-by-16
    // ------------------------------------------------------------------------

    integer vco_mode   = VCO_STUCK_LOW;
    real    vco_f0     = 5.0;     // GHz at code 000
    real    vco_step   = 0.0;     // GHz per code
    real    vco_anchor = 0.0;     // ns, one rising edge of the anchored grid
    real    last_rise  = 0.0;

    // Windows of the current run, from the reference schedule
    real    window_open  [0:2];
    real    window_close [0:2];
    integer model_count  [0:2];
    real    edge_margin;

    function automatic real div16_period(input real f_vco_ghz);
        div16_period = 16.0 / f_vco_ghz;
    endfunction

    function automatic real vco_frequency(input [2:0] bank);
        vco_frequency = vco_f0 - vco_step * bank;
    endfunction

    task automatic record_rise(input real t);
        real distance;
        for (int k = 0; k < 3; k++) begin
            if (t > window_open[k] && t <= window_close[k])
                model_count[k] = model_count[k] + 1;
            distance = (t > window_open[k]) ? t - window_open[k] : window_open[k] - t;
            if (distance < edge_margin) edge_margin = distance;
            distance = (t > window_close[k]) ? t - window_close[k] : window_close[k] - t;
            if (distance < edge_margin) edge_margin = distance;
        end
    endtask

    initial begin : vco
        real period;
        real next_rise;
        div16 = 1'b0;
        forever begin
            if (vco_mode == VCO_STUCK_LOW || vco_mode == VCO_STUCK_HIGH) begin
                div16 = (vco_mode == VCO_STUCK_HIGH);
                @(vco_mode);
            end else begin
                if (vco_mode == VCO_ANCHORED) begin
                    period    = div16_period(vco_f0);
                    next_rise = vco_anchor + period * $ceil(($realtime - vco_anchor) / period + 1.0e-9);
                end else begin
                    period    = div16_period(vco_frequency(code));
                    next_rise = last_rise + period;
                    if (next_rise <= $realtime) next_rise = $realtime + period / 2.0;
                end
                #(next_rise - $realtime) div16 = 1'b1;
                last_rise = $realtime;
                record_rise(last_rise);
                #(period / 2.0) div16 = 1'b0;
            end
        end
    end

    // ------------------------------------------------------------------------
    // Output monitors
    // ------------------------------------------------------------------------

    real t_en;
    real t_count_en_rise, t_count_en_fall, t_done, t_fail;
    integer count_en_rises, done_rises, fail_rises;
    integer closing_seen;
    integer dut_count [0:2];

    always @(posedge count_en) begin t_count_en_rise = $realtime; count_en_rises++; end
    always @(negedge count_en) if (en) t_count_en_fall = $realtime;
    always @(posedge done)     begin t_done = $realtime; done_rises++; end
    always @(posedge fail)     begin t_fail = $realtime; fail_rises++; end

    // White-box view of the count that each window closes with
    always @(posedge div16) begin
        if (en && dut.closing && closing_seen < 3) begin
            dut_count[closing_seen] = dut.count_next;
            closing_seen = closing_seen + 1;
        end
    end

    // ------------------------------------------------------------------------
    // Run helpers
    // ------------------------------------------------------------------------

    real first_edge;

    function automatic bit same_time(input real a, input real b);
        same_time = (a - b < 0.001) && (b - a < 0.001);
    endfunction

    task automatic wait_until(input real t);
        if (t > $realtime) #(t - $realtime);
    endtask

    function automatic real edge_time(input integer index);
        edge_time = first_edge + (index - 1) * REF_PERIOD;
    endfunction

    // en rises at an offset after a rising reference edge. A negative offset
    // raises en at once, wherever the reference clock stands.
    task automatic start_run(input real offset);
        en = 1'b0;
        if (offset >= 0.0) begin
            @(posedge ref_clk);
            #(offset);
        end
        t_en       = $realtime;
        first_edge = REF_PERIOD / 2.0 + REF_PERIOD * $floor((t_en - REF_PERIOD / 2.0) / REF_PERIOD + 1.0);
        for (int k = 0; k < 3; k++) begin
            window_open[k]  = edge_time(FIRST_WINDOW_EDGE + STEP_EDGES * k);
            window_close[k] = window_open[k] + WINDOW;
            model_count[k]  = 0;
            dut_count[k]    = -1;
        end
        edge_margin     = 1.0e9;
        closing_seen    = 0;
        count_en_rises  = 0;
        done_rises      = 0;
        fail_rises      = 0;
        t_count_en_rise = -1.0;
        t_count_en_fall = -1.0;
        t_done          = -1.0;
        t_fail          = -1.0;
        en = 1'b1;
    endtask

    task automatic check_reset(input string name);
        check({name, " reset outputs"},
              code === 3'b100 && count_en === 1'b0 && done === 1'b0 && fail === 1'b0,
              $sformatf("code=%b count_en=%b done=%b fail=%b", code, count_en, done, fail));
    endtask

    task automatic stop_run();
        en = 1'b0;
        #1;
    endtask

    // Expected code from the counts that the windows must see
    function automatic [2:0] model_code();
        reg [2:0] bank;
        bank = 3'b000;
        for (int k = 0; k < 3; k++)
            if (model_count[k] >= 31) bank[2 - k] = 1'b1;
        model_code = bank;
    endfunction

    // ------------------------------------------------------------------------
    // Search that must finish
    // ------------------------------------------------------------------------

    // The window model counts the div16 rises inside each window. A stated
    // code or count below 0 leaves that part to the model alone.
    task automatic run_search(input string name, input integer mode, input real f0,
                              input real step, input real phase, input real offset,
                              input integer stated, input integer stated_0,
                              input integer stated_1, input integer stated_2);
        reg [2:0] expected;
        bit       counts_ok;
        string    counts_text;

        vco_mode = VCO_STUCK_LOW;
        #1;
        check_reset(name);

        vco_f0   = f0;
        vco_step = step;
        start_run(offset);
        vco_anchor = window_open[0] + phase * div16_period(f0);
        last_rise  = $realtime;
        vco_mode   = mode;

        // Start-up code and divider enable during the wait
        @(posedge ref_clk);
        wait_until(edge_time(FIRST_WINDOW_EDGE - 1) + 1.0);
        check({name, " start-up"}, code === 3'b100 && count_en === 1'b1 && done === 1'b0,
              $sformatf("code=%b count_en=%b at edge %0d", code, count_en, FIRST_WINDOW_EDGE - 1));

        wait_until(edge_time(DONE_EDGE + 4));
        expected = model_code();

        counts_ok = 1'b1;
        for (int k = 0; k < 3; k++) if (dut_count[k] != model_count[k]) counts_ok = 1'b0;
        counts_text = $sformatf("dut %0d/%0d/%0d model %0d/%0d/%0d",
                                dut_count[0], dut_count[1], dut_count[2],
                                model_count[0], model_count[1], model_count[2]);
        check({name, " window counts"}, counts_ok, counts_text);

        check({name, " case well posed"}, edge_margin >= EDGE_GUARD,
              $sformatf("closest div16 edge %.3f ns from a window edge", edge_margin));

        if (stated_0 >= 0)
            check({name, " stated counts"},
                  stated_0 == model_count[0] && stated_1 == model_count[1] &&
                  stated_2 == model_count[2],
                  $sformatf("stated %0d/%0d/%0d", stated_0, stated_1, stated_2));
        if (stated >= 0)
            check({name, " stated code"}, expected == stated[2:0],
                  $sformatf("model %b stated %b", expected, stated[2:0]));

        check({name, " code"}, code === expected && done === 1'b1 && fail === 1'b0,
              $sformatf("code=%b expected %b done=%b fail=%b (f0 %.3f GHz, step %.0f MHz)",
                        code, expected, done, fail, f0, step * 1000.0));
        check({name, " done timing"},
              done_rises == 1 && same_time(t_done, edge_time(DONE_EDGE)) &&
              t_done - t_en <= DONE_LIMIT,
              $sformatf("done at %.3f ns after en, edge %0d at %.3f", t_done - t_en,
                        DONE_EDGE, edge_time(DONE_EDGE) - t_en));
        check({name, " count_en span"},
              count_en_rises == 1 && t_count_en_rise < window_open[0] &&
              same_time(t_count_en_fall, t_done) && t_count_en_fall >= window_close[2] &&
              count_en === 1'b0,
              $sformatf("high from %.1f to %.1f ns after en, last window closes at %.1f",
                        t_count_en_rise - t_en, t_count_en_fall - t_en, window_close[2] - t_en));

        stop_run();
        check_reset({name, " after"});
    endtask

    // ------------------------------------------------------------------------
    // Search that must fail
    // ------------------------------------------------------------------------

    // stop_step < 0 keeps the VCO in mode through the whole run, otherwise
    // div16 sticks at stop_mode shortly before window stop_step opens
    task automatic run_dead(input string name, input integer mode, input real f0,
                            input integer stop_step, input integer stop_mode,
                            input integer fail_edge);
        vco_mode = VCO_STUCK_LOW;
        #1;
        check_reset(name);

        vco_f0   = f0;
        vco_step = 0.0;
        start_run(7.3);
        vco_anchor = window_open[0] + 0.5 * div16_period(f0);
        last_rise  = $realtime;
        vco_mode   = mode;

        if (stop_step >= 0) begin
            wait_until(window_open[stop_step] - 10.0);
            vco_mode = stop_mode;
        end

        wait_until(edge_time(DONE_EDGE + 8));
        check({name, " fail"}, fail === 1'b1 && done === 1'b0 && done_rises == 0 &&
              fail_rises == 1 && same_time(t_fail, edge_time(fail_edge)),
              $sformatf("fail=%b done=%b, fail at %.3f ns after en, edge %0d at %.3f", fail, done,
                        t_fail - t_en, fail_edge, edge_time(fail_edge) - t_en));
        check({name, " divider off"}, count_en === 1'b0 && same_time(t_count_en_fall, t_fail),
              $sformatf("count_en=%b", count_en));

        stop_run();
        check_reset({name, " after"});
    endtask

    // ------------------------------------------------------------------------
    // Tests
    // ------------------------------------------------------------------------

    initial begin
        en = 1'b0;
        #100;

        // Code-dependent VCO, given at code 000 with its step per code. A trial
        // between 4.80 and 4.96 GHz depends on the window phase, which the
        // start offset fixes, so each stated code is for that offset.
        run_search("tuned 4.70 GHz", VCO_TUNED, 4.70, 0.075, 0.0, 7.3, 3'b000, -1, -1, -1);
        run_search("tuned 4.90 GHz", VCO_TUNED, 4.90, 0.075, 0.0, 3.1, 3'b000, -1, -1, -1);
        run_search("tuned 5.05 GHz", VCO_TUNED, 5.05, 0.075, 0.0, 11.9, 3'b010, -1, -1, -1);
        run_search("tuned 5.30 GHz", VCO_TUNED, 5.30, 0.075, 0.0, 19.4, 3'b101, -1, -1, -1);
        run_search("tuned 5.45 GHz", VCO_TUNED, 5.45, 0.075, 0.0, 0.7, 3'b110, -1, -1, -1);
        run_search("tuned 5.60 GHz", VCO_TUNED, 5.60, 0.075, 0.0, 24.2, 3'b111, -1, -1, -1);
        run_search("tuned 5.20 GHz 70 MHz", VCO_TUNED, 5.20, 0.070, 0.0, 5.5, 3'b011, -1, -1, -1);
        run_search("tuned 5.35 GHz 80 MHz", VCO_TUNED, 5.35, 0.080, 0.0, 16.6, 3'b110, -1, -1, -1);

        // Edge of a count. The phase is the first div16 rise after window 0
        // opens, as a share of the period. Windows 1 and 2 open 150 ns later
        // each, so their phases follow from the frequency.
        // 31.0 counts: phases 0.25, 0.75, 0.25 all count 31
        run_search("edge 31.0 counts", VCO_ANCHORED, 4.960, 0.0, 0.25, 7.3, 3'b111, 31, 31, 31);
        // 30.9 counts: a window counts 30 only when its phase is above 0.9
        run_search("edge 30.9 counts phase 0.95", VCO_ANCHORED, 4.944, 0.0, 0.95, 7.3, 3'b011, 30, 31, 31);
        run_search("edge 30.9 counts phase 0.30", VCO_ANCHORED, 4.944, 0.0, 0.30, 7.3, 3'b101, 31, 30, 31);
        run_search("edge 30.9 counts phase 0.65", VCO_ANCHORED, 4.944, 0.0, 0.65, 7.3, 3'b110, 31, 31, 30);
        // 31.1 counts: a window counts 32 only when its phase is below 0.1
        run_search("edge 31.1 counts phase 0.05", VCO_ANCHORED, 4.976, 0.0, 0.05, 7.3, 3'b111, 32, 31, 31);
        run_search("edge 31.1 counts phase 0.70", VCO_ANCHORED, 4.976, 0.0, 0.70, 7.3, 3'b111, 31, 32, 31);
        // 30.0 counts: every window counts 30
        run_search("edge 30.0 counts", VCO_ANCHORED, 4.800, 0.0, 0.50, 7.3, 3'b000, 30, 30, 30);

        // Ends of the counts that some code can give, 26 to 37. Each phase
        // keeps every window on the stated count.
        run_search("least count 26", VCO_ANCHORED, 4.176, 0.0, 0.50, 7.3, 3'b000, 26, 26, 26);
        run_search("most count 37", VCO_ANCHORED, 5.936, 0.0, 0.50, 7.3, 3'b111, 37, 37, 37);

        // Dead or stuck VCO, and a chain that drops or adds edges
        run_dead("stuck div16 low", VCO_STUCK_LOW, 5.0, -1, 0, DONE_EDGE - 12);
        run_dead("stuck div16 high", VCO_STUCK_HIGH, 5.0, -1, 0, DONE_EDGE - 12);
        run_dead("count 25", VCO_ANCHORED, 4.016, -1, 0, DONE_EDGE - 12);
        run_dead("count 38", VCO_ANCHORED, 6.096, -1, 0, DONE_EDGE - 12);
        run_dead("half rate 2.45 GHz", VCO_ANCHORED, 2.45, -1, 0, DONE_EDGE - 12);
        run_dead("VCO stops low before window 1", VCO_ANCHORED, 5.0, 1, VCO_STUCK_LOW, DONE_EDGE - 6);
        run_dead("VCO stops low before window 2", VCO_ANCHORED, 5.0, 2, VCO_STUCK_LOW, DONE_EDGE);
        run_dead("div16 sticks high before window 1", VCO_ANCHORED, 5.0, 1, VCO_STUCK_HIGH, DONE_EDGE - 6);
        run_dead("div16 sticks high before window 2", VCO_ANCHORED, 5.0, 2, VCO_STUCK_HIGH, DONE_EDGE);

        // en dropping mid-search, then a full search
        vco_mode = VCO_STUCK_LOW;
        #1;
        vco_f0 = 5.3;
        vco_step = 0.075;
        start_run(7.3);
        last_rise = $realtime;
        vco_mode  = VCO_TUNED;
        wait_until(window_open[1] + 40.0);
        check("en drop mid-search running", count_en === 1'b1 && done === 1'b0,
              $sformatf("count_en=%b code=%b", count_en, code));
        en = 1'b0;
        #0.001;
        check_reset("en drop mid-search 1 ps");
        #200;
        check_reset("en drop mid-search 200 ns");
        check("en drop mid-search internal",
              dut.count == 0 && dut.window_sync == 0 && dut.window == 0 && dut.searching == 0,
              $sformatf("count=%0d window_sync=%b", dut.count, dut.window_sync));
        run_search("restart after en drop", VCO_TUNED, 5.30, 0.075, 0.0, 13.0, 3'b101, -1, -1, -1);

        // en dropped mid-search and raised again 11 ns later, inside one
        // reference period, must start a whole search from reset
        vco_mode = VCO_STUCK_LOW;
        #1;
        vco_f0 = 5.3;
        vco_step = 0.075;
        start_run(7.3);
        last_rise = $realtime;
        vco_mode  = VCO_TUNED;
        wait_until(window_open[2] + 20.0);
        en = 1'b0;
        #10;
        run_search("en raised within one reference period", VCO_TUNED, 5.30, 0.075, 0.0, -1.0,
                   3'b101, -1, -1, -1);

        // Summary
        $display("checks = %0d", checks);
        $display("failures = %0d", failures);
        if (failures != 0) $fatal(1, "search testbench failed");
        $finish;
    end

    // Watchdog
    initial begin
        #1000000;
        $display("FAIL  watchdog                                       simulation ran past 1 ms");
        $display("failures = %0d", failures + 1);
        $fatal(1, "watchdog");
    end

endmodule
