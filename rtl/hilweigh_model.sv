// =============================================================================
// hilweigh_model.sv -- real-number model of the Hilweigh analog core
// =============================================================================

`timescale 1ns / 1ps

module hilweigh_model #(
    parameter int SEED = 1
) (
    input  real         vin,
    input  logic        clk,
    input  logic        track,
    input  logic        compare_enable,
    input  logic [11:1] dp,
    input  logic [11:1] dn,
    output logic        data,
    output logic        valid
);

    // -------------------------------------------------------------------------
    // Parameters from the block runs
    // -------------------------------------------------------------------------

    // The file holds one "name value" pair a line, in exactly this order, as
    // hilweigh/model.py writes it. Volts and nanoseconds.
    real gain [4];               // held = gain[0] + gain[1] vin + gain[2] vin^2 + gain[3] vin^3
    real sampled_noise;          // kT/C, differential rms
    real comparator_offset;
    real comparator_noise;       // .noise estimate, rms at the input
    real clock_to_valid;
    real step [12];              // differential top-plate step of C_j, index 0 unused
    real residue [12];           // share of step j not yet settled at the next decision

    string parameter_file;

    task automatic read_parameter(input int handle, input string expected, output real value);
        string name;
        if ($fscanf(handle, "%s %f\n", name, value) != 2 || name != expected)
            $fatal(1, "model parameters: %s expected, %s read", expected, name);
    endtask

    initial begin
        int handle;
        if (!$value$plusargs("model_parameters=%s", parameter_file))
            parameter_file = "model_parameters.txt";
        handle = $fopen(parameter_file, "r");
        if (handle == 0)
            $fatal(1, "model parameters: %s can't be opened", parameter_file);
        for (int k = 0; k < 4; k++)
            read_parameter(handle, $sformatf("gain_%0d", k), gain[k]);
        read_parameter(handle, "sampled_noise", sampled_noise);
        read_parameter(handle, "comparator_offset", comparator_offset);
        read_parameter(handle, "comparator_noise", comparator_noise);
        read_parameter(handle, "clock_to_valid", clock_to_valid);
        step[0]    = 0.0;
        residue[0] = 0.0;
        for (int j = 1; j < 12; j++)
            read_parameter(handle, $sformatf("step_%0d", j), step[j]);
        for (int j = 1; j < 12; j++)
            read_parameter(handle, $sformatf("residue_%0d", j), residue[j]);
        $fclose(handle);
    end

    // -------------------------------------------------------------------------
    // Fixed-seed noise
    // -------------------------------------------------------------------------

    // $dist_normal draws whole numbers, so it is scaled from a sigma of 10^6.
    // A +seed plusarg replaces SEED, so that one build serves every run.
    // The seeds are public because a build by Verilator 5.046 took them for
    // outputs of $dist_normal alone and reset them to zero before every draw,
    // so that every sample drew the same noise.
    localparam real SCALE = 1.0e6;

    integer seed;
    integer sampler_seed    /* verilator public_flat_rw */;
    integer comparator_seed /* verilator public_flat_rw */;

    initial begin
        if (!$value$plusargs("seed=%d", seed))
            seed = SEED;
        sampler_seed    = seed;
        comparator_seed = seed + 7919;
    end

    // -------------------------------------------------------------------------
    // Sampler
    // -------------------------------------------------------------------------

    real held;

    always @(negedge track)
        held = gain[0] + gain[1] * vin + gain[2] * vin ** 2 + gain[3] * vin ** 3
               + sampled_noise * $dist_normal(sampler_seed, 0, 1000000) / SCALE;

    // -------------------------------------------------------------------------
    // DAC
    // -------------------------------------------------------------------------

    // A move of C_j steps the top plates by -step[j] when dn[j] rises and by
    // +step[j] when dp[j] rises. The last move is still short of its final
    // value by residue[j] of its step at the next decision.
    real top;
    real unsettled;

    always @* begin
        top = held;
        for (int j = 1; j < 12; j++)
            top = top - step[j] * (real'(dn[j]) - real'(dp[j]));
    end

    logic [11:1] dp_before = '0;
    logic [11:1] dn_before = '0;

    always @(dp or dn) begin
        for (int j = 1; j < 12; j++)
            if ((dp[j] && !dp_before[j]) || (dn[j] && !dn_before[j]))
                unsettled = residue[j] * step[j] * (real'(dn[j]) - real'(dp[j]));
        if (dp == '0 && dn == '0)
            unsettled = 0.0;
        dp_before = dp;
        dn_before = dn;
    end

    // -------------------------------------------------------------------------
    // Comparator
    // -------------------------------------------------------------------------

    real seen;

    initial begin
        data      = 1'b0;
        valid     = 1'b0;
        unsettled = 0.0;
    end

    always @(posedge clk) begin
        if (compare_enable) begin
            seen = top + unsettled + comparator_offset + comparator_noise * $dist_normal(comparator_seed, 0, 1000000) / SCALE;
            unsettled = 0.0;
            #(clock_to_valid) begin
                data  = seen > 0.0;
                valid = 1'b1;
            end
        end
    end

    always @(negedge clk)
        valid = 1'b0;

endmodule
