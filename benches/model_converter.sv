// =============================================================================
// model_converter.sv -- model and sequencer converting a list of inputs
// =============================================================================

`timescale 1ns / 1ps

// The run folder holds model_parameters.txt, trim_words.txt (weight_0 ...
// weight_11, then offset, in hex) and inputs.txt (one differential input in
// volts a line). Each finished conversion is written to conversions.txt as
// time, decisions, resolved flags and dout, as the transistor runs write it.
module model_converter;

    localparam real PERIOD = 1000.0 / 28.0;      // ns, 28 MHz master clock
    localparam int  CYCLES = 14;                 // clock cycles a conversion

    logic        clk   = 1'b0;
    logic        rst_n = 1'b0;
    logic        track;
    logic        compare_enable;
    logic [11:1] dp;
    logic [11:1] dn;
    logic        data;
    logic        valid;
    logic [9:0]  dout;
    logic [11:0] decisions;
    logic        done;
    logic [13:0] words [13];
    real         vin;
    real         inputs [$];

    integer log_file;
    integer finished = 0;
    integer sampled  = 0;

    // -------------------------------------------------------------------------
    // Run folder
    // -------------------------------------------------------------------------

    initial begin
        integer handle;
        real    value;

        handle = $fopen("trim_words.txt", "r");
        if (handle == 0)
            $fatal(1, "trim_words.txt is missing from the run folder");
        $fclose(handle);
        $readmemh("trim_words.txt", words);
        for (int index = 0; index < 13; index++)
            if ($isunknown(words[index]))
                $fatal(1, "trim_words.txt holds fewer than 13 words");

        handle = $fopen("inputs.txt", "r");
        if (handle == 0)
            $fatal(1, "inputs.txt is missing from the run folder");
        while ($fscanf(handle, "%f\n", value) == 1)
            inputs.push_back(value);
        if (!$feof(handle))
            $fatal(1, "inputs.txt: line %0d is not a number", inputs.size() + 1);
        $fclose(handle);
        if (inputs.size() == 0)
            $fatal(1, "inputs.txt holds no input");
        vin = inputs[0];

        log_file = $fopen("conversions.txt", "w");

        // stop a run whose conversions never finish
        #((inputs.size() + 4) * CYCLES * PERIOD);
        $fatal(1, "%0d of %0d conversions finished", finished, inputs.size());
    end

    // -------------------------------------------------------------------------
    // Clock, reset and inputs
    // -------------------------------------------------------------------------

    always #(PERIOD / 2) clk = !clk;

    initial begin
        #(2.25 * PERIOD);
        rst_n = 1'b1;
    end

    // The model holds its input on the falling edge of track, so the next
    // input is applied 1 ns later.
    always @(negedge track) begin
        if (rst_n) begin
            sampled = sampled + 1;
            #1;
            if (sampled < inputs.size())
                vin = inputs[sampled];
        end
    end

    // -------------------------------------------------------------------------
    // Model and sequencer
    // -------------------------------------------------------------------------

    hilweigh_model model (.*);

    sequencer_words sequencer (.*);

    // -------------------------------------------------------------------------
    // Record
    // -------------------------------------------------------------------------

    // The resolved flags of the last conversion are still held when done rises.
    always @(posedge done) begin
        $fdisplay(log_file, "%0t %b %b %0d", $time, decisions, sequencer.sequencer.recorded_resolved, dout);
        finished = finished + 1;
        if (finished == inputs.size()) begin
            $fclose(log_file);
            $finish;
        end
    end

endmodule
