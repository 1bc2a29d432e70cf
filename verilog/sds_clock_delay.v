// Written by hand for the logic check
// ==============================================================================
// sds_clock_delay.v
// Behavioural model of the starved clock element
// ==============================================================================

`timescale 1ns/1ps

module sds_clock_delay (
    input  wire A,
    input  wire VCTRL,
    output wire Y,
    inout  wire VDD,
    inout  wire VSS
);

    // VCTRL only sets the delay, so it takes no part in the function.
    assign Y = A;

endmodule
