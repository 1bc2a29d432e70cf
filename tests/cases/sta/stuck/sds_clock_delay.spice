* sds_clock_delay with its output held low, so that no edge reaches it
.subckt sds_clock_delay A VCTRL Y VDD VSS
RA A VSS 1meg
RC VCTRL VSS 1meg
RY Y VSS 1k
.ends sds_clock_delay
