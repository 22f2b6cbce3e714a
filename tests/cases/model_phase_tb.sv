// ==============================================================================
// model_phase_tb.sv    Edge order and rates of the lo_vco outputs
// ==============================================================================

`timescale 1ns/1fs

module model_phase_tb;

    logic       en = 1'b0;
    logic [2:0] code = 3'd5;
    real        vtune = 0.4;
    real        f_vco;
    logic       div16;
    logic       lo_i_p, lo_q_p, lo_i_n, lo_q_n;
    integer     div_edges = 0;
    realtime    first_div, last_div;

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

    always @(posedge lo_i_p) $display("rise lo_i_p %.6f", $realtime);
    always @(posedge lo_q_p) $display("rise lo_q_p %.6f", $realtime);
    always @(posedge lo_i_n) $display("rise lo_i_n %.6f", $realtime);
    always @(posedge lo_q_n) $display("rise lo_q_n %.6f", $realtime);

    always @(posedge div16) begin
        if (div_edges == 0) first_div = $realtime;
        last_div = $realtime;
        div_edges++;
    end

    initial begin
        #10 en = 1'b1;
        #200;
        $display("f_vco %.6e", f_vco);
        $display("div16 %.6e", (div_edges - 1) / ((last_div - first_div) * 1e-9));
        en = 1'b0;
        #0.01 $display("off %b %b %b %b %b %.1f", lo_i_p, lo_q_p, lo_i_n, lo_q_n,
                       div16, f_vco);
        $finish;
    end

endmodule
