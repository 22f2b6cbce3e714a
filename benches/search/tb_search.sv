// ==============================================================================
// tb_search.sv    Self-checking band search around the VCO model
// ==============================================================================

`timescale 1ns/1fs

module tb_search;

    // ------------------------------------------------------------------------
    // Bench constants
    // ------------------------------------------------------------------------

    localparam real REF_PERIOD  = 25.0;      // ns, 40 MHz
    localparam real REF_PHASE   = 6.1;       // ns, first rising reference edge
    localparam real WINDOW      = 100.0;     // ns, four reference periods
    localparam real COUNT_HZ    = 16.0 / (WINDOW * 1.0e-9);
    localparam real DONE_LIMIT  = 825.0;     // ns from en
    localparam real EDGE_GUARD  = 0.001;     // ns, least div16 edge spacing from a window edge
    localparam real COUNT_SLACK = 0.02;      // counts, model step rounding and frequency steps
    localparam real VTUNE_LOW   = 0.0;       // V, ends of the bench's varactor tables
    localparam real VTUNE_HIGH  = 1.2;
    localparam real RAMP_STEP   = 0.5;       // ns between vtune updates of a ramp
    localparam real SOLVE_WAIT  = 0.001;     // ns for the probe model to follow its inputs

    localparam int  FIRST_WINDOW_EDGE = 13;  // reference edges after en, counting from 1
    localparam int  STEP_EDGES        = 6;
    localparam int  DONE_EDGE         = 30;

    // counting rule of the search
    localparam int  KEEP_LEAST = 31;
    localparam int  LIVE_LEAST = 26;
    localparam int  LIVE_MOST  = 37;

    localparam [1:0] CHAIN_PASS       = 2'd0;
    localparam [1:0] CHAIN_STUCK_LOW  = 2'd1;
    localparam [1:0] CHAIN_STUCK_HIGH = 2'd2;
    localparam [1:0] CHAIN_HALF       = 2'd3;

    localparam int  NO_STEP     = -1;
    localparam int  WHOLE_RUN   = 3;
    localparam int  NOT_STATED  = -2;
    localparam int  LANDS       = -1;

    real vsearch;                            // V, from benches/design.param

    // ------------------------------------------------------------------------
    // Device under test
    // ------------------------------------------------------------------------

    reg        en = 1'bx;
    reg        ref_clk = 1'b0;
    real       vtune = 0.4;
    reg  [1:0] chain_mode = CHAIN_PASS;
    wire [2:0] code;
    wire       count_en;
    wire       done;
    wire       fail;
    real       f_vco;
    wire       div16_search;

    search_top top (
        .en           (en),
        .ref_clk      (ref_clk),
        .vtune        (vtune),
        .chain_mode   (chain_mode),
        .code         (code),
        .count_en     (count_en),
        .done         (done),
        .fail         (fail),
        .f_vco        (f_vco),
        .div16_search (div16_search)
    );

    initial begin
        #(REF_PHASE);
        forever begin
            ref_clk = 1'b1;
            #(REF_PERIOD / 2.0);
            ref_clk = 1'b0;
            #(REF_PERIOD / 2.0);
        end
    end

    // ------------------------------------------------------------------------
    // Probe model
    // ------------------------------------------------------------------------

    // A second copy of the model answers f(code, vtune) for the case planner,
    // so the plan never depends on the code that the logic drives.
    reg        probe_en = 1'b0;
    reg  [2:0] probe_code = 3'b000;
    real       probe_vtune = 0.4;
    real       probe_f;
    wire       probe_div16, probe_i_p, probe_q_p, probe_i_n, probe_q_n;

    lo_vco probe (
        .en     (probe_en),
        .code   (probe_code),
        .vtune  (probe_vtune),
        .f_vco  (probe_f),
        .div16  (probe_div16),
        .lo_i_p (probe_i_p),
        .lo_q_p (probe_q_p),
        .lo_i_n (probe_i_n),
        .lo_q_n (probe_q_n)
    );

    task automatic probe_frequency(input [2:0] bank, input real v, output real f);
        probe_code  = bank;
        probe_vtune = v;
        probe_en    = 1'b1;
        #(SOLVE_WAIT);
        f = probe_f;
        probe_en = 1'b0;
    endtask

    // vtune at which the bank gives f_target, by bisection over the table
    task automatic solve_vtune(input [2:0] bank, input real f_target,
                               output real v, output bit ok);
        real low, high, middle, f_low, f_high, f_middle;
        low  = VTUNE_LOW;
        high = VTUNE_HIGH;
        probe_frequency(bank, low, f_low);
        probe_frequency(bank, high, f_high);
        ok = ((f_low - f_target) * (f_high - f_target) <= 0.0);
        v  = low;
        if (ok) begin
            for (int i = 0; i < 60; i++) begin
                middle = 0.5 * (low + high);
                probe_frequency(bank, middle, f_middle);
                if ((f_middle - f_target) * (f_low - f_target) > 0.0) begin
                    low   = middle;
                    f_low = f_middle;
                end else begin
                    high = middle;
                end
            end
            v = 0.5 * (low + high);
        end
    endtask

    // ------------------------------------------------------------------------
    // Result bookkeeping
    // ------------------------------------------------------------------------

    integer failures = 0;
    integer checks   = 0;

    task automatic check(input string name, input bit ok, input string detail);
        checks = checks + 1;
        if (ok) begin
            $display("PASS  %-52s %s", name, detail);
        end else begin
            failures = failures + 1;
            $display("FAIL  %-52s %s", name, detail);
        end
    endtask

    function automatic string outputs_text();
        outputs_text = $sformatf("code=%b done=%b fail=%b count_en=%b", code, done, fail, count_en);
    endfunction

    // Icarus 13 gives $isunknown of a concatenation as 1 in some expressions,
    // so unknown bits are found by a reduction instead
    function automatic bit known(input logic [7:0] bits);
        known = (^bits !== 1'bx);
    endfunction

    // Unknown outputs fail every check that reads them
    task automatic check_reset(input string name);
        check(name, known({code, done, fail, count_en}) && code === 3'b100 &&
              done === 1'b0 && fail === 1'b0 && count_en === 1'b0, outputs_text());
    endtask

    // ------------------------------------------------------------------------
    // Window schedule and div16 count
    // ------------------------------------------------------------------------

    real    t_en;
    real    first_edge;
    real    window_open  [0:2];
    real    window_close [0:2];
    integer window_count [0:2];
    real    window_cycles[0:2];
    real    edge_margin;
    bit     counting = 1'b0;

    function automatic real edge_time(input integer index);
        edge_time = first_edge + (index - 1) * REF_PERIOD;
    endfunction

    task automatic wait_until(input real t);
        if (t > $realtime) #(t - $realtime);
    endtask

    always @(posedge div16_search) begin
        if (counting) begin
            for (int k = 0; k < 3; k++) begin
                if ($realtime > window_open[k] && $realtime <= window_close[k])
                    window_count[k] = window_count[k] + 1;
                edge_margin = min_real(edge_margin, abs_real($realtime - window_open[k]));
                edge_margin = min_real(edge_margin, abs_real($realtime - window_close[k]));
            end
        end
    end

    function automatic real abs_real(input real x);
        abs_real = (x < 0.0) ? -x : x;
    endfunction

    function automatic real min_real(input real a, input real b);
        min_real = (a < b) ? a : b;
    endfunction

    function automatic real max_real(input real a, input real b);
        max_real = (a > b) ? a : b;
    endfunction

    // VCO cycles inside each window, from the model's f_vco held since its
    // last change
    real f_held = 0.0;
    real t_held = 0.0;

    task automatic integrate_frequency();
        real from, to;
        if (counting)
            for (int k = 0; k < 3; k++) begin
                from = max_real(t_held, window_open[k]);
                to   = min_real($realtime, window_close[k]);
                if (to > from) window_cycles[k] = window_cycles[k] + f_held * (to - from) * 1.0e-9;
            end
        f_held = f_vco;
        t_held = $realtime;
    endtask

    always @(f_vco) integrate_frequency();

    // ------------------------------------------------------------------------
    // Output monitors
    // ------------------------------------------------------------------------

    real    t_done, t_fail, t_count_en_fall;
    integer done_rises, fail_rises;

    always @(posedge done) if (counting) begin t_done = $realtime; done_rises++; end
    always @(posedge fail) if (counting) begin t_fail = $realtime; fail_rises++; end
    always @(negedge count_en) if (counting && en === 1'b1) t_count_en_fall = $realtime;

    // ------------------------------------------------------------------------
    // Case description
    // ------------------------------------------------------------------------

    string  case_name;
    real    case_vtune [0:2];        // held from the settle cycle of each step
    integer case_ramp_step;          // window with a vtune ramp, WHOLE_RUN, or NO_STEP
    real    case_ramp_from, case_ramp_to;
    reg [1:0] case_chain;
    integer case_chain_step;         // chain mode from this window on, NO_STEP from en
    real    case_offset;             // ns from a rising reference edge to en
    integer case_drop_edge;          // reference edge before en falls, or below 1
    real    case_drop_after;         // ns from that edge to the fall of en
    real    case_drop_for;           // ns that en stays low
    integer case_stated_count [0:2];
    integer case_stated_code;
    integer case_stated_end;         // LANDS, the failing step, or NOT_STATED
    integer case_index = 0;

    real    offsets [0:5] = '{2.3, 7.3, 11.9, 16.6, 19.4, 23.2};

    task automatic new_case(input string name, input real v);
        case_name       = name;
        for (int k = 0; k < 3; k++) begin
            case_vtune[k]        = v;
            case_stated_count[k] = -1;
        end
        case_ramp_step   = NO_STEP;
        case_ramp_from   = v;
        case_ramp_to     = v;
        case_chain       = CHAIN_PASS;
        case_chain_step  = NO_STEP;
        case_offset      = offsets[case_index % 6];
        case_drop_edge   = 0;
        case_drop_after  = 0.0;
        case_drop_for    = 0.0;
        case_stated_code = -1;
        case_stated_end  = NOT_STATED;
        case_index       = case_index + 1;
    endtask

    // ------------------------------------------------------------------------
    // Case planner
    // ------------------------------------------------------------------------

    // Each planned step gets a whole number of counts in its window, so that
    // the count does not depend on where the div16 edges fall.
    integer plan_count [0:2];
    real    plan_vtune [0:2];
    integer plan_end;
    integer plan_code;

    int keep_counts   [0:6] = '{33, 32, 34, 31, 35, 36, 37};
    int reject_counts [0:4] = '{28, 29, 27, 30, 26};

    function automatic real count_frequency(input integer n);
        count_frequency = n * COUNT_HZ;
    endfunction

    task automatic pick_count(input [2:0] bank, input bit keep, output integer n,
                              output real v, output bit ok);
        ok = 1'b0;
        n  = -1;
        v  = VTUNE_LOW;
        if (keep) begin
            for (int i = 0; i < 7 && !ok; i++) begin
                solve_vtune(bank, count_frequency(keep_counts[i]), v, ok);
                if (ok) n = keep_counts[i];
            end
        end else begin
            for (int i = 0; i < 5 && !ok; i++) begin
                solve_vtune(bank, count_frequency(reject_counts[i]), v, ok);
                if (ok) n = reject_counts[i];
            end
        end
    endtask

    // Icarus 13 crashes when a task that waits writes an output argument into
    // an array element with a variable index, so results go through locals.

    // Plans the steps of one search. Step target_step gets target counts, and
    // the other steps keep or drop their bit as pattern says (bit 2 first).
    task automatic plan_search(input integer target_step, input integer target,
                               input [2:0] pattern, output bit ok);
        reg [2:0] bits;
        reg [2:0] trial;
        bit       good;
        integer   n;
        real      v;
        bits     = 3'b000;
        ok       = 1'b1;
        plan_end = LANDS;
        for (int k = 0; k < 3; k++) begin
            plan_count[k] = -1;
            plan_vtune[k] = vsearch;
        end
        for (int k = 0; k < 3 && ok && plan_end == LANDS; k++) begin
            trial = bits | (3'b100 >> k);
            if (k == target_step) begin
                n = target;
                solve_vtune(trial, count_frequency(target), v, good);
            end else begin
                pick_count(trial, pattern[2 - k], n, v, good);
            end
            plan_count[k] = n;
            plan_vtune[k] = v;
            if (!good) ok = 1'b0;
            if (plan_count[k] < LIVE_LEAST || plan_count[k] > LIVE_MOST) plan_end = k;
            else if (plan_count[k] >= KEEP_LEAST) bits = trial;
        end
        plan_code = bits;
        for (int k = 1; k < 3; k++)
            if (plan_count[k] < 0) plan_vtune[k] = plan_vtune[k - 1];
    endtask

    // Tries every pattern of the other steps until one can be reached
    task automatic plan_any(input integer target_step, input integer target,
                            input [2:0] first_pattern, output bit ok);
        ok = 1'b0;
        for (int i = 0; i < 8 && !ok; i++)
            plan_search(target_step, target, first_pattern ^ i[2:0], ok);
    endtask

    task automatic take_plan();
        for (int k = 0; k < 3; k++) begin
            case_vtune[k]        = plan_vtune[k];
            case_stated_count[k] = plan_count[k];
        end
        case_stated_end  = plan_end;
        case_stated_code = (plan_end == LANDS) ? plan_code : -1;
    endtask

    task automatic unplanned(input string name);
        check({name, ": case can be planned"}, 1'b0,
              "no vtune in the table gives the counts asked for");
    endtask

    // ------------------------------------------------------------------------
    // One search
    // ------------------------------------------------------------------------

    task automatic start_run();
        t_en       = $realtime;
        first_edge = REF_PHASE + REF_PERIOD * ($floor((t_en - REF_PHASE) / REF_PERIOD) + 1.0);
        for (int k = 0; k < 3; k++) begin
            window_open[k]   = edge_time(FIRST_WINDOW_EDGE + STEP_EDGES * k);
            window_close[k]  = window_open[k] + WINDOW;
            window_count[k]  = 0;
            window_cycles[k] = 0.0;
        end
        edge_margin     = 1.0e9;
        done_rises      = 0;
        fail_rises      = 0;
        t_done          = -1.0;
        t_fail          = -1.0;
        t_count_en_fall = -1.0;
        f_held          = f_vco;
        t_held          = $realtime;
        counting        = 1'b1;
        en              = 1'b1;
    endtask

    task automatic ramp_vtune(input real from, input real to, input real t_from, input real t_to);
        while ($realtime < t_to) begin
            vtune = from + (to - from) * ($realtime - t_from) / (t_to - t_from);
            #(min_real(RAMP_STEP, t_to - $realtime));
        end
        vtune = to;
    endtask

    // vtune and chain mode through the three steps
    task automatic drive_steps();
        if (case_ramp_step == WHOLE_RUN)
            ramp_vtune(case_ramp_from, case_ramp_to, t_en, edge_time(DONE_EDGE));
        else
            for (int k = 0; k < 3; k++) begin
                wait_until(window_open[k] - 20.0);
                vtune = case_vtune[k];
                if (case_chain_step == k) chain_mode = case_chain;
                if (case_ramp_step == k) begin
                    wait_until(window_open[k]);
                    ramp_vtune(case_ramp_from, case_ramp_to, window_open[k], window_close[k]);
                end
            end
    endtask

    task automatic run_case();
        integer   expected_end;
        reg [2:0] expected_code;
        integer   last_step;
        integer   low, high;
        integer   rule_count;
        real      cycles;
        bit       counts_ok;
        bit       stated_ok;
        string    name;
        string    counts_text;

        name = case_name;

        // Idle with en low
        en         = 1'b0;
        counting   = 1'b0;
        vtune      = case_vtune[0];
        chain_mode = (case_chain_step == NO_STEP) ? case_chain : CHAIN_PASS;
        #50;
        check_reset({name, ": reset with en low"});

        // en after a rising reference edge
        @(posedge ref_clk);
        #(case_offset);
        start_run();

        if (case_drop_edge > 0) begin
            wait_until(edge_time(case_drop_edge) + case_drop_after);
            en = 1'b0;
            #0.001;
            check_reset({name, ": reset 1 ps after en falls"});
            #(case_drop_for - 0.001);
            start_run();
        end

        fork
            drive_steps();
        join_none

        wait_until(edge_time(FIRST_WINDOW_EDGE - 1) + 1.0);
        check({name, ": divider on during the wait"},
              known({code, done, fail}) && code === 3'b100 && count_en === 1'b1 &&
              done === 1'b0 && fail === 1'b0, outputs_text());

        wait_until(edge_time(DONE_EDGE + 2));
        integrate_frequency();
        counting = 1'b0;

        // Outcome from the model's frequency. Each window allows the counts
        // on either side of its VCO cycles over 16, and the bench's own edge
        // count only chooses between them.
        expected_end  = LANDS;
        expected_code = 3'b000;
        last_step     = 2;
        counts_ok     = 1'b1;
        counts_text   = "";
        for (int k = 0; k < 3; k++) begin
            if (expected_end == LANDS) begin
                last_step = k;
                if (case_chain == CHAIN_PASS || (case_chain_step != NO_STEP && k < case_chain_step))
                    cycles = window_cycles[k] / 16.0;
                else if (case_chain == CHAIN_HALF)
                    cycles = window_cycles[k] / 32.0;
                else
                    cycles = 0.0;
                low  = $rtoi($floor(cycles - COUNT_SLACK));
                high = $rtoi($ceil(cycles + COUNT_SLACK));
                if (window_count[k] < low || window_count[k] > high) counts_ok = 1'b0;
                counts_text = {counts_text, $sformatf("%0d (%.3f) ", window_count[k], cycles)};

                rule_count = window_count[k];
                if (rule_count < low)  rule_count = low;
                if (rule_count > high) rule_count = high;
                if (rule_count < LIVE_LEAST || rule_count > LIVE_MOST)
                    expected_end = k;
                else if (rule_count >= KEEP_LEAST)
                    expected_code[2 - k] = 1'b1;
            end
        end
        check({name, ": counts follow f_vco"}, counts_ok, counts_text);
        check({name, ": window edges clear of div16"}, edge_margin >= EDGE_GUARD,
              $sformatf("closest %.4f ns", edge_margin));

        if (case_stated_count[0] >= 0 || case_stated_count[1] >= 0 || case_stated_count[2] >= 0) begin
            stated_ok = 1'b1;
            for (int k = 0; k <= last_step; k++)
                if (case_stated_count[k] >= 0 && case_stated_count[k] != window_count[k])
                    stated_ok = 1'b0;
            check({name, ": planned counts"}, stated_ok,
                  $sformatf("planned %0d/%0d/%0d", case_stated_count[0], case_stated_count[1],
                            case_stated_count[2]));
        end
        if (case_stated_end != NOT_STATED)
            check({name, ": planned outcome"},
                  case_stated_end == expected_end &&
                  (expected_end != LANDS || case_stated_code < 0 || case_stated_code == expected_code),
                  $sformatf("expected %s, planned %s",
                            end_text(expected_end, expected_code),
                            end_text(case_stated_end, case_stated_code[2:0])));

        // Outputs
        if (expected_end == LANDS) begin
            check({name, ": lands"},
                  known({code, done, fail}) && code === expected_code &&
                  done === 1'b1 && fail === 1'b0,
                  $sformatf("%s, expected code %b", outputs_text(), expected_code));
            check({name, ": done timing"},
                  done_rises == 1 && abs_real(t_done - edge_time(DONE_EDGE)) < 0.001 &&
                  t_done - t_en <= DONE_LIMIT && fail_rises == 0,
                  $sformatf("done %0d times, at %.3f ns after en", done_rises, t_done - t_en));
        end else begin
            check({name, ": fails"},
                  known({done, fail}) && fail === 1'b1 && done === 1'b0 && done_rises == 0,
                  $sformatf("%s, expected fail in step %0d", outputs_text(), expected_end));
            check({name, ": fail timing"},
                  fail_rises == 1 &&
                  abs_real(t_fail - edge_time(FIRST_WINDOW_EDGE + 5 + STEP_EDGES * expected_end)) < 0.001,
                  $sformatf("fail %0d times, at %.3f ns after en", fail_rises, t_fail - t_en));
        end
        check({name, ": divider off at the end"},
              count_en === 1'b0 && t_count_en_fall > window_close[last_step],
              $sformatf("count_en=%b, fell %.1f ns after en", count_en, t_count_en_fall - t_en));

        en = 1'b0;
        #1;
        check_reset({name, ": reset after"});
        chain_mode = CHAIN_PASS;
    endtask

    function automatic string end_text(input integer run_end, input [2:0] bank);
        if (run_end == LANDS) end_text = $sformatf("code %b", bank);
        else                  end_text = $sformatf("fail in step %0d", run_end);
    endfunction

    // ------------------------------------------------------------------------
    // Case groups
    // ------------------------------------------------------------------------

    // A trial frequency of exactly n counts at each step
    task automatic edge_cases(input integer n_low, input integer n_high);
        bit ok;
        string name;
        for (int k = 0; k < 3; k++)
            for (int n = n_low; n <= n_high; n++) begin
                name = $sformatf("step %0d at %0d counts", k, n);
                plan_any(k, n, 3'b101, ok);
                if (!ok) unplanned(name);
                else begin
                    new_case(name, plan_vtune[0]);
                    take_plan();
                    run_case();
                end
            end
    endtask

    // Every code of the bank as the answer
    task automatic bank_cases();
        bit ok;
        string name;
        for (int c = 0; c < 8; c++) begin
            name = $sformatf("lands on code %b", c[2:0]);
            plan_search(-1, 0, c[2:0], ok);
            if (!ok || plan_code != c) unplanned(name);
            else begin
                new_case(name, plan_vtune[0]);
                take_plan();
                run_case();
            end
        end
    endtask

    // vtune held across the control range, as in the circuit
    task automatic sweep_cases();
        real v;
        for (int i = 0; i <= 6; i++) begin
            v = 0.1 + 0.15 * i;
            new_case($sformatf("vtune held at %.2f V", v), v);
            run_case();
        end
    endtask

    task automatic band_end_case(input [2:0] bank);
        new_case($sformatf("band end at vsearch, code %b", bank), vsearch);
        case_stated_end  = LANDS;
        case_stated_code = bank;
        run_case();
    endtask

    task automatic dead_case(input string name, input [1:0] mode, input integer from_step);
        new_case(name, vsearch);
        case_chain      = mode;
        case_chain_step = from_step;
        case_stated_end = (from_step == NO_STEP) ? 0 : from_step;
        run_case();
    endtask

    task automatic dead_cases();
        dead_case("div16 stuck low", CHAIN_STUCK_LOW, NO_STEP);
        dead_case("div16 stuck high", CHAIN_STUCK_HIGH, NO_STEP);
        dead_case("div16 sticks low before step 1", CHAIN_STUCK_LOW, 1);
        dead_case("div16 sticks high before step 2", CHAIN_STUCK_HIGH, 2);
    endtask

    task automatic chain_cases();
        dead_case("chain drops every second edge", CHAIN_HALF, NO_STEP);
        dead_case("chain drops every second edge from step 1", CHAIN_HALF, 1);
    endtask

    task automatic enable_case(input string name, input integer edge_index, input real after,
                               input real low_for);
        new_case(name, vsearch);
        case_drop_edge  = edge_index;
        case_drop_after = after;
        case_drop_for   = low_for;
        run_case();
    endtask

    // Each case is named by where en falls and how long it stays low
    task automatic enable_cases();
        enable_case("en low 200 ns in step 1 window", FIRST_WINDOW_EDGE + STEP_EDGES + 1, 15.0, 200.0);
        enable_case("en low 11 ns in step 2 window", FIRST_WINDOW_EDGE + 2 * STEP_EDGES, 20.0, 11.0);
        enable_case("en low 3 ns in the wait", 6, 4.0, 3.0);
        enable_case("en low 24 ns in step 0 pass cycle", FIRST_WINDOW_EDGE + 4, 10.0, 24.0);
        enable_case("en low 15 ns after done", DONE_EDGE + 1, 5.0, 15.0);
    endtask

    // Frequency swept across the keep threshold while a window counts
    task automatic drift_cases();
        bit ok, ok_from, ok_to;
        real v_from, v_to;
        reg [2:0] trial;
        string name;
        for (int k = 0; k < 3; k++)
            for (int rising = 0; rising < 2; rising++) begin
                name = $sformatf("f %s through step %0d", rising ? "rises" : "falls", k);
                plan_any(k, KEEP_LEAST, 3'b010, ok);
                trial = 3'b100 >> k;
                for (int j = 0; j < k; j++)
                    if (plan_count[j] >= KEEP_LEAST) trial = trial | (3'b100 >> j);
                ok_from = 1'b0;
                ok_to   = 1'b0;
                for (int spread = 2; spread > 0 && !(ok_from && ok_to); spread--) begin
                    solve_vtune(trial, count_frequency(rising ? 31 - spread : 31 + spread), v_from, ok_from);
                    solve_vtune(trial, count_frequency(rising ? 31 + spread : 31 - spread), v_to, ok_to);
                end
                if (!(ok && ok_from && ok_to)) unplanned(name);
                else begin
                    new_case(name, plan_vtune[0]);
                    take_plan();
                    for (int j = k; j < 3; j++) case_stated_count[j] = -1;
                    case_stated_end      = NOT_STATED;
                    case_vtune[k]        = v_from;
                    case_ramp_step       = k;
                    case_ramp_from       = v_from;
                    case_ramp_to         = v_to;
                    run_case();
                end
            end
        new_case("vtune ramps 0.1 to 1.0 V through the search", 0.1);
        case_ramp_step = WHOLE_RUN;
        case_ramp_from = 0.1;
        case_ramp_to   = 1.0;
        run_case();
    endtask

    // ------------------------------------------------------------------------
    // Run
    // ------------------------------------------------------------------------

    string groups;
    string group;
    string group_names;

    function automatic bit in_list(input string word, input string list);
        string item;
        in_list = 1'b0;
        item    = "";
        for (int i = 0; i <= list.len(); i++) begin
            if (i == list.len() || list[i] == ",") begin
                if (item == word) in_list = 1'b1;
                item = "";
            end else begin
                item = {item, list.substr(i, i)};
            end
        end
    endfunction

    initial begin
        group_names = "edge,limit_low,limit_high,bank,sweep,band_low,band_high,dead,chain,enable,drift";
        if (!$value$plusargs("groups=%s", groups))
            $fatal(1, "tb_search: no +groups=LIST given");
        if (!$value$plusargs("vsearch=%f", vsearch))
            $fatal(1, "tb_search: no +vsearch=V given");

        group = "";
        for (int i = 0; i <= groups.len(); i++) begin
            if (i == groups.len() || groups[i] == ",") begin
                if (!in_list(group, group_names)) $fatal(1, "tb_search: unknown group '%s'", group);
                group = "";
            end else begin
                group = {group, groups.substr(i, i)};
            end
        end

        // Power-up: en unknown, then low, so every flop sees it fall
        #1 en = 1'b0;
        #100;
        check_reset("power-up");

        if (in_list("edge", groups))       edge_cases(30, 31);
        if (in_list("limit_low", groups))  edge_cases(25, 26);
        if (in_list("limit_high", groups)) edge_cases(37, 38);
        if (in_list("bank", groups))       bank_cases();
        if (in_list("sweep", groups))      sweep_cases();
        if (in_list("band_low", groups))   band_end_case(3'b000);
        if (in_list("band_high", groups))  band_end_case(3'b111);
        if (in_list("dead", groups))       dead_cases();
        if (in_list("chain", groups))      chain_cases();
        if (in_list("enable", groups))     enable_cases();
        if (in_list("drift", groups))      drift_cases();

        $display("checks = %0d", checks);
        $display("failures = %0d", failures);
        $finish(0);
    end

    // A run that stops here gives no figure
    initial begin
        #1000000;
        $fatal(1, "tb_search: watchdog at 1 ms");
    end

endmodule
