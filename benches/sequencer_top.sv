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

    hilweigh_model model (
        .vin            (vin),
        .clk            (clk),
        .track          (track),
        .compare_enable (compare_enable),
        .dp             (dp),
        .dn             (dn),
        .data           (data),
        .valid          (valid)
    );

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

    hilweigh_sequencer sequencer (
        .clk            (clk),
        .rst_n          (rst_n),
        .valid          (valid_seen),
        .data           (data),
        .weight_0       (words[0]),
        .weight_1       (words[1]),
        .weight_2       (words[2]),
        .weight_3       (words[3]),
        .weight_4       (words[4]),
        .weight_5       (words[5]),
        .weight_6       (words[6]),
        .weight_7       (words[7]),
        .weight_8       (words[8]),
        .weight_9       (words[9]),
        .weight_10      (words[10]),
        .weight_11      (words[11]),
        .offset         (words[12]),
        .track          (track),
        .compare_enable (compare_enable),
        .dp             (dp),
        .dn             (dn),
        .dout           (dout),
        .decisions      (decisions),
        .done           (done)
    );

endmodule
