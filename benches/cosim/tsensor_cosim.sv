`timescale 1ns / 1ps

module tsensor_cosim (
    input  logic        clk,
    input  logic        rst_n,
    input  logic        en,
    input  logic        mode,
    input  logic        bs,
    output logic        mod_clk,
    output logic        int_reset,
    output logic        mode_q,
    output logic        valid,
    output logic        fault,
    output logic        ot,
    output logic        dout_mode,
    output logic [18:0] dout
);

    // Fixed thresholds, since no bench trims the part. They trip at mu = 0.44, near
    // 90 C at typ, with 2048 codes of hysteresis.
    localparam logic [18:0] OT_THRESHOLD = 19'd115343;
    localparam logic [11:0] OT_HYSTERESIS = 12'd2048;

    tsensor_logic core (
        .clk,
        .rst_n,
        .en,
        .mode,
        .bs,
        .ot_threshold(OT_THRESHOLD),
        .ot_threshold_hr(OT_THRESHOLD),
        .ot_hysteresis(OT_HYSTERESIS),
        .mod_clk,
        .int_reset,
        .mode_q,
        .dout,
        .dout_mode,
        .valid,
        .ot,
        .fault
    );

endmodule
