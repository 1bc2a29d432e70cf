/* Commented out: cell (sds_data_delay) { pin (A) { capacitance : 1; } } */
library (splitdelay_tt) {
  capacitive_load_unit (1, pf);
  cell (sds_data_delay) {
    pin (A_N) {
      direction : input;
      capacitance : 0.0071;
    }
    pin (A) {
      direction : input;
      rise_capacitance : 0.0091;
      capacitance : 0.006;
      fall_capacitance : 0.0092;
    }
    pin (Y) {
      direction : output;
      function : "A";
    }
  }
  cell (sds_clock_delay) {
    pin (A) {
      direction : input;
      capacitance : 0.015;
    }
  }
  cell (sds_sample_latch) {
    pin (D_N) {
      direction : input;
      capacitance : 0.0081;
    }
    pin ("D") {
      direction : input;
      capacitance : 0.0063;
      timing () {
        related_pin : "CK";
        capacitance : 0.5;
      }
    }
  }
}
