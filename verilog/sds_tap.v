// Written by hand for the logic check
// ==============================================================================
// sds_tap.v
// Behavioural model of the well and substrate tap
// ==============================================================================

`timescale 1ns/1ps

module sds_tap (
    inout wire VDD,
    inout wire VSS
);

endmodule
