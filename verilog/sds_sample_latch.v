// Written by hand for the logic check; splitdelay.characterise writes the specify block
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

    // Delays at tt, 0.06 ns input transition and 0.006 pF, from splitdelay.characterise
    specify
        (D => Q) = (0.3777, 0.3069);
        (D_N => Q) = (0.3777, 0.3069);
        (negedge CK => (Q +: D)) = (0.6448, 0.4746);
        $setuphold(posedge CK, D, -0.0292, 0.0641);
        $setuphold(posedge CK, D_N, -0.0292, 0.0641);
        $width(negedge CK, 0.3010);
    endspecify

endmodule
