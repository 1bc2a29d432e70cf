* ==============================================================================
* loads.spice
* Gate load of one sampling or deskew latch pin
* ==============================================================================

.subckt latch_pin_load IN VDD VSS
XMN VSS IN VSS VSS sg13_hv_nmos w=1.0u l=0.45u ng=1 m=1
XMP VDD IN VDD VDD sg13_hv_pmos w=2.0u l=0.45u ng=1 m=1
.ends
