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
    // Summed counts of the last two trials (of 256 votes) at which the code
    // moves by one and by two from the lower of their levels.
    localparam int UP_ONE = 152;
    localparam int UP_TWO = 200;
    localparam int DOWN_ONE = 104;
    localparam int DOWN_TWO = 56;

    typedef enum logic [1:0] {IDLE, SETTLE, VOTE} state_t;

    state_t     state;
    logic [1:0] calibrate_sync;
    logic       calibrate_seen;
    logic [1:0] lo_sync;
    logic [1:0] hi_sync;
    logic [2:0] bit_index;
    logic [1:0] settle_count;
    logic [7:0] vote_count;
    logic [6:0] elapsed;
    logic [8:0] count_lo;
    logic [8:0] count_hi;
    logic       decided_lo;
    logic       decided_hi;
    logic       keep_lo;
    logic       keep_hi;
    logic       first_vote_lo;
    logic       first_vote_hi;
    logic       mixed_lo;
    logic       mixed_hi;
    logic       quick_lo;
    logic       quick_hi;
    logic       first_quick_lo;
    logic       first_quick_hi;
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
    wire coarse = bit_index >= 3'd2;

    // A vote counts as a 1 only on a sample of 1, so that an unknown sample
    // counts as 0 and never reaches a code.
    wire sample_lo = lo_sync[1] === 1'b1;
    wire sample_hi = hi_sync[1] === 1'b1;

    // Each coarse bit ends by its deadline, in cycles from the start of the
    // search, so the votes that a bit leaves go to the next ones. The
    // deadlines allow 24, 16, 16, 12 and 12 votes.
    logic [6:0] deadline;
    always_comb begin
        case (bit_index)
            3'd6: deadline = 7'd28;
            3'd5: deadline = 7'd48;
            3'd4: deadline = 7'd68;
            3'd3: deadline = 7'd84;
            default: deadline = 7'd100;
        endcase
    end

    wire [6:0] elapsed_next = elapsed + 7'd1;
    wire [7:0] votes_next = vote_count + 8'd1;
    wire quick_done = votes_next == QUICK_VOTES[7:0];
    wire full_done = votes_next == FULL_VOTES[7:0];
    wire deadline_done = elapsed_next == deadline;

    // Bits 6 to 2 count the lead of the ones over the zeros and decide on a
    // lead of 8, or by majority at the deadline with a tie clearing the bit.
    // Bits 1 and 0 decide after 16 votes when they agree and otherwise after
    // 128, bit 1 by majority. Their count runs on from bit 1 into bit 0, and a
    // trial that agreed counts as all 128 votes one way, so after bit 0 it
    // holds the summed count of both.
    function automatic logic [11:0] vote(
        input logic is_coarse, input logic [1:0] index, input logic sample,
        input logic [8:0] count, input logic decided, input logic keep, input logic quick,
        input logic first_vote, input logic mixed,
        input logic is_first, input logic quick_at, input logic full_at, input logic deadline_at
    );
        logic [8:0] step;
        logic [8:0] next;
        logic decide;
        logic verdict;
        logic agreed;
        decide = decided;
        verdict = keep;
        agreed = quick_at && !mixed && (is_first || sample == first_vote);
        if (is_coarse) step = sample ? 9'd1 : 9'h1ff;
        else if (decided) step = 9'd0;
        // a bit 0 that agreed counts as all 128 votes one way
        else if (agreed && sample && !index[0]) step = 9'd113;
        else step = {8'd0, sample};
        next = count + step;
        if (is_coarse) begin
            if (!decided && (next == 9'(COARSE_LEAD) || next == 9'(-COARSE_LEAD) || deadline_at)) begin
                decide = 1'b1;
                verdict = !next[8] && next != 9'd0;
            end
        end else if (!decided) begin
            if (agreed) begin
                decide = 1'b1;
                verdict = sample;
                quick = 1'b1;
                // a bit 1 that agreed counts as all 128 votes one way
                if (index[0]) next = {1'b0, sample, 7'd0};
            end else if (full_at) begin
                decide = 1'b1;
                verdict = next > 9'(FULL_VOTES / 2);
            end
        end
        return {next, decide, verdict, quick};
    endfunction

    wire [11:0] voted_lo = vote(coarse, bit_index[1:0], sample_lo, count_lo, decided_lo, keep_lo, quick_lo,
                                first_vote_lo, mixed_lo, vote_count == 8'd0, quick_done, full_done, deadline_done);
    wire [11:0] voted_hi = vote(coarse, bit_index[1:0], sample_hi, count_hi, decided_hi, keep_hi, quick_hi,
                                first_vote_hi, mixed_hi, vote_count == 8'd0, quick_done, full_done, deadline_done);
    wire [8:0] count_lo_next = voted_lo[11:3];
    wire [8:0] count_hi_next = voted_hi[11:3];
    wire decide_lo = voted_lo[2];
    wire decide_hi = voted_hi[2];
    wire verdict_lo = voted_lo[1];
    wire verdict_hi = voted_hi[1];
    wire quick_lo_next = voted_lo[0];
    wire quick_hi_next = voted_hi[0];

    wire [6:0] bit_mask = 7'd1 << bit_index;
    wire [6:0] next_mask = bit_mask >> 1;
    wire [6:0] kept_lo = verdict_lo ? trial_lo : trial_lo & ~bit_mask;
    wire [6:0] kept_hi = verdict_hi ? trial_hi : trial_hi & ~bit_mask;

    // Final code. When both last trials agreed on their first votes, the
    // trial code is the code. Otherwise the noise spreads the votes over
    // both levels, which lie next to each other, and their summed count
    // places the offset about the lower level's midpoint.
    function automatic logic [6:0] final_code(
        input logic [6:0] kept, input logic [6:0] trial, input logic both_quick, input logic [8:0] total
    );
        logic [2:0] low;
        logic [4:0] high;
        // two low bits of the lower level (01 or 10) plus the move, with the
        // carry into bits 6 to 2
        if (total >= UP_TWO[8:0]) low = trial[1] ? 3'd4 : 3'd3;
        else if (total >= UP_ONE[8:0]) low = trial[1] ? 3'd3 : 3'd2;
        else if (total <= DOWN_TWO[8:0]) low = trial[1] ? 3'd0 : 3'b111;
        else if (total <= DOWN_ONE[8:0]) low = trial[1] ? 3'd1 : 3'd0;
        else low = trial[1] ? 3'd2 : 3'd1;
        high = trial[6:2];
        if (both_quick) return kept;
        if (low == 3'd4) return high == 5'd31 ? 7'd127 : {high + 5'd1, 2'b00};
        if (low == 3'b111) return high == 5'd0 ? 7'd0 : {high - 5'd1, 2'b11};
        return {high, low[1:0]};
    endfunction

    wire [6:0] found_lo = final_code(kept_lo, trial_lo, first_quick_lo && quick_lo_next, count_lo_next);
    wire [6:0] found_hi = final_code(kept_hi, trial_hi, first_quick_hi && quick_hi_next, count_hi_next);

    // run the search
    always_ff @(posedge clk or negedge rst_sync_n) begin
        if (!rst_sync_n) begin
            state <= IDLE;
            bit_index <= 3'd6;
            settle_count <= 2'd0;
            vote_count <= 8'd0;
            elapsed <= 7'd0;
            count_lo <= 9'd0;
            count_hi <= 9'd0;
            decided_lo <= 1'b0;
            decided_hi <= 1'b0;
            keep_lo <= 1'b0;
            keep_hi <= 1'b0;
            first_vote_lo <= 1'b0;
            first_vote_hi <= 1'b0;
            mixed_lo <= 1'b0;
            mixed_hi <= 1'b0;
            quick_lo <= 1'b0;
            quick_hi <= 1'b0;
            first_quick_lo <= 1'b0;
            first_quick_hi <= 1'b0;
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
                        elapsed <= 7'd0;
                        trial_lo <= 7'b1000000;
                        trial_hi <= 7'b1000000;
                    end
                end

                SETTLE: begin
                    elapsed <= elapsed_next;
                    settle_count <= settle_count + 2'd1;
                    if (settle_count == 2'(SETTLE_CYCLES - 1)) begin
                        state <= VOTE;
                        vote_count <= 8'd0;
                        decided_lo <= 1'b0;
                        decided_hi <= 1'b0;
                        quick_lo <= 1'b0;
                        quick_hi <= 1'b0;
                        mixed_lo <= 1'b0;
                        mixed_hi <= 1'b0;
                        // bit 0 adds its votes to the count of bit 1
                        if (bit_index != 3'd0) begin
                            count_lo <= 9'd0;
                            count_hi <= 9'd0;
                        end
                    end
                end

                VOTE: begin
                    elapsed <= elapsed_next;
                    vote_count <= votes_next;
                    count_lo <= count_lo_next;
                    count_hi <= count_hi_next;
                    decided_lo <= decide_lo;
                    decided_hi <= decide_hi;
                    keep_lo <= verdict_lo;
                    keep_hi <= verdict_hi;
                    quick_lo <= quick_lo_next;
                    quick_hi <= quick_hi_next;
                    if (vote_count == 8'd0) begin
                        first_vote_lo <= sample_lo;
                        first_vote_hi <= sample_hi;
                    end else begin
                        mixed_lo <= mixed_lo || sample_lo != first_vote_lo;
                        mixed_hi <= mixed_hi || sample_hi != first_vote_hi;
                    end
                    if (decide_lo && decide_hi) begin
                        if (bit_index == 3'd1) begin
                            first_quick_lo <= quick_lo_next;
                            first_quick_hi <= quick_hi_next;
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
