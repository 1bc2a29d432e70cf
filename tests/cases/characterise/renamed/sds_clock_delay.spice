* ==============================================================================
* sds_clock_delay.spice
* Stand-in for sds_clock_delay whose subckt is renamed, its ports kept
* ==============================================================================

.subckt sds_clock_dly A VCTRL Y VDD VSS
R1 A Y 10k
.ends
