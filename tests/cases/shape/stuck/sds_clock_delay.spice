* ==============================================================================
* sds_clock_delay.spice
* Stand-in for sds_clock_delay whose output stays at VSS
* ==============================================================================

.subckt sds_clock_delay A VCTRL Y VDD VSS
CA A VSS 2f
CV VCTRL VSS 1f
RY Y VSS 1k
.ends
