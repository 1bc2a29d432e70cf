// Written by hand for the logic check; splitdelay.characterise writes the specify block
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

    // Delays at tt, 0.06 ns input transition and 0.006 pF, from splitdelay.characterise
    specify
        (D => Q) = (0.2459, 0.2956);
        (posedge CK => (Q +: D)) = (0.4328, 0.3618);
        $setuphold(negedge CK, D, 0.1306, 0.0241);
        $width(posedge CK, 0.2551);
    endspecify

endmodule
