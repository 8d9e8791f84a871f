// =============================================================================
// sequencer_top.sv -- sequencer around the real-number model, for cocotb
// =============================================================================

`timescale 1ns / 1ps

module sequencer_top;

    // -------------------------------------------------------------------------
    // Driven by the testbench
    // -------------------------------------------------------------------------

    logic              clk        = 1'b0;
    logic              rst_n      = 1'b0;
    real               vin        = 0.0;
    logic [12:0][13:0] words      = '0;      // weight_0 ... weight_11, offset
    logic [11:0]       unresolved = '0;      // comparisons held, by decision

    // -------------------------------------------------------------------------
    // Analog core
    // -------------------------------------------------------------------------

    logic        track;
    logic        compare_enable;
    logic [11:1] dp;
    logic [11:1] dn;
    logic        data;
    logic        valid;

    hilweigh_model model (.*);

    // -------------------------------------------------------------------------
    // Held comparisons
    // -------------------------------------------------------------------------

    // The comparison in progress is counted from the ports alone, so that a
    // fault in the sequencer's own pointer can't move the held comparison
    // with it. A held comparison never raises valid, as if the comparator had
    // not resolved by the falling edge.
    logic [11:0] comparing = '0;
    logic [11:0] following = '0;
    logic        valid_seen;

    always_ff @(posedge clk) begin
        if (track) begin
            comparing <= '0;
            following <= 12'b1000_0000_0000;
        end else if (compare_enable) begin
            comparing <= following;
            following <= following >> 1;
        end
    end

    assign valid_seen = valid && !(|(comparing & unresolved));

    // -------------------------------------------------------------------------
    // Sequencer
    // -------------------------------------------------------------------------

    logic [9:0]  dout;
    logic [11:0] decisions;
    logic        done;

    // cocotb writes the words as one packed vector
    logic [13:0] word_list [13];

    always_comb
        for (int k = 0; k < 13; k++)
            word_list[k] = words[k];

    sequencer_words sequencer (.*, .valid (valid_seen), .words (word_list));

endmodule
