/* ==============================================================================
 * tap_and_latch.lib
 * Stand-in library holding sds_tap and one cell more, sds_deskew_latch
 * ============================================================================== */

library (splitdelay_tt) {
  cell (sds_tap) {
    area : 1.0000;
  }
  cell (sds_deskew_latch) {
    area : 2.0000;
  }
}
