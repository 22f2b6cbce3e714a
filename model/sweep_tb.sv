// ==============================================================================
// sweep_tb.sv    Model frequencies over codes and vtune
// ==============================================================================

`timescale 1ns/1fs

module sweep_tb;

    logic       en = 1'b0;
    logic [2:0] code = 3'd0;
    real        vtune = 0.0;
    real        f_vco;
    real        vsearch;
    logic       div16;
    logic       lo_i_p, lo_q_p, lo_i_n, lo_q_n;
    integer     index;
    integer     step;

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

    initial begin
        if (!$value$plusargs("vsearch=%f", vsearch))
            $fatal(1, "sweep_tb: no +vsearch=V given");

        #1 en = 1'b1;

        // each code at vsearch
        for (index = 0; index < 8; index++) begin
            code  = index;
            vtune = vsearch;
            #1 $display("search %0d %.6e", index, f_vco);
        end

        // tuning curves over the control range and a little beyond
        for (index = 0; index < 8; index++)
            for (step = 0; step <= 24; step++) begin
                code  = index;
                vtune = step / 20.0;
                #1 $display("tune %0d %.3f %.6e", index, vtune, f_vco);
            end
        $finish;
    end

endmodule
