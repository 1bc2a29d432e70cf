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

    // Each output is driven by the inverter on the opposite input. Only pairs
    // with A unequal to A_N are applied, and for those Y follows A.
    assign Y   = ~A_N;
    assign Y_N = ~A;

    // Delays at tt, 0.06 ns input transition and 0.006 pF, from splitdelay.characterise
    specify
        (A_N => Y) = (0.1053, 0.1097);
        (A => Y_N) = (0.1061, 0.1104);
    endspecify

endmodule
