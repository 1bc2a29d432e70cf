/* ==============================================================================
 * tap_only.lib
 * Stand-in library holding sds_tap alone
 * ============================================================================== */

library (splitdelay_tt) {
  cell (sds_tap) {
    area : 1.0000;
  }
}
