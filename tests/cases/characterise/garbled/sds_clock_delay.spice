* ==============================================================================
* sds_clock_delay.spice
* Stand-in for sds_clock_delay whose subckt line is misspelt
* ==============================================================================

.subkt sds_clock_delay A VCTRL Y VDD VSS
R1 A Y 10k
.ends
