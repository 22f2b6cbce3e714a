// ==============================================================================
// search_top.sv    VCO model, divider chain and search logic
// ==============================================================================

`timescale 1ns/1fs

module search_top (
    input  wire       en,
    input  wire       ref_clk,
    input  real       vtune,
    input  wire [1:0] chain_mode,
    output wire [2:0] code,
    output wire       count_en,
    output wire       done,
    output wire       fail,
    output real       f_vco,
    output wire       div16_search
);

    // ------------------------------------------------------------------------
    // Chain modes
    // ------------------------------------------------------------------------

    localparam [1:0] CHAIN_PASS       = 2'd0;
    localparam [1:0] CHAIN_STUCK_LOW  = 2'd1;
    localparam [1:0] CHAIN_STUCK_HIGH = 2'd2;
    localparam [1:0] CHAIN_HALF       = 2'd3;

    // ------------------------------------------------------------------------
    // VCO model
    // ------------------------------------------------------------------------

    wire div16_vco;
    wire lo_i_p, lo_q_p, lo_i_n, lo_q_n;

    lo_vco vco (
        .en     (en),
        .code   (code),
        .vtune  (vtune),
        .f_vco  (f_vco),
        .div16  (div16_vco),
        .lo_i_p (lo_i_p),
        .lo_q_p (lo_q_p),
        .lo_i_n (lo_i_n),
        .lo_q_n (lo_q_n)
    );

    // ------------------------------------------------------------------------
    // Divider enable
    // ------------------------------------------------------------------------

    // count_en gates the divider's clock in the circuit. The enable is latched
    // while div16 is low, so a gated edge is never cut short.
    reg gate_open = 1'b0;

    always @* if (!div16_vco) gate_open = count_en;

    wire div16_gated = div16_vco & gate_open;

    // ------------------------------------------------------------------------
    // Faulty chain
    // ------------------------------------------------------------------------

    reg every_second = 1'b0;

    always @(posedge div16_gated or negedge en) begin
        if (!en) every_second <= 1'b0;
        else     every_second <= ~every_second;
    end

    assign div16_search = (chain_mode == CHAIN_PASS)       ? div16_gated  :
                          (chain_mode == CHAIN_STUCK_LOW)  ? 1'b0         :
                          (chain_mode == CHAIN_STUCK_HIGH) ? 1'b1         :
                                                             every_second;

    // ------------------------------------------------------------------------
    // Search logic
    // ------------------------------------------------------------------------

    lo_search search (
        .en       (en),
        .ref_clk  (ref_clk),
        .div16    (div16_search),
        .code     (code),
        .count_en (count_en),
        .done     (done),
        .fail     (fail)
    );

endmodule
