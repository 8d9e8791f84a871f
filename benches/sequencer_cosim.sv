// =============================================================================
// sequencer_cosim.sv -- sequencer wrapper for ngspice d_cosim runs
// =============================================================================

`timescale 1ns / 1ps

// d_cosim maps one input vector and one output vector by position, so the
// wrapper packs the ports. Each finished conversion is written to
// conversions.txt in the run folder as time, decisions and resolved flags.
module sequencer_cosim (
    input  wire [3:0]  inputs,
    output wire [24:0] outputs
);

    wire        track;
    wire        compare_enable;
    wire [11:1] dp;
    wire [11:1] dn;
    wire [11:0] decisions;
    wire [11:0] resolved;
    wire        done;

    hilweigh_sequencer sequencer (
        .clk            (inputs[3]),
        .rst_n          (inputs[2]),
        .valid          (inputs[1]),
        .data           (inputs[0]),
        .track          (track),
        .compare_enable (compare_enable),
        .dp             (dp),
        .dn             (dn),
        .decisions      (decisions),
        .resolved       (resolved),
        .done           (done)
    );

    assign outputs = {track, compare_enable, dp, dn, done};

    integer log_file;

    initial log_file = $fopen("conversions.txt", "w");

    always @(posedge done) begin
        $fdisplay(log_file, "%0t %b %b", $time, decisions, resolved);
        $fflush(log_file);
    end

endmodule
