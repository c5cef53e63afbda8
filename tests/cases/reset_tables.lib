/* Made up for tests/test_reset_offgrid.py: recovery and removal tables of a flop with an
   active-low reset, every corner of each table different. Not characterised. */
library (reset_tables) {
  lu_table_template ("reset_timing_3x3") {
    variable_1 : related_pin_transition;
    variable_2 : constrained_pin_transition;
    index_1 ("0.02, 0.5, 2.5");
    index_2 ("0.02, 0.5, 2.5");
  }
  cell ("sg13g2_dfrbp_1") {
    pin ("RESET_B") {
      direction : input;
      timing () {
        related_pin : "CLK";
        timing_type : recovery_rising;
        rise_constraint ("reset_timing_3x3") {
          index_1 ("0.02, 0.5, 2.5");
          index_2 ("0.02, 0.5, 2.5");
          values ("0.17, 0.33, 0.67", \
            "0.08, 0.23, 0.56", \
            "-0.01, 0.14, 0.46");
        }
      }
      timing () {
        related_pin : "CLK";
        timing_type : removal_rising;
        rise_constraint ("reset_timing_3x3") {
          index_1 ("0.02, 0.5, 2.5");
          index_2 ("0.02, 0.5, 2.5");
          values ("-0.11, -0.27, -0.58", \
            "-0.05, -0.20, -0.51", \
            "0.03, -0.12, -0.43");
        }
      }
    }
  }
}
