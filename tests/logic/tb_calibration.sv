// Calibration search testbench
`timescale 1ns/1ps

module tb_calibration;
    logic clk = 1'b0;
    logic clock_on = 1'b1;
    logic rst_n = 1'b0;
    logic calibrate = 1'b0;
    logic cmp_lo;
    logic cmp_hi;
    logic [6:0] thr_lo = 7'd0;
    logic [6:0] thr_hi = 7'd0;
    wire [6:0] dac_lo;
    wire [6:0] dac_hi;
    wire cal_busy;
    wire [6:0] cal_lo;
    wire [6:0] cal_hi;
    wire cal_sat;

    real offset_lo_mv;
    real offset_hi_mv;
    bit unknown_lo = 1'b0;
    real noise_mv = 0.0;
    integer seed = 20261220;
    integer failures = 0;
    integer checks = 0;

    calibration dut (.*);

    always #2.5 if (clock_on) clk = ~clk;

    // Threshold of a DAC code at the branch output: (2U - 127) * 0.75 mV,
    // with the half-unit cell 0.375 mV low during the search and high after.
    function automatic real threshold_mv(input logic [6:0] code, input logic busy);
        return (2.0 * code - 127.0) * 0.75 + (busy ? -0.375 : 0.375);
    endfunction

    // behavioural comparators at zero input, noise drawn each clock
    real draw_lo = 0.0;
    real draw_hi = 0.0;
    always @(negedge clk) begin
        draw_lo = noise_mv * $dist_normal(seed, 0, 1000) / 1000.0;
        draw_hi = noise_mv * $dist_normal(seed, 0, 1000) / 1000.0;
    end
    always_comb begin
        cmp_lo = offset_lo_mv + draw_lo > threshold_mv(dac_lo, cal_busy);
        cmp_hi = offset_hi_mv + draw_hi > threshold_mv(dac_hi, cal_busy);
        if (unknown_lo) cmp_lo = 1'bx;
    end

    function automatic integer signed7(input logic [6:0] code);
        return code[6] ? integer'(code) - 128 : integer'(code);
    endfunction

    task automatic check(input bit ok, input string what);
        checks++;
        if (!ok) begin
            failures++;
            $display("FAIL %s", what);
        end
    endtask

    task automatic search();
        calibrate = 1'b1;
        repeat (4) @(posedge clk);
        calibrate = 1'b0;
        wait (cal_busy);
        wait (!cal_busy);
        @(posedge clk);
    endtask

    real residual;
    real worst_residual = 0.0;
    integer step;
    integer far_off = 0;

    initial begin
        repeat (3) @(posedge clk);
        rst_n = 1'b1;
        @(posedge clk);
        check(dac_lo == 7'b1000000 && !cal_busy && !cal_sat, "reset state");

        // sweep offsets of both signs over the span
        for (step = -950; step <= 950; step += 7) begin
            offset_lo_mv = step * 0.1;
            offset_hi_mv = -step * 0.1 + 0.05;
            search();
            residual = threshold_mv(dac_lo, 1'b0) - offset_lo_mv;
            if (residual < 0) residual = -residual;
            if (residual > worst_residual) worst_residual = residual;
            check(residual <= 0.75 + 1e-9, $sformatf("lo residual %0.3f mV at offset %0.2f mV", residual, offset_lo_mv));
            residual = threshold_mv(dac_hi, 1'b0) - offset_hi_mv;
            if (residual < 0) residual = -residual;
            check(residual <= 0.75 + 1e-9, $sformatf("hi residual %0.3f mV at offset %0.2f mV", residual, offset_hi_mv));
        end
        $display("sweep: worst residual %0.3f mV", worst_residual);

        // Trip 1.5 mV beyond the first trial with 3 mV rms of noise: a bit
        // decided by a split vote of 16 would end 2.25 mV off in some 3%, 12
        // of 400 ends. The search's coarse decisions leave about 0.1%.
        noise_mv = 3.0;
        for (step = 0; step < 200; step++) begin
            offset_lo_mv = threshold_mv(7'd64, 1'b1) + 1.5;
            offset_hi_mv = threshold_mv(7'd64, 1'b1) - 1.5;
            search();
            if (threshold_mv(dac_lo, 1'b0) - offset_lo_mv > 1.5 || offset_lo_mv - threshold_mv(dac_lo, 1'b0) > 1.5) far_off++;
            if (threshold_mv(dac_hi, 1'b0) - offset_hi_mv > 1.5 || offset_hi_mv - threshold_mv(dac_hi, 1'b0) > 1.5) far_off++;
        end
        $display("noisy searches: %0d of 400 ended more than 1.5 mV off", far_off);
        check(far_off <= 2, "noisy searches near the first trial");
        noise_mv = 0.0;

        // an unknown comparator leaves known codes
        unknown_lo = 1'b1;
        offset_hi_mv = 10.0;
        search();
        check((^{cal_lo, cal_hi, dac_lo, dac_hi, cal_sat}) !== 1'bx, $sformatf("codes known after unknown samples: %b %b %b %b %b", cal_lo, cal_hi, dac_lo, dac_hi, cal_sat));
        unknown_lo = 1'b0;

        // threshold pins act with the clock stopped
        offset_lo_mv = 3.0;
        offset_hi_mv = -3.0;
        search();
        clock_on = 1'b0;
        thr_lo = 7'd27;
        thr_hi = 7'd40;
        #10;
        check(signed7(dac_lo ^ 7'b1000000) == signed7(cal_lo) + 27, "thr_lo acts with clock stopped");
        check(signed7(dac_hi ^ 7'b1000000) == signed7(cal_hi) + 40, "thr_hi acts with clock stopped");
        thr_lo = 7'd40;
        #10;
        check(signed7(dac_lo ^ 7'b1000000) == signed7(cal_lo) + 40, "thr_lo change with clock stopped");
        thr_hi = 7'd63;
        #10;
        check(cal_sat == (signed7(cal_hi) > 0), "cal_sat follows a clamped sum");
        thr_hi = 7'b1000000;
        #10;
        check(cal_sat == (signed7(cal_hi) < 0), "cal_sat at the negative end");
        clock_on = 1'b1;

        $display("%0d checks, %0d failures", checks, failures);
        $display("failures = %0d", failures);
        $finish;
    end
endmodule
