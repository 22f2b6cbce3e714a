// ==============================================================================
// calmc_top.sv    Band search on the model, landed code and its range
// ==============================================================================

`timescale 1ns/1fs

module calmc_top;

    localparam real REF_HALF   = 12.5;      // 40 MHz reference
    localparam real EN_TIME    = 7.3;
    localparam real TIME_LIMIT = 2000.0;

    logic       en = 1'bx;
    logic       ref_clk = 1'b0;
    logic [2:0] code;
    logic       count_en;
    logic       done;
    logic       fail;
    real        vtune;
    real        vsearch;
    real        f_vco;
    logic       div16;
    logic       lo_i_p, lo_q_p, lo_i_n, lo_q_n;

    lo_vco vco (
        .en     (en),
        .code   (code),
        .vtune  (vtune),
        .f_vco  (f_vco),
        .div16  (div16),
        .lo_i_p (lo_i_p),
        .lo_q_p (lo_q_p),
        .lo_i_n (lo_i_n),
        .lo_q_n (lo_q_n)
    );

    lo_search search (
        .en       (en),
        .ref_clk  (ref_clk),
        .div16    (div16),
        .code     (code),
        .count_en (count_en),
        .done     (done),
        .fail     (fail)
    );

    always #(REF_HALF) ref_clk = ~ref_clk;

    initial begin
        if (!$value$plusargs("vsearch=%f", vsearch))
            $fatal(1, "calmc_top: no +vsearch=V given");
        vtune = vsearch;

        // en falls from unknown, so the search's asynchronous reset acts
        // before the first reference edge
        #1 en = 1'b0;
        #(EN_TIME - 1) en = 1'b1;
        fork
            wait (done === 1'b1 || fail === 1'b1);
            #(TIME_LIMIT);
        join_any
        disable fork;
        $display("search done %0d fail %0d code %0d time_ns %.1f",
                 done === 1'b1, fail === 1'b1, code, $realtime);

        // landed code at both ends of the control range
        vtune = 0.1;
        #1 $display("range high %.6e", f_vco);
        vtune = 1.0;
        #1 $display("range low %.6e", f_vco);
        vtune = vsearch;
        #1 $display("range search %.6e", f_vco);
        $finish;
    end

endmodule
