* ==============================================================================
* sds_sample_latch.spice
* Stand-in for sds_sample_latch as pin capacitors
* ==============================================================================

.subckt sds_sample_latch D D_N CK Q VDD VSS
CD D VSS 1f
CDN D_N VSS 1f
CCK CK VSS 1f
RQ Q VSS 1k
.ends
