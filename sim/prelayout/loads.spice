* ==============================================================================
* loads.spice
* Gate loads of the latch data and clock pins
* ==============================================================================

* Sampling latch data input, one on each data rail
.subckt latch_data_pin IN VDD VSS
XMN VSS IN VSS VSS sg13_hv_nmos w=1.0u l=0.45u ng=1 m=1
XMP VDD IN VDD VDD sg13_hv_pmos w=2.0u l=0.45u ng=1 m=1
.ends

* Sampling or deskew latch clock input
.subckt latch_clock_pin IN VDD VSS
XMN VSS IN VSS VSS sg13_hv_nmos w=0.3u l=0.45u ng=1 m=1
XMP VDD IN VDD VDD sg13_hv_pmos w=0.6u l=0.45u ng=1 m=1
.ends
