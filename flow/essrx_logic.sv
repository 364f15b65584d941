// Logic of the channel for the flow
`timescale 1ns/1ps

module essrx_logic (
    input  logic        clk,
    input  logic        rst_n,
    input  logic        calibrate,
    input  logic        cmp_lo,
    input  logic        cmp_hi,
    input  logic [6:0]  thr_lo,
    input  logic [6:0]  thr_hi,
    input  logic        range,
    input  logic        stamp_valid,
    input  logic [15:0] lead_stamp,
    input  logic [15:0] trail_stamp,
    output logic [6:0]  dac_lo,
    output logic [6:0]  dac_hi,
    output logic        cal_busy,
    output logic [6:0]  cal_lo,
    output logic [6:0]  cal_hi,
    output logic        cal_sat,
    output logic        result_valid,
    output logic [15:0] corrected,
    output logic        borrow,
    output logic        off_table
);

    calibration calibration_logic (.*);
    walk_correction walk_logic (.*);

endmodule
