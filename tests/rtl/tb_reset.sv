// ==============================================================================
// tb_reset.sv    Unknown outputs of lo_search under reset
// ==============================================================================

`timescale 1ns/1ps

module tb_reset;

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

    // The d_cosim wrapper sees the same inputs
    wire [5:0] cosim_out;

    lo_search_cosim cosim (
        .din  ({div16, ref_clk, en}),
        .dout (cosim_out)
    );

    // ------------------------------------------------------------------------
    // Clocks that can be stopped at either level
    // ------------------------------------------------------------------------

    reg ref_run   = 1'b0;
    reg ref_level = 1'b0;
    reg div_run   = 1'b0;
    reg div_level = 1'b0;

    initial ref_clk = 1'b0;
    initial div16   = 1'b0;

    always #12.5 ref_clk = ref_run ? ~ref_clk : ref_level;
    always #1.6  div16   = div_run ? ~div16   : div_level;

    // ------------------------------------------------------------------------
    // Sampling
    // ------------------------------------------------------------------------

    integer unknown_outputs = 0;
    integer samples         = 0;

    task automatic sample(input string name);
        reg [11:0] outputs;
        integer    unknown;
        outputs = {cosim_out, fail, done, count_en, code};
        unknown = 0;
        for (int i = 0; i < 12; i++) if (outputs[i] === 1'bx || outputs[i] === 1'bz) unknown++;
        unknown_outputs = unknown_outputs + unknown;
        samples = samples + 1;
        $display("%-48s code=%b count_en=%b done=%b fail=%b cosim=%b unknown=%0d",
                 name, code, count_en, done, fail, cosim_out, unknown);
    endtask

    task automatic clocks(input bit ref_on, input bit ref_at, input bit div_on, input bit div_at);
        ref_run   = ref_on;
        ref_level = ref_at;
        div_run   = div_on;
        div_level = div_at;
    endtask

    // ------------------------------------------------------------------------
    // Cases
    // ------------------------------------------------------------------------

    initial begin
        // Power-up with en low and no clock edge at all
        en = 1'b0;
        #1    sample("power-up, clocks stopped, 1 ns");
        #49   sample("power-up, clocks stopped, 50 ns");

        // en low while the reference runs and div16 is stuck
        clocks(1, 0, 0, 0);
        #100  sample("en low, ref running, div16 low");
        clocks(1, 0, 0, 1);
        #100  sample("en low, ref running, div16 high");

        // en low while both clocks run
        clocks(1, 0, 1, 0);
        #100  sample("en low, both clocks running");

        // Drop en mid-search with both clocks running
        en = 1'b1;
        #420;
        en = 1'b0;
        #0.001 sample("en dropped mid-search, 1 ps");
        #30    sample("en dropped mid-search, 30 ns");
        #200   sample("en dropped mid-search, 230 ns");

        // Drop en after the search has failed with div16 stuck
        clocks(1, 0, 0, 1);
        en = 1'b1;
        #900   sample("search failed, div16 stuck high");
        en = 1'b0;
        #0.001 sample("en dropped after fail, 1 ps");
        #100   sample("en dropped after fail, 100 ns");

        // Drop en with both clocks stopped, low and high
        clocks(1, 0, 1, 0);
        en = 1'b1;
        #500;
        clocks(0, 0, 0, 0);
        #30;
        en = 1'b0;
        #0.001 sample("en dropped, clocks stopped low, 1 ps");
        #100   sample("en dropped, clocks stopped low, 100 ns");

        clocks(1, 0, 1, 0);
        en = 1'b1;
        #500;
        clocks(0, 1, 0, 1);
        #30;
        en = 1'b0;
        #0.001 sample("en dropped, clocks stopped high, 1 ps");
        #100   sample("en dropped, clocks stopped high, 100 ns");

        $display("samples = %0d", samples);
        $display("unknown_outputs = %0d", unknown_outputs);
        $finish;
    end

endmodule
