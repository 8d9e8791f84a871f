// =============================================================================
// hilweigh_sequencer.sv -- conversion sequencer of the Hilweigh SAR ADC
// =============================================================================

`timescale 1ns / 1ps

module hilweigh_sequencer (
    input  logic        clk,
    input  logic        rst_n,
    input  logic        valid,
    input  logic        data,
    output logic        track,
    output logic        compare_enable,
    output logic [11:1] dp,
    output logic [11:1] dn,
    output logic [11:0] decisions,
    output logic [11:0] resolved,
    output logic        done
);

    localparam int LAST_CYCLE = 13;

    // -------------------------------------------------------------------------
    // Cycle counter
    // -------------------------------------------------------------------------

    // Reset parks the counter in cycle 13, and it holds there until the first
    // falling edge after release has started tracking. The first conversion
    // then tracks for the full 2 T, wherever in the cycle reset was released.
    logic [3:0] cycle;
    logic       running;

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n)
            cycle <= 4'(LAST_CYCLE);
        else if (!running)
            cycle <= 4'(LAST_CYCLE);
        else if (cycle == 4'(LAST_CYCLE))
            cycle <= '0;
        else
            cycle <= cycle + 4'd1;
    end

    // -------------------------------------------------------------------------
    // Phases on falling edges
    // -------------------------------------------------------------------------

    logic [11:0] pointer;
    logic        sampled;

    always_ff @(negedge clk or negedge rst_n) begin
        if (!rst_n) begin
            track          <= 1'b0;
            compare_enable <= 1'b0;
            pointer        <= '0;
            sampled        <= 1'b0;
            running        <= 1'b0;
        end else begin
            running        <= 1'b1;
            track          <= (cycle == 4'(LAST_CYCLE)) || (cycle == 4'd0);
            compare_enable <= (cycle >= 4'd1) && (cycle <= 4'd12);
            for (int j = 0; j < 12; j++)
                pointer[j] <= (cycle == 4'(12 - j));
            if (cycle == 4'd1)
                sampled <= 1'b1;
        end
    end

    // -------------------------------------------------------------------------
    // Valid-clocked decision registers
    // -------------------------------------------------------------------------

    // The registers take data from the StrongARM output pair, which settles
    // before valid rises. Tracking and reset clear them, so every bottom plate
    // returns to vcm. A comparison that never resolves leaves both bits low.
    logic       clear;
    logic       up_0;
    logic       down_0;

    assign clear = track || !rst_n;

    always_ff @(posedge valid or posedge clear) begin
        if (clear) begin
            dp     <= '0;
            dn     <= '0;
            up_0   <= 1'b0;
            down_0 <= 1'b0;
        end else begin
            for (int j = 1; j < 12; j++) begin
                if (pointer[j]) begin
                    dp[j] <= !data;
                    dn[j] <= data;
                end
            end
            if (pointer[0]) begin
                up_0   <= !data;
                down_0 <= data;
            end
        end
    end

    // -------------------------------------------------------------------------
    // Record on the falling edge of each decision's cycle
    // -------------------------------------------------------------------------

    logic [11:0] recorded_decision;
    logic [11:0] recorded_resolved;
    logic [11:0] down_all;
    logic [11:0] up_all;

    assign down_all = {dn, down_0};
    assign up_all   = {dp, up_0};

    always_ff @(negedge clk or negedge rst_n) begin
        if (!rst_n) begin
            recorded_decision <= '0;
            recorded_resolved <= '0;
        end else begin
            for (int j = 0; j < 12; j++) begin
                if (cycle == 4'(13 - j)) begin
                    recorded_decision[j] <= down_all[j];
                    recorded_resolved[j] <= down_all[j] || up_all[j];
                end
            end
        end
    end

    // -------------------------------------------------------------------------
    // Outputs at the next cycle 0
    // -------------------------------------------------------------------------

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            decisions <= '0;
            resolved  <= '0;
            done      <= 1'b0;
        end else begin
            done <= (cycle == 4'(LAST_CYCLE)) && sampled;
            if (cycle == 4'(LAST_CYCLE) && sampled) begin
                decisions <= recorded_decision;
                resolved  <= recorded_resolved;
            end
        end
    end

endmodule
