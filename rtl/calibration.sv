// Comparator offset calibration
`timescale 1ns/1ps

module calibration (
    input  logic       clk,
    input  logic       rst_n,
    input  logic       calibrate,
    input  logic       cmp_lo,
    input  logic       cmp_hi,
    input  logic [6:0] thr_lo,
    input  logic [6:0] thr_hi,
    output logic [6:0] dac_lo,
    output logic [6:0] dac_hi,
    output logic       cal_busy,
    output logic [6:0] cal_lo,
    output logic [6:0] cal_hi,
    output logic       cal_sat
);

    localparam int SETTLE_CYCLES = 4;
    localparam int QUICK_VOTES = 16;
    localparam int FULL_VOTES = 128;

    typedef enum logic [1:0] {IDLE, SETTLE, VOTE} state_t;

    state_t     state;
    logic [1:0] calibrate_sync;
    logic       calibrate_seen;
    logic [1:0] lo_sync;
    logic [1:0] hi_sync;
    logic [2:0] bit_index;
    logic [1:0] settle_count;
    logic [7:0] vote_count;
    logic [7:0] ones_lo;
    logic [7:0] ones_hi;
    logic       decided_lo;
    logic       decided_hi;
    logic       keep_lo;
    logic       keep_hi;
    logic [6:0] trial_lo;
    logic [6:0] trial_hi;

    // Assert the reset at once and release it on the clock, so that no flop
    // sees rst_n rise close to a clock edge.
    logic [1:0] reset_sync;
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) reset_sync <= 2'b00;
        else reset_sync <= {reset_sync[0], 1'b1};
    end

    wire rst_sync_n = reset_sync[1];

    // synchronise the asynchronous inputs
    always_ff @(posedge clk or negedge rst_sync_n) begin
        if (!rst_sync_n) begin
            calibrate_sync <= 2'b00;
            calibrate_seen <= 1'b0;
            lo_sync <= 2'b00;
            hi_sync <= 2'b00;
        end else begin
            calibrate_sync <= {calibrate_sync[0], calibrate};
            calibrate_seen <= calibrate_sync[1];
            lo_sync <= {lo_sync[0], cmp_lo};
            hi_sync <= {hi_sync[0], cmp_hi};
        end
    end

    wire start = calibrate_sync[1] && !calibrate_seen;

    // Count a vote only on a sample of 1, so that an unknown sample
    // counts as 0 and never reaches a code.
    wire sample_lo = lo_sync[1];
    wire sample_hi = hi_sync[1];
    logic [7:0] ones_lo_next;
    logic [7:0] ones_hi_next;
    always_comb begin
        ones_lo_next = ones_lo;
        ones_hi_next = ones_hi;
        if (sample_lo) ones_lo_next = ones_lo + 8'd1;
        if (sample_hi) ones_hi_next = ones_hi + 8'd1;
    end

    wire [7:0] votes_next = vote_count + 8'd1;
    wire quick_done = votes_next == QUICK_VOTES[7:0];
    wire full_done = votes_next == FULL_VOTES[7:0];

    // Decide a bit after 16 votes only when they agree; otherwise
    // take the majority of 128, with a tie clearing the bit.
    logic decide_lo;
    logic decide_hi;
    logic verdict_lo;
    logic verdict_hi;
    always_comb begin
        decide_lo = decided_lo;
        decide_hi = decided_hi;
        verdict_lo = keep_lo;
        verdict_hi = keep_hi;
        if (!decided_lo && quick_done && (ones_lo_next == 8'd0 || ones_lo_next == QUICK_VOTES[7:0])) begin
            decide_lo = 1'b1;
            verdict_lo = ones_lo_next != 8'd0;
        end
        if (!decided_hi && quick_done && (ones_hi_next == 8'd0 || ones_hi_next == QUICK_VOTES[7:0])) begin
            decide_hi = 1'b1;
            verdict_hi = ones_hi_next != 8'd0;
        end
        if (!decided_lo && full_done) begin
            decide_lo = 1'b1;
            verdict_lo = ones_lo_next > FULL_VOTES[7:0] / 2;
        end
        if (!decided_hi && full_done) begin
            decide_hi = 1'b1;
            verdict_hi = ones_hi_next > FULL_VOTES[7:0] / 2;
        end
    end

    wire [6:0] bit_mask = 7'd1 << bit_index;
    wire [6:0] next_mask = bit_mask >> 1;
    wire [6:0] kept_lo = verdict_lo ? trial_lo : trial_lo & ~bit_mask;
    wire [6:0] kept_hi = verdict_hi ? trial_hi : trial_hi & ~bit_mask;

    // run the search
    always_ff @(posedge clk or negedge rst_sync_n) begin
        if (!rst_sync_n) begin
            state <= IDLE;
            bit_index <= 3'd6;
            settle_count <= 2'd0;
            vote_count <= 8'd0;
            ones_lo <= 8'd0;
            ones_hi <= 8'd0;
            decided_lo <= 1'b0;
            decided_hi <= 1'b0;
            keep_lo <= 1'b0;
            keep_hi <= 1'b0;
            trial_lo <= 7'b1000000;
            trial_hi <= 7'b1000000;
            cal_lo <= 7'd0;
            cal_hi <= 7'd0;
        end else begin
            case (state)
                IDLE: begin
                    if (start) begin
                        state <= SETTLE;
                        bit_index <= 3'd6;
                        settle_count <= 2'd0;
                        trial_lo <= 7'b1000000;
                        trial_hi <= 7'b1000000;
                    end
                end

                SETTLE: begin
                    settle_count <= settle_count + 2'd1;
                    if (settle_count == 2'(SETTLE_CYCLES - 1)) begin
                        state <= VOTE;
                        vote_count <= 8'd0;
                        ones_lo <= 8'd0;
                        ones_hi <= 8'd0;
                        decided_lo <= 1'b0;
                        decided_hi <= 1'b0;
                    end
                end

                VOTE: begin
                    vote_count <= votes_next;
                    ones_lo <= ones_lo_next;
                    ones_hi <= ones_hi_next;
                    decided_lo <= decide_lo;
                    decided_hi <= decide_hi;
                    keep_lo <= verdict_lo;
                    keep_hi <= verdict_hi;
                    if (decide_lo && decide_hi) begin
                        if (bit_index == 3'd0) begin
                            state <= IDLE;
                            trial_lo <= kept_lo;
                            trial_hi <= kept_hi;
                            cal_lo <= kept_lo ^ 7'b1000000;
                            cal_hi <= kept_hi ^ 7'b1000000;
                        end else begin
                            state <= SETTLE;
                            settle_count <= 2'd0;
                            bit_index <= bit_index - 3'd1;
                            trial_lo <= kept_lo | next_mask;
                            trial_hi <= kept_hi | next_mask;
                        end
                    end
                end

                default: state <= IDLE;
            endcase
        end
    end

    assign cal_busy = state != IDLE;

    // Add threshold and calibration codes with saturation. Outside a
    // search this path is combinational, so the threshold pins act
    // with the clock stopped.
    wire signed [7:0] sum_lo = $signed({thr_lo[6], thr_lo}) + $signed({cal_lo[6], cal_lo});
    wire signed [7:0] sum_hi = $signed({thr_hi[6], thr_hi}) + $signed({cal_hi[6], cal_hi});

    function automatic logic [6:0] clamp(input logic signed [7:0] value);
        if (value > 8'sd63) return 7'b0111111;
        if (value < -8'sd64) return 7'b1000000;
        return value[6:0];
    endfunction

    wire sat_lo = sum_lo > 8'sd63 || sum_lo < -8'sd64;
    wire sat_hi = sum_hi > 8'sd63 || sum_hi < -8'sd64;

    // The DAC takes offset binary: invert bit 6 once, here.
    assign dac_lo = cal_busy ? trial_lo : clamp(sum_lo) ^ 7'b1000000;
    assign dac_hi = cal_busy ? trial_hi : clamp(sum_hi) ^ 7'b1000000;
    assign cal_sat = !cal_busy && (sat_lo || sat_hi);

endmodule
