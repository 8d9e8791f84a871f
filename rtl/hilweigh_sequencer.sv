// =============================================================================
// hilweigh_sequencer.sv -- conversion sequencer of the Hilweigh SAR ADC
// =============================================================================

`timescale 1ns / 1ps

module hilweigh_sequencer (
    input  logic        clk,
    input  logic        rst_n,
    input  logic        valid,
    input  logic        data,
    input  logic [13:0] weight_0,
    input  logic [13:0] weight_1,
    input  logic [13:0] weight_2,
    input  logic [13:0] weight_3,
    input  logic [13:0] weight_4,
    input  logic [13:0] weight_5,
    input  logic [13:0] weight_6,
    input  logic [13:0] weight_7,
    input  logic [13:0] weight_8,
    input  logic [13:0] weight_9,
    input  logic [13:0] weight_10,
    input  logic [13:0] weight_11,
    input  logic [13:0] offset,
    output logic        track,
    output logic        compare_enable,
    output logic [11:1] dp,
    output logic [11:1] dn,
    output logic [9:0]  dout,
    output logic [11:0] decisions,
    output logic        done
);

    localparam int LAST_CYCLE = 13;
    localparam int SUM_BITS   = 21;      // 1/32 LSB, signed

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
    // Record and accumulate on the falling edge of each decision's cycle
    // -------------------------------------------------------------------------

    // The sum is kept in 1/32 LSB, so that half of a 1/16 LSB weight is exact.
    // An unresolved comparison left its capacitor at vcm and adds half its weight.
    logic [13:0]                weight [12];
    logic [11:0]                recorded_decision;
    logic [11:0]                recorded_resolved;
    logic [11:0]                down_all;
    logic [11:0]                up_all;
    logic signed [SUM_BITS-1:0] sum;
    logic signed [SUM_BITS-1:0] term;
    logic signed [SUM_BITS-1:0] start;

    assign weight = '{weight_0, weight_1, weight_2, weight_3, weight_4, weight_5,
                      weight_6, weight_7, weight_8, weight_9, weight_10, weight_11};

    assign down_all = {dn, down_0};
    assign up_all   = {dp, up_0};
    assign start    = SUM_BITS'($signed({offset, 1'b0}));

    always_comb begin
        term = '0;
        for (int j = 0; j < 12; j++) begin
            if (cycle == 4'(13 - j)) begin
                if (down_all[j])
                    term = SUM_BITS'({weight[j], 1'b0});
                else if (!up_all[j])
                    term = SUM_BITS'(weight[j]);
            end
        end
    end

    always_ff @(negedge clk or negedge rst_n) begin
        if (!rst_n) begin
            recorded_decision <= '0;
            recorded_resolved <= '0;
            sum               <= '0;
        end else begin
            for (int j = 0; j < 12; j++) begin
                if (cycle == 4'(13 - j)) begin
                    recorded_decision[j] <= down_all[j];
                    recorded_resolved[j] <= down_all[j] || up_all[j];
                end
            end
            if (cycle == 4'(13 - 11))
                sum <= start + term;
            else if (cycle > 4'(13 - 11))
                sum <= sum + term;
        end
    end

    // -------------------------------------------------------------------------
    // Rounding and saturation
    // -------------------------------------------------------------------------

    logic signed [SUM_BITS-1:0] rounded;
    logic [9:0]                 low;
    logic [9:0]                 code;

    assign rounded = (sum + SUM_BITS'(16)) >>> 5;
    assign low     = rounded[9:0];

    always_comb begin
        if (rounded < 0)
            code = '0;
        else if (rounded > SUM_BITS'(1023))
            code = 10'd1023;
        else
            code = low;
    end

    // -------------------------------------------------------------------------
    // Outputs at the next cycle 0
    // -------------------------------------------------------------------------

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            dout      <= '0;
            decisions <= '0;
            done      <= 1'b0;
        end else begin
            done <= (cycle == 4'(LAST_CYCLE)) && sampled;
            if (cycle == 4'(LAST_CYCLE) && sampled) begin
                dout      <= code;
                decisions <= recorded_decision;
            end
        end
    end

endmodule
