* ==============================================================================
* sds_clock_delay.spice
* Stand-in for sds_clock_delay calling a subcircuit nobody defines
* ==============================================================================

.subckt sds_clock_delay A VCTRL Y VDD VSS
X1 A Y absent_buffer
.ends
