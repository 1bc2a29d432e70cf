// Written by hand for the logic check; splitdelay.characterise writes the specify block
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

    // Delays at tt, 0.06 ns input transition and 0.006 pF, from splitdelay.characterise
    specify
        (A => Y) = (0.1523, 0.1172);
    endspecify

endmodule
