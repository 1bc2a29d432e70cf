/* Hand-written cell for the reader of tests/test_deskew_load.py */
library (deskew_case) {
  cell (sds_deskew_latch) {
    pin (D) {
      direction : input;
      timing () {
        related_pin : "CK";
        timing_type : setup_falling;
        rise_constraint (constraint_template) {
          values ( \
          "-0.03940" );
        }
        fall_constraint (constraint_template) {
          values ( \
          "0.11010" );
        }
      }
      timing () {
        related_pin : "CK";
        timing_type : hold_falling;
        rise_constraint (constraint_template) {
          values ( \
          "0.04880" );
        }
        fall_constraint (constraint_template) {
          values ( \
          "-0.08840" );
        }
      }
    }
    pin (CK) {
      direction : input;
      clock : true;
      timing () {
        related_pin : "CK";
        timing_type : min_pulse_width;
        rise_constraint (pulse_template) {
          values ("0.21950");
        }
      }
    }
    pin (Q) {
      direction : output;
      function : "IQ";
      timing () {
        related_pin : "D";
        timing_type : combinational;
        cell_rise (delay_template) {
          values ("0.21");
        }
      }
      timing () {
        related_pin : "CK";
        timing_type : rising_edge;
        cell_rise (delay_template) {
          values ( \
          "0.400, 0.410, 0.420, 0.430", \
          "0.401, 0.411, 0.421, 0.431", \
          "0.402, 0.412, 0.422, 0.432", \
          "0.403, 0.413, 0.423, 0.433" );
        }
        cell_fall (delay_template) {
          values ( \
          "0.300, 0.310, 0.320, 0.330", \
          "0.301, 0.311, 0.321, 0.331", \
          "0.302, 0.312, 0.322, 0.332", \
          "0.303, 0.313, 0.323, 0.333" );
        }
      }
    }
  }
}
