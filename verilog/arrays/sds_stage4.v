// Written by hand for the logic check
// ==============================================================================
// sds_stage4.v
// Behavioural model of the four-stage sampler array
// ==============================================================================

`timescale 1ns/1ps

module sds_stage4 (
    input  wire D,
    input  wire D_N,
    input  wire CLK,
    input  wire VCTRL,
    output reg  Q0,
    output reg  Q1,
    output reg  Q2,
    output reg  Q3,
    output reg  QD0,
    output reg  QD1,
    output reg  QD2,
    output reg  QD3,
    inout  wire VDD,
    inout  wire VSS
);

    // Every stage takes D on its own clock tap, so the model holds only
    // when D and CLK never move together. Sampling latches are
    // transparent while the clock is low, deskew latches while it is high.
    always @(CLK or D)
        if (!CLK)
            {Q0, Q1, Q2, Q3} = {4{D}};

    always @(CLK or Q0 or Q1 or Q2 or Q3)
        if (CLK)
            {QD0, QD1, QD2, QD3} = {Q0, Q1, Q2, Q3};

endmodule
