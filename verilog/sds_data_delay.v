// Written by hand for the logic check; splitdelay.characterise writes the specify block
// ==============================================================================
// sds_data_delay.v
// Behavioural model of the differential data element
// ==============================================================================

`timescale 1ns/1ps

module sds_data_delay (
    input  wire A,
    input  wire A_N,
    output wire Y,
    output wire Y_N,
    inout  wire VDD,
    inout  wire VSS
);

    // The transistors invert the opposite input (Y from A_N, Y_N from A). Only
    // pairs with A unequal to A_N are applied, and for those this is the same.
    assign Y   = A;
    assign Y_N = A_N;

    // Delays at tt, 0.06 ns input transition and 0.006 pF, from splitdelay.characterise
    specify
        (A => Y) = (0.0977, 0.1000);
        (A_N => Y_N) = (0.0981, 0.1003);
    endspecify

endmodule
