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
    localparam int PRODUCT_BITS = WALK_OFFSET_BITS + WALK_SLOPE_BITS + 1;
    localparam int HALF = 1 << (WALK_FRACTION_BITS - 1);

    // Assert the reset at once and release it on the clock, so that no flop
    // sees rst_n rise close to a clock edge.
    logic [1:0] reset_sync;
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) reset_sync <= 2'b00;
        else reset_sync <= {reset_sync[0], 1'b1};
    end

    wire rst_sync_n = reset_sync[1];

    // Segment of a range: the last point whose width is reached. reached has a
    // zero above the range's last point.
    function automatic logic [WALK_INDEX_BITS-1:0] segment(input logic [POINTS:0] reached);
        segment = '0;
        for (int point = 1; point < POINTS; point++)
            if (reached[point] && !reached[point + 1]) segment |= WALK_INDEX_BITS'(point);
    endfunction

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

    logic                       valid_2;
    logic                       range_2;
    logic [15:0]                lead_2;
    logic [15:0]                width_2;
    logic [WALK_INDEX_BITS-1:0] index_2;
    logic                       below_2;
    logic                       flag_2;
    always_ff @(posedge clk or negedge rst_sync_n) begin
        if (!rst_sync_n) begin
            valid_2 <= 1'b0;
            range_2 <= 1'b0;
            lead_2 <= '0;
            width_2 <= '0;
            index_2 <= '0;
            below_2 <= 1'b0;
            flag_2 <= 1'b0;
        end else begin
            valid_2 <= valid_1;
            range_2 <= range_1;
            lead_2 <= lead_1;
            width_2 <= width_1;
            index_2 <= range_1 ? segment(slow_reached) : segment(fast_reached);
            below_2 <= below;
            flag_2 <= below || above;
        end
    end

    // stage 3: read the segment's point and slope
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

    // A width below the first point holds the first delay.
    wire [15:0] offset = below_2 ? 16'd0 : width_2 - point_width;

    logic                              valid_3;
    logic [15:0]                       lead_3;
    logic [WALK_OFFSET_BITS-1:0]       offset_3;
    logic [15:0]                       delay_3;
    logic signed [WALK_SLOPE_BITS-1:0] slope_3;
    logic                              flag_3;
    always_ff @(posedge clk or negedge rst_sync_n) begin
        if (!rst_sync_n) begin
            valid_3 <= 1'b0;
            lead_3 <= '0;
            offset_3 <= '0;
            delay_3 <= '0;
            slope_3 <= '0;
            flag_3 <= 1'b0;
        end else begin
            valid_3 <= valid_2;
            lead_3 <= lead_2;
            offset_3 <= offset[WALK_OFFSET_BITS-1:0];
            delay_3 <= point_delay;
            slope_3 <= point_slope;
            flag_3 <= flag_2;
        end
    end

    // stage 4: slope times the offset into the segment
    logic                           valid_4;
    logic [15:0]                    lead_4;
    logic [15:0]                    delay_4;
    logic signed [PRODUCT_BITS-1:0] product_4;
    logic                           flag_4;
    always_ff @(posedge clk or negedge rst_sync_n) begin
        if (!rst_sync_n) begin
            valid_4 <= 1'b0;
            lead_4 <= '0;
            delay_4 <= '0;
            product_4 <= '0;
            flag_4 <= 1'b0;
        end else begin
            valid_4 <= valid_3;
            lead_4 <= lead_3;
            delay_4 <= delay_3;
            product_4 <= $signed({1'b0, offset_3}) * slope_3;
            flag_4 <= flag_3;
        end
    end

    // stage 5: round the step, and subtract the delay with a borrow
    logic signed [PRODUCT_BITS:0] rounded;
    logic [15:0]                  delay;
    logic [16:0]                  difference;
    always_comb begin
        rounded = product_4 + HALF;
        delay = delay_4 + 16'(rounded >>> WALK_FRACTION_BITS);
        difference = {1'b0, lead_4} - {1'b0, delay};
    end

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
                corrected <= difference[15:0];
                borrow <= difference[16];
                off_table <= flag_4;
            end
        end
    end

endmodule
