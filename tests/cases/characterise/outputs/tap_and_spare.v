// ==============================================================================
// tap_and_spare.v
// Tap model followed by a second module, spare
// ==============================================================================

`timescale 1ns/1ps

module sds_tap (
    inout wire VDD,
    inout wire VSS
);

endmodule

module spare;

endmodule
