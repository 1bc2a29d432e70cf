* ==============================================================================
* sds_tap.spice
* Stand-in for sds_tap, 1 Mohm from VDD to VSS
* ==============================================================================

.subckt sds_tap VDD VSS
R1 VDD VSS 1meg
.ends
