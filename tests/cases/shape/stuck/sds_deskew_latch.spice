* ==============================================================================
* sds_deskew_latch.spice
* Stand-in for sds_deskew_latch as pin capacitors
* ==============================================================================

.subckt sds_deskew_latch D CK Q VDD VSS
CD D VSS 1f
CCK CK VSS 1f
RQ Q VSS 1k
.ends
