// =============================================================================
// sequencer_cosim.sv -- sequencer wrapper for ngspice d_cosim runs
// =============================================================================

`timescale 1ns / 1ps

// d_cosim maps one input vector and one output vector by position, so the
// wrapper packs the ports. The trim pins are loaded from trim_words.txt in the
// run folder (weight_0 ... weight_11, then offset, in hex), and each finished
// conversion is written to conversions.txt as time, decisions, resolved flags
// and dout.
module sequencer_cosim (
    input  wire [3:0]  inputs,
    output wire [24:0] outputs
);

    reg  [13:0] words [13];
    wire        track;
    wire        compare_enable;
    wire [11:1] dp;
    wire [11:1] dn;
    wire [9:0]  dout;
    wire [11:0] decisions;
    wire        done;

    integer log_file;
    integer trim_file;

    initial begin
        trim_file = $fopen("trim_words.txt", "r");
        if (trim_file == 0)
            $fatal(1, "trim_words.txt is missing from the run folder");
        $fclose(trim_file);
        $readmemh("trim_words.txt", words);
        for (int index = 0; index < 13; index++)
            if ($isunknown(words[index]))
                $fatal(1, "trim_words.txt holds fewer than 13 words");
        log_file = $fopen("conversions.txt", "w");
    end

    sequencer_words sequencer (
        .clk            (inputs[3]),
        .rst_n          (inputs[2]),
        .valid          (inputs[1]),
        .data           (inputs[0]),
        .words          (words),
        .track          (track),
        .compare_enable (compare_enable),
        .dp             (dp),
        .dn             (dn),
        .dout           (dout),
        .decisions      (decisions),
        .done           (done)
    );

    assign outputs = {track, compare_enable, dp, dn, done};

    // The resolved flags of the last conversion are still held when done rises.
    always @(posedge done) begin
        $fdisplay(log_file, "%0t %b %b %0d", $time, decisions, sequencer.sequencer.recorded_resolved, dout);
        $fflush(log_file);
    end

endmodule
