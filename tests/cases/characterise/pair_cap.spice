* ==============================================================================
* pair_cap.spice
* Stand-in for sds_data_delay, pin capacitors and a coupling between the pair
* ==============================================================================

.subckt sds_data_delay A A_N Y Y_N VDD VSS
CA  A   VSS 10f
CAN A_N VSS 12f
CX  A   A_N 2f
RY  Y   VSS 1meg
RYN Y_N VSS 1meg
.ends
