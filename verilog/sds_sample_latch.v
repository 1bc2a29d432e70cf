// Written by hand for the logic check
// ==============================================================================
// sds_sample_latch.v
// Behavioural model of the differential sampling latch
// ==============================================================================

`timescale 1ns/1ps

module sds_sample_latch (
    input  wire D,
    input  wire D_N,
    input  wire CK,
    output reg  Q,
    inout  wire VDD,
    inout  wire VSS
);

    // Transparent while CK is low. D_N is the complement of D in every legal
    // pair, and the transistors decide on their difference.
    always @(CK or D)
        if (!CK)
            Q = D;

endmodule
