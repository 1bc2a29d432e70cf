// ==============================================================================
// hand_specify.v
// Clock element model with a hand-written specify block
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

    specify
        (A => Y) = (0.2, 0.2);
    endspecify

endmodule
