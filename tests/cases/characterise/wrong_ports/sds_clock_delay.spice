* ==============================================================================
* sds_clock_delay.spice
* Stand-in for sds_clock_delay with VCTRL and Y swapped
* ==============================================================================

.subckt sds_clock_delay A Y VCTRL VDD VSS
R1 A Y 10k
.ends
