// =============================================================================
// sequencer_reset_tb.sv -- reset at every cycle and phase of a conversion
// =============================================================================

`timescale 1ns / 1ps

module sequencer_reset_tb;

    localparam real PERIOD      = 35.714;
    localparam int  CYCLES      = 14;
    localparam int  HELD_CYCLES = 2;
    localparam int  PATIENCE    = 2 * CYCLES + HELD_CYCLES;
    localparam int  OUTPUT_BITS = 47;

    // -------------------------------------------------------------------------
    // Sequencer and model
    // -------------------------------------------------------------------------

    logic        clk   = 1'b0;
    logic        rst_n = 1'b1;
    real         vin   = 0.3137;
    logic [13:0] words [13];

    logic        valid;
    logic        data;
    logic        track;
    logic        compare_enable;
    logic [11:1] dp;
    logic [11:1] dn;
    logic [9:0]  dout;
    logic [11:0] decisions;
    logic        done;

    always #(PERIOD / 2) clk = !clk;

    sequencer_words sequencer (.*);

    hilweigh_model model (.*);

    // -------------------------------------------------------------------------
    // Unknown outputs at every clock edge
    // -------------------------------------------------------------------------

    // Counting starts when reset is first asserted, and the values are those
    // held through the half cycle before each edge.
    logic [OUTPUT_BITS-1:0] outputs;
    bit                     checking      = 1'b0;
    int                     unknown_bits  = 0;
    int                     edges_checked = 0;

    assign outputs = {track, compare_enable, dp, dn, dout, decisions, done};

    always @(clk) begin
        if (checking) begin
            edges_checked++;
            for (int k = 0; k < OUTPUT_BITS; k++)
                if (outputs[k] !== 1'b0 && outputs[k] !== 1'b1)
                    unknown_bits++;
        end
    end

    // -------------------------------------------------------------------------
    // Reset cases
    // -------------------------------------------------------------------------

    string parameter_file;
    string trim_file;
    string record_file;
    int    record;
    int    cases = 0;

    // Reset is released just after the edge of the phase it was asserted in.
    task automatic release_after(input bit low_phase);
        repeat (HELD_CYCLES) @(posedge clk);
        if (low_phase)
            @(negedge clk);
        #1 rst_n = 1'b1;
    endtask

    // The first conversion after release must finish within PATIENCE cycles.
    task automatic next_conversion(input int cycle, input bit low_phase);
        int waited = 0;
        while (!done && waited < PATIENCE) begin
            @(posedge clk);
            #1 waited++;
        end
        if (!done)
            $fatal(1, "no conversion finished within %0d cycles of reset released from cycle %0d, %s phase",
                   PATIENCE, cycle, low_phase ? "low" : "high");
        $fdisplay(record, "%0d %0d %.9f %0d %b", cycle, low_phase, vin, dout, decisions);
    endtask

    initial begin
        if (!$value$plusargs("trim_words=%s", trim_file))
            $fatal(1, "+trim_words= is missing");
        if (!$value$plusargs("record=%s", record_file))
            $fatal(1, "+record= is missing");
        $readmemh(trim_file, words);
        for (int k = 0; k < 13; k++)
            if ($isunknown(words[k]))
                $fatal(1, "%s holds fewer than 13 words", trim_file);
        record = $fopen(record_file, "w");
        if (record == 0)
            $fatal(1, "%s can't be written", record_file);

        // Power-up reset and a first conversion
        #1 rst_n = 1'b0;
        checking = 1'b1;
        release_after(1'b0);
        next_conversion(-1, 1'b0);

        // Each case starts on the rising edge of cycle 0, when done rises
        for (int cycle = 0; cycle < CYCLES; cycle++) begin
            for (int low_phase = 0; low_phase < 2; low_phase++) begin
                while (!done) begin
                    @(posedge clk);
                    #1;
                end
                repeat (cycle) @(posedge clk);
                if (low_phase)
                    @(negedge clk);
                #(PERIOD / 4) rst_n = 1'b0;
                vin = 0.95 * $sin(1.7 * (2 * cycle + low_phase + 1));
                release_after(low_phase);
                next_conversion(cycle, low_phase);
                cases++;
            end
        end

        $fclose(record);
        $display("unknown_outputs = %0d", unknown_bits);
        $display("reset_cases = %0d", cases);
        $display("edges_checked = %0d", edges_checked);
        $finish;
    end

endmodule
