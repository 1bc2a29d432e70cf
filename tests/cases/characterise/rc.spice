* ==============================================================================
* rc.spice
* Stand-in for sds_clock_delay, a resistor into the load
* ==============================================================================

.subckt sds_clock_delay A VCTRL Y VDD VSS
R1 A Y 10k
.ends
