* ==============================================================================
* sds_data_delay.spice
* Stand-in for sds_data_delay whose outputs stay at VSS
* ==============================================================================

.subckt sds_data_delay A A_N Y Y_N VDD VSS
CA A VSS 2f
CAN A_N VSS 2f
RY Y VSS 1k
RYN Y_N VSS 1k
.ends
