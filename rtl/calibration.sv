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
    // Bits 6 to 2 decide once the votes lead by this many.
    localparam int COARSE_LEAD = 8;
    localparam int QUICK_VOTES = 16;
    localparam int FULL_VOTES = 128;
    // Steps of the last two trials' summed count (of 256 votes) that move the
    // code by one and by two from the lower of their levels.
    localparam int STEP_ONE = 24;
    localparam int STEP_TWO = 72;

    typedef enum logic [1:0] {IDLE, SETTLE, VOTE} state_t;

    state_t     state;
    logic [1:0] calibrate_sync;
    logic       calibrate_seen;
    logic [1:0] lo_sync;
    logic [1:0] hi_sync;
    logic [2:0] bit_index;
    logic [1:0] settle_count;
    logic [7:0] vote_count;
    logic [7:0] allowance;
    logic [7:0] ones_lo;
    logic [7:0] ones_hi;
    logic       decided_lo;
    logic       decided_hi;
    logic       keep_lo;
    logic       keep_hi;
    logic       quick_lo;
    logic       quick_hi;
    logic [7:0] first_lo;
    logic [7:0] first_hi;
    logic       first_quick_lo;
    logic       first_quick_hi;
    logic       keep_lo_first;
    logic       keep_hi_first;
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
    wire fine = bit_index <= 3'd1;
    wire quick_done = votes_next == QUICK_VOTES[7:0];
    wire full_done = votes_next == FULL_VOTES[7:0];
    wire allowance_done = votes_next == allowance;

    // Lead of the ones over the zeros so far, 2 x ones - votes.
    wire signed [9:0] lead_lo = $signed({1'b0, ones_lo_next, 1'b0}) - $signed({2'b00, votes_next});
    wire signed [9:0] lead_hi = $signed({1'b0, ones_hi_next, 1'b0}) - $signed({2'b00, votes_next});
    wire lead_lo_reached = lead_lo >= COARSE_LEAD || lead_lo <= -COARSE_LEAD;
    wire lead_hi_reached = lead_hi >= COARSE_LEAD || lead_hi <= -COARSE_LEAD;

    // Bits 6 to 2: decide on a lead of 8, or by majority when the trial's
    // allowance of votes runs out, with a tie clearing the bit. Bits 1 and 0:
    // decide after 16 votes when they agree, otherwise after 128 by majority.
    logic decide_lo;
    logic decide_hi;
    logic verdict_lo;
    logic verdict_hi;
    logic quick_lo_next;
    logic quick_hi_next;
    always_comb begin
        decide_lo = decided_lo;
        decide_hi = decided_hi;
        verdict_lo = keep_lo;
        verdict_hi = keep_hi;
        quick_lo_next = quick_lo;
        quick_hi_next = quick_hi;
        if (!fine) begin
            if (!decided_lo && (lead_lo_reached || allowance_done)) begin
                decide_lo = 1'b1;
                verdict_lo = lead_lo > 0;
            end
            if (!decided_hi && (lead_hi_reached || allowance_done)) begin
                decide_hi = 1'b1;
                verdict_hi = lead_hi > 0;
            end
        end else begin
            if (!decided_lo && quick_done && (ones_lo_next == 8'd0 || ones_lo_next == QUICK_VOTES[7:0])) begin
                decide_lo = 1'b1;
                verdict_lo = ones_lo_next != 8'd0;
                quick_lo_next = 1'b1;
            end
            if (!decided_hi && quick_done && (ones_hi_next == 8'd0 || ones_hi_next == QUICK_VOTES[7:0])) begin
                decide_hi = 1'b1;
                verdict_hi = ones_hi_next != 8'd0;
                quick_hi_next = 1'b1;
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
    end

    wire [6:0] bit_mask = 7'd1 << bit_index;
    wire [6:0] next_mask = bit_mask >> 1;
    wire [6:0] kept_lo = verdict_lo ? trial_lo : trial_lo & ~bit_mask;
    wire [6:0] kept_hi = verdict_hi ? trial_hi : trial_hi & ~bit_mask;

    // allowance of votes of each coarse bit, before the votes left over
    function automatic logic [7:0] coarse_votes(input logic [2:0] index);
        case (index)
            3'd6: return 8'd24;
            3'd5, 3'd4: return 8'd16;
            default: return 8'd12;
        endcase
    endfunction

    // A bit 1 or bit 0 trial that agreed on its first 16 votes counts as all
    // 128 votes one way.
    function automatic logic [7:0] count_of(input logic quick, input logic verdict, input logic [7:0] ones);
        if (quick) return verdict ? FULL_VOTES[7:0] : 8'd0;
        return ones;
    endfunction

    // Final code. When both last trials agreed on their first votes, the
    // trial code is the code. Otherwise the noise spreads the votes over
    // both levels, which lie next to each other, and their summed count
    // places the offset about the lower level's midpoint.
    function automatic logic [6:0] final_code(
        input logic [6:0] kept, input logic first_keep,
        input logic first_quick, input logic [7:0] first_count,
        input logic last_quick, input logic [7:0] last_count
    );
        logic [6:0] lower;
        logic signed [9:0] excess;
        logic signed [8:0] code;
        if (first_quick && last_quick) return kept;
        lower = {kept[6:2], first_keep ? 2'b10 : 2'b01};
        excess = $signed({2'b00, first_count}) + $signed({2'b00, last_count}) - $signed(10'(FULL_VOTES));
        code = $signed({2'b00, lower});
        if (excess >= STEP_TWO) code = code + 9'sd2;
        else if (excess >= STEP_ONE) code = code + 9'sd1;
        else if (excess <= -STEP_TWO) code = code - 9'sd2;
        else if (excess <= -STEP_ONE) code = code - 9'sd1;
        if (code < 0) return 7'd0;
        if (code > 127) return 7'd127;
        return code[6:0];
    endfunction

    wire [7:0] count_lo = count_of(quick_lo_next, verdict_lo, ones_lo_next);
    wire [7:0] count_hi = count_of(quick_hi_next, verdict_hi, ones_hi_next);
    wire [6:0] found_lo = final_code(kept_lo, keep_lo_first, first_quick_lo, first_lo, quick_lo_next, count_lo);
    wire [6:0] found_hi = final_code(kept_hi, keep_hi_first, first_quick_hi, first_hi, quick_hi_next, count_hi);

    // run the search
    always_ff @(posedge clk or negedge rst_sync_n) begin
        if (!rst_sync_n) begin
            state <= IDLE;
            bit_index <= 3'd6;
            settle_count <= 2'd0;
            vote_count <= 8'd0;
            allowance <= 8'd0;
            ones_lo <= 8'd0;
            ones_hi <= 8'd0;
            decided_lo <= 1'b0;
            decided_hi <= 1'b0;
            keep_lo <= 1'b0;
            keep_hi <= 1'b0;
            quick_lo <= 1'b0;
            quick_hi <= 1'b0;
            first_lo <= 8'd0;
            first_hi <= 8'd0;
            first_quick_lo <= 1'b0;
            first_quick_hi <= 1'b0;
            keep_lo_first <= 1'b0;
            keep_hi_first <= 1'b0;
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
                        allowance <= coarse_votes(3'd6);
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
                        quick_lo <= 1'b0;
                        quick_hi <= 1'b0;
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
                    quick_lo <= quick_lo_next;
                    quick_hi <= quick_hi_next;
                    if (decide_lo && decide_hi) begin
                        // votes that a coarse bit left go to the next one
                        allowance <= coarse_votes(bit_index - 3'd1) + allowance - votes_next;
                        if (bit_index == 3'd1) begin
                            first_lo <= count_lo;
                            first_hi <= count_hi;
                            first_quick_lo <= quick_lo_next;
                            first_quick_hi <= quick_hi_next;
                            keep_lo_first <= verdict_lo;
                            keep_hi_first <= verdict_hi;
                        end
                        if (bit_index == 3'd0) begin
                            state <= IDLE;
                            trial_lo <= found_lo;
                            trial_hi <= found_hi;
                            cal_lo <= found_lo ^ 7'b1000000;
                            cal_hi <= found_hi ^ 7'b1000000;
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
