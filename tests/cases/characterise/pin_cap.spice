* ==============================================================================
* pin_cap.spice
* Stand-in for sds_clock_delay made of pin capacitors
* ==============================================================================

.subckt sds_clock_delay A VCTRL Y VDD VSS
CA A     VSS 10f
CV VCTRL VSS 4f
RY Y     VSS 1meg
.ends
