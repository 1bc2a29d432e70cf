// Written by hand for the logic check
// ==============================================================================
// sds_deskew_latch.v
// Behavioural model of the deskew latch
// ==============================================================================

`timescale 1ns/1ps

module sds_deskew_latch (
    input  wire D,
    input  wire CK,
    output reg  Q,
    inout  wire VDD,
    inout  wire VSS
);

    // Transparent while CK is high
    always @(CK or D)
        if (CK)
            Q = D;

endmodule
