// ==============================================================================
// plain.v
// Clock element model without a specify block
// ==============================================================================

`timescale 1ns/1ps

module sds_clock_delay (
    input  wire A,
    input  wire VCTRL,
    output wire Y,
    inout  wire VDD,
    inout  wire VSS
);

    assign Y = A;

endmodule
