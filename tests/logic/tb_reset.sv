// Reset test of the calibration logic
`timescale 1ns/1ps

module tb_reset;
    localparam real PERIOD = 5.0;
    localparam int START_CYCLES = 6;
    localparam int LONGEST_SEARCH_CYCLES = 5 * 4 + 24 + 16 + 16 + 12 + 12 + 2 * (4 + 128);
    localparam int CYCLE_LIMIT = 20000;

    logic clk = 1'b0;
    logic clock_on = 1'b0;
    logic rst_n = 1'b1;
    logic calibrate = 1'b0;
    logic cmp_lo = 1'bx;
    logic cmp_hi = 1'bx;
    logic [6:0] thr_lo = 7'd27;
    logic [6:0] thr_hi = 7'd40;
    wire [6:0] dac_lo;
    wire [6:0] dac_hi;
    wire cal_busy;
    wire [6:0] cal_lo;
    wire [6:0] cal_hi;
    wire cal_sat;

    bit comparators_on = 1'b0;
    integer checks = 0;
    integer unknown_outputs = 0;
    integer cycle;
    int cycle_list[5] = '{2, 15, 44, 70, 90};

    calibration dut (.*);

    always #(PERIOD / 2) if (clock_on) clk = ~clk;

    // comparators with fixed offsets, unknown until they settle
    always @(negedge clk) if (comparators_on) begin
        cmp_lo <= dac_lo < 7'd70;
        cmp_hi <= dac_hi < 7'd51;
    end

    task automatic check_outputs(input string where);
        checks++;
        if ($isunknown(dac_lo)) begin unknown_outputs++; $display("UNKNOWN dac_lo %b %s", dac_lo, where); end
        if ($isunknown(dac_hi)) begin unknown_outputs++; $display("UNKNOWN dac_hi %b %s", dac_hi, where); end
        if ($isunknown(cal_busy)) begin unknown_outputs++; $display("UNKNOWN cal_busy %b %s", cal_busy, where); end
        if ($isunknown(cal_lo)) begin unknown_outputs++; $display("UNKNOWN cal_lo %b %s", cal_lo, where); end
        if ($isunknown(cal_hi)) begin unknown_outputs++; $display("UNKNOWN cal_hi %b %s", cal_hi, where); end
        if ($isunknown(cal_sat)) begin unknown_outputs++; $display("UNKNOWN cal_sat %b %s", cal_sat, where); end
    endtask

    // check the outputs after each of some cycles
    task automatic check_cycles(input int count, input string where);
        for (int index = 1; index <= count; index++) begin
            @(posedge clk);
            #1 check_outputs($sformatf("%s, cycle %0d", where, index));
        end
    endtask

    task automatic start_search();
        calibrate = 1'b1;
        for (int index = 0; index < START_CYCLES && cal_busy !== 1'b1; index++) @(posedge clk);
        calibrate = 1'b0;
        if (cal_busy !== 1'b1) $display("reset test: a search did not start");
    endtask

    task automatic finish_search();
        for (int index = 0; index <= LONGEST_SEARCH_CYCLES && cal_busy !== 1'b0; index++) @(posedge clk);
        #1 check_outputs("after a whole search");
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
        // power up with the clock stopped and the comparators unsettled
        #2 assert_reset("power-up reset, clock never started");
        #10 rst_n = 1'b1;
        #5 check_outputs("power-up reset released, clock never started");
        clock_on = 1'b1;
        check_cycles(5, "clock started after the power-up reset");

        // search while the comparators are still unknown
        start_search();
        finish_search();
        comparators_on = 1'b1;
        check_cycles(3, "comparators settled");

        // reset in each phase of a search, between clock edges
        foreach (cycle_list[position]) begin
            cycle = cycle_list[position];
            start_search();
            repeat (cycle) @(posedge clk);
            #1.3 assert_reset($sformatf("reset %0d cycles into a search", cycle));
            check_cycles(3, $sformatf("reset held, %0d cycles into a search", cycle));
            #1.1 rst_n = 1'b1;
            check_cycles(4, $sformatf("released after a reset %0d cycles into a search", cycle));
            start_search();
            finish_search();
        end

        // reset with the clock stopped in a search, released before it restarts
        start_search();
        repeat (60) @(posedge clk);
        #1 clock_on = 1'b0;
        #10 assert_reset("reset with the clock stopped in a search");
        #20 rst_n = 1'b1;
        #1 check_outputs("released with the clock stopped");
        #20 check_outputs("still stopped after the release");
        clock_on = 1'b1;
        check_cycles(4, "clock restarted after the reset");
        start_search();
        finish_search();

        // reset with the clock stopped high
        start_search();
        repeat (20) @(posedge clk);
        #0.5 clock_on = 1'b0;
        #10 assert_reset("reset with the clock stopped high");
        #10 clock_on = 1'b1;
        check_cycles(3, "clock restarted under reset");
        rst_n = 1'b1;
        check_cycles(4, "released after the clock restarted");

        // reset asserted and released on clock edges
        start_search();
        repeat (33) @(posedge clk);
        rst_n = 1'b0;
        #0.2 check_outputs("reset asserted on a clock edge");
        repeat (2) @(posedge clk);
        rst_n = 1'b1;
        check_cycles(4, "released on a clock edge");
        start_search();
        finish_search();

        // a reset pulse shorter than a cycle
        start_search();
        repeat (90) @(posedge clk);
        #1 assert_reset("short reset pulse");
        #1 rst_n = 1'b1;
        #0.5 check_outputs("short reset pulse released");
        check_cycles(4, "after a short reset pulse");

        // reset with calibrate held high throughout
        calibrate = 1'b1;
        #1.2 assert_reset("reset with calibrate high");
        repeat (2) @(posedge clk);
        #1 rst_n = 1'b1;
        check_cycles(6, "released with calibrate high");
        calibrate = 1'b0;
        finish_search();

        $display("reset test: %0d checks finished", checks);
        $display("unknown_outputs = %0d", unknown_outputs);
        $finish;
    end

endmodule
