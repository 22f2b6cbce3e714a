// ==============================================================================
// lo_search.sv    Binary band search of the VCO bank
// ==============================================================================

`timescale 1ns/1ps

module lo_search (
    input  wire       en,
    input  wire       ref_clk,
    input  wire       div16,
    output reg  [2:0] code,
    output reg        count_en,
    output reg        done,
    output reg        fail
);

    // ------------------------------------------------------------------------
    // Constants
    // ------------------------------------------------------------------------

    localparam [2:0] START_CODE  = 3'b100;
    localparam [3:0] WAIT_LAST   = 4'd9;     // first window 300 ns or more after en
    localparam [2:0] PASS_PHASE  = 3'd5;     // settle, four counting, pass
    localparam [5:0] KEEP_COUNT  = 6'd31;    // 4.96 GHz in a 100 ns window
    localparam [5:0] LEAST_COUNT = 6'd26;    // 4.16 GHz, below every code at every corner
    localparam [5:0] MOST_COUNT  = 6'd37;    // 5.92 GHz, above every code at every corner

    // ------------------------------------------------------------------------
    // Reference domain
    // ------------------------------------------------------------------------

    reg  [1:0] en_sync;
    reg  [3:0] wait_count;
    reg        searching;
    reg  [2:0] phase;
    reg  [2:0] trial;
    reg        window;
    reg        expect_ack;
    reg  [1:0] flag_meta;

    // div16 domain, declared ahead of use
    reg  [1:0] window_sync;
    reg  [5:0] count;
    reg        keep;
    reg        ack;

    wire       running = en_sync[1] && !done && !fail;
    wire       ack_fresh = (flag_meta[1] != expect_ack);
    wire       keep_seen = flag_meta[0];

    // Enable synchroniser
    always @(posedge ref_clk or negedge en) begin
        if (!en) en_sync <= 2'b00;
        else     en_sync <= {en_sync[0], 1'b1};
    end

    // The flags settle within two div16 periods of the window closing, which is
    // under 12.5 ns for any div16 above 160 MHz. They are captured on the
    // falling edge inside the pass cycle, so the decision at the rising edge
    // that ends it sees a value that has had half a period to resolve.
    always @(negedge ref_clk or negedge en) begin
        if (!en) flag_meta <= 2'b00;
        else     flag_meta <= {ack, keep};
    end

    // Sequencer and code register
    always @(posedge ref_clk or negedge en) begin
        if (!en) begin
            wait_count <= 4'd0;
            searching  <= 1'b0;
            phase      <= 3'd0;
            trial      <= 3'b100;
            code       <= START_CODE;
            window     <= 1'b0;
            expect_ack <= 1'b0;
            count_en   <= 1'b0;
            done       <= 1'b0;
            fail       <= 1'b0;
        end else if (running) begin
            count_en <= 1'b1;

            if (!searching) begin
                wait_count <= wait_count + 4'd1;
                if (wait_count == WAIT_LAST) searching <= 1'b1;
            end else begin
                phase  <= (phase == PASS_PHASE) ? 3'd0 : phase + 3'd1;
                window <= (phase <= 3'd3);

                // Decide at the end of the pass cycle. An unknown ack takes the
                // fail branch, so simulation never passes a step it cannot see.
                if (phase == PASS_PHASE) begin
                    if (ack_fresh) begin
                        expect_ack <= ~expect_ack;
                        trial      <= trial >> 1;
                        code       <= (keep_seen ? code : code & ~trial) | (trial >> 1);
                        if (trial[0]) begin
                            done     <= 1'b1;
                            count_en <= 1'b0;
                        end
                    end else begin
                        fail     <= 1'b1;
                        count_en <= 1'b0;
                    end
                end
            end
        end
    end

    // ------------------------------------------------------------------------
    // div16 domain
    // ------------------------------------------------------------------------

    wire       closing = window_sync[1] && !window_sync[0];
    wire [5:0] count_next = (count == 6'h3f) ? count : count + 6'd1;

    // Only a window whose count some code can give toggles ack. A div16 that
    // stops, or a divider that drops or adds edges, leaves ack stale, and the
    // reference side then fails the step.
    always @(posedge div16 or negedge en) begin
        if (!en) begin
            window_sync <= 2'b00;
            count       <= 6'd0;
            keep        <= 1'b0;
            ack         <= 1'b0;
        end else begin
            window_sync <= {window_sync[0], window};
            count       <= window_sync[1] ? count_next : 6'd0;
            if (closing) begin
                keep <= (count_next >= KEEP_COUNT);
                if (count_next >= LEAST_COUNT && count_next <= MOST_COUNT) ack <= ~ack;
            end
        end
    end

endmodule
