// ==============================================================================
// lo_search_cosim.sv    lo_search with one vector each way for d_cosim
// ==============================================================================

`timescale 1ns/1ps

// The first node of each d_cosim bracket maps to the most significant bit.
module lo_search_cosim (
    input  wire [2:0] din,     // {div16, ref_clk, en}
    output wire [5:0] dout     // {fail, done, count_en, code[2:0]}
);

    wire en;
    wire ref_clk;
    wire div16;
    reg  powered = 1'b0;

    // d_cosim sets the inputs to 0 at time zero, and a flop whose process is
    // not yet waiting misses that reset edge. Hold en unknown for the first
    // picosecond, so every flop sees a falling en once the simulation runs.
    initial #0.001 powered = 1'b1;

    // A bridge with a gap between its thresholds passes each edge through x,
    // and 0 -> x -> 1 is two rising edges in Verilog. Map x and z to 0, so a
    // slow div16 edge cannot be counted twice.
    assign en      = powered ? (din[0] === 1'b1) : 1'bx;
    assign ref_clk = (din[1] === 1'b1);
    assign div16   = (din[2] === 1'b1);

    lo_search search (
        .en       (en),
        .ref_clk  (ref_clk),
        .div16    (div16),
        .code     (dout[2:0]),
        .count_en (dout[3]),
        .done     (dout[4]),
        .fail     (dout[5])
    );

endmodule
