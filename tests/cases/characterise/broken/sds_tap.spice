* ==============================================================================
* sds_tap.spice
* Stand-in for sds_tap calling a subcircuit nobody defines
* ==============================================================================

.subckt sds_tap VDD VSS
X1 VDD VSS absent_well
.ends
