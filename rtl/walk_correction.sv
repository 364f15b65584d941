// Walk correction of the leading edge
`timescale 1ns/1ps

module walk_correction (
    input  logic        clk,
    input  logic        rst_n,
    input  logic        range,
    input  logic        stamp_valid,
    input  logic [15:0] lead_stamp,
    input  logic [15:0] trail_stamp,
    output logic        result_valid,
    output logic [15:0] corrected,
    output logic        borrow,
    output logic        off_table
);

    `include "walk_table.svh"

    localparam int POINTS = WALK_FAST_POINTS > WALK_SLOW_POINTS ? WALK_FAST_POINTS : WALK_SLOW_POINTS;
    localparam int PRODUCT_BITS = WALK_OFFSET_BITS + WALK_SLOPE_BITS + 2;
    localparam int ROUND = (1 << (WALK_FRACTION_BITS - 1)) - 1;

    // Assert the reset at once and release it on the clock, so that no flop
    // sees rst_n rise close to a clock edge.
    logic [1:0] reset_sync;
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) reset_sync <= 2'b00;
        else reset_sync <= {reset_sync[0], 1'b1};
    end

    wire rst_sync_n = reset_sync[1];

    // stage 1: stamps and the width across a wrap
    logic        valid_1;
    logic        range_1;
    logic [15:0] lead_1;
    logic [15:0] width_1;
    always_ff @(posedge clk or negedge rst_sync_n) begin
        if (!rst_sync_n) begin
            valid_1 <= 1'b0;
            range_1 <= 1'b0;
            lead_1 <= '0;
            width_1 <= '0;
        end else begin
            valid_1 <= stamp_valid;
            range_1 <= range;
            lead_1 <= lead_stamp;
            width_1 <= trail_stamp - lead_stamp;
        end
    end

    // stage 2: compare the width with every point of both tables
    logic [POINTS:0] fast_reached;
    logic [POINTS:0] slow_reached;
    always_comb begin
        fast_reached = '0;
        slow_reached = '0;
        for (int point = 0; point < WALK_FAST_POINTS; point++)
            fast_reached[point] = width_1 >= WALK_FAST_WIDTH[16*point +: 16];
        for (int point = 0; point < WALK_SLOW_POINTS; point++)
            slow_reached[point] = width_1 >= WALK_SLOW_WIDTH[16*point +: 16];
    end

    wire below = range_1 ? !slow_reached[0] : !fast_reached[0];
    wire above = range_1 ? width_1 > WALK_SLOW_WIDTH[16*(WALK_SLOW_POINTS-1) +: 16]
                         : width_1 > WALK_FAST_WIDTH[16*(WALK_FAST_POINTS-1) +: 16];

    // Mark the point that starts the segment, the last one reached, in the range
    // selected. A width below the table takes point 0, and the last point has a
    // slope of zero.
    logic [POINTS:0] fast_segment;
    logic [POINTS:0] slow_segment;
    always_comb begin
        fast_segment = '0;
        slow_segment = '0;
        for (int point = 0; point < POINTS; point++) begin
            fast_segment[point] = !range_1 && (point == 0 || fast_reached[point]) && !fast_reached[point + 1];
            slow_segment[point] = range_1 && (point == 0 || slow_reached[point]) && !slow_reached[point + 1];
        end
    end

    // read the marked point
    logic [15:0]                       point_width;
    logic [15:0]                       point_delay;
    logic signed [WALK_SLOPE_BITS-1:0] point_slope;
    always_comb begin
        point_width = '0;
        point_delay = '0;
        point_slope = '0;
        for (int point = 0; point < WALK_FAST_POINTS; point++)
            if (fast_segment[point]) begin
                point_width |= WALK_FAST_WIDTH[16*point +: 16];
                point_delay |= WALK_FAST_DELAY[16*point +: 16];
                point_slope |= WALK_FAST_SLOPE[WALK_SLOPE_BITS*point +: WALK_SLOPE_BITS];
            end
        for (int point = 0; point < WALK_SLOW_POINTS; point++)
            if (slow_segment[point]) begin
                point_width |= WALK_SLOW_WIDTH[16*point +: 16];
                point_delay |= WALK_SLOW_DELAY[16*point +: 16];
                point_slope |= WALK_SLOW_SLOPE[WALK_SLOPE_BITS*point +: WALK_SLOPE_BITS];
            end
    end

    wire [15:0] offset = below ? 16'd0 : width_1 - point_width;

    logic                              valid_2;
    logic                              flag_2;
    logic [WALK_OFFSET_BITS-1:0]       offset_2;
    logic signed [WALK_SLOPE_BITS-1:0] slope_2;
    logic signed [16:0]                lead_less_point_2;
    always_ff @(posedge clk or negedge rst_sync_n) begin
        if (!rst_sync_n) begin
            valid_2 <= 1'b0;
            flag_2 <= 1'b0;
            offset_2 <= '0;
            slope_2 <= '0;
            lead_less_point_2 <= '0;
        end else begin
            valid_2 <= valid_1;
            flag_2 <= below || above;
            offset_2 <= offset[WALK_OFFSET_BITS-1:0];
            slope_2 <= point_slope;
            lead_less_point_2 <= $signed({1'b0, lead_1}) - $signed({1'b0, point_delay});
        end
    end

    // stage 3: the interpolated part of the delay, rounded half up and negated,
    // as (2^(F-1) - 1 - offset * slope) >> F
    logic                          valid_3;
    logic                          flag_3;
    logic signed [WALK_SLOPE_BITS:0] step_3;
    logic signed [16:0]            lead_less_point_3;
    wire signed [PRODUCT_BITS-1:0] step = (PRODUCT_BITS'(ROUND) - $signed({1'b0, offset_2}) * slope_2) >>> WALK_FRACTION_BITS;
    always_ff @(posedge clk or negedge rst_sync_n) begin
        if (!rst_sync_n) begin
            valid_3 <= 1'b0;
            flag_3 <= 1'b0;
            step_3 <= '0;
            lead_less_point_3 <= '0;
        end else begin
            valid_3 <= valid_2;
            flag_3 <= flag_2;
            step_3 <= step[WALK_SLOPE_BITS:0];
            lead_less_point_3 <= lead_less_point_2;
        end
    end

    // stage 4: corrected time with its borrow
    wire signed [17:0] sum = lead_less_point_3 + step_3;

    // The result outputs hold between results.
    always_ff @(posedge clk or negedge rst_sync_n) begin
        if (!rst_sync_n) begin
            result_valid <= 1'b0;
            corrected <= '0;
            borrow <= 1'b0;
            off_table <= 1'b0;
        end else begin
            result_valid <= valid_3;
            if (valid_3) begin
                corrected <= sum[15:0];
                borrow <= sum[17];
                off_table <= flag_3;
            end
        end
    end

endmodule
