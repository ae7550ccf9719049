/* Hand-written library for the Liberty reader's tests. The figures are
   made up, so that each table and threshold differs from the others. */
library (test_cells) {
  time_unit : "1ns";
  nom_voltage : 1.1;
  slew_derate_from_library : 0.5;
  slew_lower_threshold_pct_fall : 30;
  slew_upper_threshold_pct_fall : 70;
  slew_lower_threshold_pct_rise : 10;
  slew_upper_threshold_pct_rise : 90;
  capacitive_load_unit (1,pf);
  lu_table_template (mpw_3) {
    variable_1 : related_pin_transition;
    index_1 ("0.01, 0.1, 1.0");
  }
  cell (test_dff) {
    area : 10;
    pin (D) {
      direction : "input";
      capacitance : 0.002;
    }
    pin (CLK) {
      clock : true;
      direction : "input";
      timing () {
        related_pin : "CLK";
        timing_type : min_pulse_width;
        rise_constraint (mpw_3) {
          index_1 ("0.01, 0.1, 1.0");
          values ( \
            "0.15, 0.24, 1.2" \
          );
        }
        fall_constraint (mpw_3) {
          index_1 ("0.01, 0.1, 1.0");
          values ( \
            "0.2, 0.29, 1.1" \
          );
        }
      }
      timing () {
        related_pin : "CLK";
        timing_type : minimum_period;
        rise_constraint (mpw_3) {
          index_1 ("0.01, 0.1, 1.0");
          values ("0.5, 0.6, 2.0");
        }
      }
    }
  }
  cell (test_inv) {
    pin (A) {
      direction : "input";
    }
  }
}
