// =============================================================================
// sequencer_words.sv -- the sequencer with its trim pins as one word array
// =============================================================================

`timescale 1ns / 1ps

// Every bench holds the thirteen trim words in one array, weight_0 first and
// offset last, as the tester's pin words are listed.
module sequencer_words (
    input  logic        clk,
    input  logic        rst_n,
    input  logic        valid,
    input  logic        data,
    input  logic [13:0] words [13],
    output logic        track,
    output logic        compare_enable,
    output logic [11:1] dp,
    output logic [11:1] dn,
    output logic [9:0]  dout,
    output logic [11:0] decisions,
    output logic        done
);

    hilweigh_sequencer sequencer (
        .clk            (clk),
        .rst_n          (rst_n),
        .valid          (valid),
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
