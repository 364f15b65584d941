// Reset test of the walk correction
`timescale 1ns/1ps

module tb_walk_reset;
    localparam real PERIOD = 5.0;
    localparam int CYCLE_LIMIT = 5000;

    logic clk = 1'b0;
    logic clock_on = 1'b0;
    logic rst_n = 1'b1;
    logic range = 1'bx;
    logic stamp_valid = 1'b0;
    logic [15:0] lead_stamp = 'x;
    logic [15:0] trail_stamp = 'x;
    wire result_valid;
    wire [15:0] corrected;
    wire borrow;
    wire off_table;

    bit streaming = 1'b0;
    integer checks = 0;
    integer unknown_outputs = 0;
    integer seed = 1;
    int cycle_list[7] = '{1, 2, 3, 4, 5, 7, 30};

    walk_correction dut (.*);

    always #(PERIOD / 2) if (clock_on) clk = ~clk;

    // stamps every clock while streaming, with widths across the wrap too
    always @(negedge clk) begin
        if (streaming) begin
            stamp_valid <= 1'b1;
            range <= $random(seed);
            lead_stamp <= $random(seed);
            trail_stamp <= $random(seed);
        end else begin
            stamp_valid <= 1'b0;
            lead_stamp <= 'x;
            trail_stamp <= 'x;
        end
    end

    task automatic check_outputs(input string where);
        checks++;
        if ($isunknown(result_valid)) begin unknown_outputs++; $display("UNKNOWN result_valid %b %s", result_valid, where); end
        if ($isunknown(corrected)) begin unknown_outputs++; $display("UNKNOWN corrected %b %s", corrected, where); end
        if ($isunknown(borrow)) begin unknown_outputs++; $display("UNKNOWN borrow %b %s", borrow, where); end
        if ($isunknown(off_table)) begin unknown_outputs++; $display("UNKNOWN off_table %b %s", off_table, where); end
    endtask

    // check the outputs after each of some cycles
    task automatic check_cycles(input int count, input string where);
        for (int index = 1; index <= count; index++) begin
            @(posedge clk);
            #1 check_outputs($sformatf("%s, cycle %0d", where, index));
        end
    endtask

    task automatic assert_reset(input string where);
        rst_n = 1'b0;
        #0.2 check_outputs($sformatf("%s, at once", where));
    endtask

    // stop a run that hangs
    initial begin
        #(CYCLE_LIMIT * PERIOD);
        $fatal(1, "reset test: stopped at its limit of %0d cycles", CYCLE_LIMIT);
    end

    initial begin
        // power up with the clock stopped and no stamps
        #2 assert_reset("power-up reset, clock never started");
        #10 rst_n = 1'b1;
        #5 check_outputs("power-up reset released, clock never started");
        clock_on = 1'b1;
        check_cycles(8, "clock started after the power-up reset");

        // results every clock
        streaming = 1'b1;
        check_cycles(12, "streaming");

        // reset in a stream, between clock edges, at each stage of the pipeline and later
        foreach (cycle_list[position]) begin
            repeat (cycle_list[position]) @(posedge clk);
            #1.3 assert_reset($sformatf("reset %0d cycles into a stream", cycle_list[position]));
            check_cycles(3, "reset held in a stream");
            #1.1 rst_n = 1'b1;
            check_cycles(10, $sformatf("released in a stream, %0d cycles", cycle_list[position]));
        end

        // reset asserted and released on clock edges
        @(posedge clk);
        rst_n = 1'b0;
        #0.2 check_outputs("reset asserted on a clock edge");
        repeat (2) @(posedge clk);
        rst_n = 1'b1;
        check_cycles(8, "released on a clock edge");

        // a reset pulse shorter than a cycle
        @(posedge clk);
        #1 assert_reset("short reset pulse");
        #1 rst_n = 1'b1;
        #0.5 check_outputs("short reset pulse released");
        check_cycles(8, "after a short reset pulse");

        // reset with the clock stopped in a stream, released before it restarts
        @(posedge clk);
        #1 clock_on = 1'b0;
        #10 assert_reset("reset with the clock stopped");
        #20 rst_n = 1'b1;
        #1 check_outputs("released with the clock stopped");
        #20 check_outputs("still stopped after the release");
        clock_on = 1'b1;
        check_cycles(8, "clock restarted after the reset");

        // reset with the clock stopped high, and the stamps gone unknown
        @(posedge clk);
        #0.5 clock_on = 1'b0;
        streaming = 1'b0;
        stamp_valid = 1'b0;
        lead_stamp = 'x;
        trail_stamp = 'x;
        range = 1'bx;
        #10 assert_reset("reset with the clock stopped high");
        #10 clock_on = 1'b1;
        check_cycles(3, "clock restarted under reset");
        rst_n = 1'b1;
        check_cycles(10, "released with no stamps");

        $display("reset test: %0d checks finished", checks);
        $display("unknown_outputs = %0d", unknown_outputs);
        $finish;
    end

endmodule
