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
    localparam int LOW_BITS = (WALK_OFFSET_BITS + 1) / 2;
    localparam int LOW_PRODUCT_BITS = LOW_BITS + WALK_SLOPE_BITS + 1;
    localparam int HIGH_PRODUCT_BITS = WALK_OFFSET_BITS - LOW_BITS + WALK_SLOPE_BITS + 1;
    localparam int SUM_BITS = WALK_FRACTION_BITS + 19;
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

    // Number the point that starts the segment, the last one reached. A width below
    // the table takes point 0, and the last point has a slope of zero.
    logic [POINTS:0]            segment;
    logic [WALK_INDEX_BITS-1:0] index;
    always_comb begin
        segment = '0;
        for (int point = 0; point < POINTS; point++)
            segment[point] = range_1 ? (point == 0 || slow_reached[point]) && !slow_reached[point + 1]
                                     : (point == 0 || fast_reached[point]) && !fast_reached[point + 1];
        index = '0;
        for (int point = 1; point < POINTS; point++)
            if (segment[point]) index |= WALK_INDEX_BITS'(point);
    end

    logic                       valid_2;
    logic                       range_2;
    logic                       below_2;
    logic                       flag_2;
    logic [WALK_INDEX_BITS-1:0] index_2;
    logic [15:0]                width_2;
    logic [15:0]                lead_2;
    always_ff @(posedge clk or negedge rst_sync_n) begin
        if (!rst_sync_n) begin
            valid_2 <= 1'b0;
            range_2 <= 1'b0;
            below_2 <= 1'b0;
            flag_2 <= 1'b0;
            index_2 <= '0;
            width_2 <= '0;
            lead_2 <= '0;
        end else begin
            valid_2 <= valid_1;
            range_2 <= range_1;
            below_2 <= below;
            flag_2 <= below || above;
            index_2 <= index;
            width_2 <= width_1;
            lead_2 <= lead_1;
        end
    end

    // stage 3: read the point and its slope
    logic [15:0]                       point_width;
    logic [15:0]                       point_delay;
    logic signed [WALK_SLOPE_BITS-1:0] point_slope;
    always_comb begin
        if (range_2) begin
            point_width = WALK_SLOW_WIDTH[16*index_2 +: 16];
            point_delay = WALK_SLOW_DELAY[16*index_2 +: 16];
            point_slope = WALK_SLOW_SLOPE[WALK_SLOPE_BITS*index_2 +: WALK_SLOPE_BITS];
        end else begin
            point_width = WALK_FAST_WIDTH[16*index_2 +: 16];
            point_delay = WALK_FAST_DELAY[16*index_2 +: 16];
            point_slope = WALK_FAST_SLOPE[WALK_SLOPE_BITS*index_2 +: WALK_SLOPE_BITS];
        end
    end

    wire [15:0] offset = below_2 ? 16'd0 : width_2 - point_width;

    logic                              valid_3;
    logic                              flag_3;
    logic [WALK_OFFSET_BITS-1:0]       offset_3;
    logic signed [WALK_SLOPE_BITS-1:0] slope_3;
    logic signed [16:0]                lead_less_point_3;
    always_ff @(posedge clk or negedge rst_sync_n) begin
        if (!rst_sync_n) begin
            valid_3 <= 1'b0;
            flag_3 <= 1'b0;
            offset_3 <= '0;
            slope_3 <= '0;
            lead_less_point_3 <= '0;
        end else begin
            valid_3 <= valid_2;
            flag_3 <= flag_2;
            offset_3 <= offset[WALK_OFFSET_BITS-1:0];
            slope_3 <= point_slope;
            lead_less_point_3 <= $signed({1'b0, lead_2}) - $signed({1'b0, point_delay});
        end
    end

    // stage 4: the product of offset and slope in two halves of the offset, which
    // keeps each multiplier within a cycle at the slow corner
    logic                                valid_4;
    logic                                flag_4;
    logic signed [16:0]                  lead_less_point_4;
    logic signed [LOW_PRODUCT_BITS-1:0]  low_product_4;
    logic signed [HIGH_PRODUCT_BITS-1:0] high_product_4;
    always_ff @(posedge clk or negedge rst_sync_n) begin
        if (!rst_sync_n) begin
            valid_4 <= 1'b0;
            flag_4 <= 1'b0;
            lead_less_point_4 <= '0;
            low_product_4 <= '0;
            high_product_4 <= '0;
        end else begin
            valid_4 <= valid_3;
            flag_4 <= flag_3;
            lead_less_point_4 <= lead_less_point_3;
            low_product_4 <= $signed({1'b0, offset_3[LOW_BITS-1:0]}) * slope_3;
            high_product_4 <= $signed({1'b0, offset_3[WALK_OFFSET_BITS-1:LOW_BITS]}) * slope_3;
        end
    end

    // stage 5: subtract the step of the delay in units of 2^-F steps, with a
    // constant that makes the shift round the step half up
    wire signed [SUM_BITS-1:0] sum = $signed({lead_less_point_4, WALK_FRACTION_BITS'(ROUND)})
                                     - (SUM_BITS'(high_product_4) <<< LOW_BITS) - SUM_BITS'(low_product_4);

    // The result outputs hold between results.
    always_ff @(posedge clk or negedge rst_sync_n) begin
        if (!rst_sync_n) begin
            result_valid <= 1'b0;
            corrected <= '0;
            borrow <= 1'b0;
            off_table <= 1'b0;
        end else begin
            result_valid <= valid_4;
            if (valid_4) begin
                corrected <= sum[WALK_FRACTION_BITS +: 16];
                borrow <= sum[SUM_BITS-1];
                off_table <= flag_4;
            end
        end
    end

endmodule
