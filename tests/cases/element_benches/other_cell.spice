* A netlist that holds no sds_data_delay
.subckt sds_tap VDD VSS
.ends
