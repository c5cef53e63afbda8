/* A made-up library of sky130_fd_sc_hd__dfxtp_1 for tests/test_points.py; no value is a measurement. */
library ("points_full") {
  time_unit : "1ns";
  capacitive_load_unit (1, pf);
  cell ("sky130_fd_sc_hd__dfxtp_1") {
    pin ("CLK") {
      direction : input;
      rise_capacitance : 0.00203636;
      fall_capacitance : 0.00203713;
    }
    pin ("D") {
      direction : input;
      rise_capacitance : 0.00183083;
      fall_capacitance : 0.0018255;
      timing () {
        related_pin : "CLK";
        timing_type : setup_rising;
        rise_constraint ("constraint_2x2") {
          index_1 ("0.01, 0.5");
          index_2 ("0.01, 0.5");
          values ("0.141343, 0.186866", \
            "0.150878, 0.195242");
        }
        fall_constraint ("constraint_2x2") {
          index_1 ("0.01, 0.5");
          index_2 ("0.01, 0.5");
          values ("0.155061, 0.200215", \
            "0.163946, 0.20961");
        }
      }
      timing () {
        related_pin : "CLK";
        timing_type : hold_rising;
        rise_constraint ("constraint_2x2") {
          index_1 ("0.01, 0.5");
          index_2 ("0.01, 0.5");
          values ("-0.015206, 0.0195855", \
            "-0.008341, 0.0257305");
        }
        fall_constraint ("constraint_2x2") {
          index_1 ("0.01, 0.5");
          index_2 ("0.01, 0.5");
          values ("-0.007994, 0.0268875", \
            "-0.000589, 0.0332525");
        }
      }
    }
    pin ("Q") {
      direction : output;
      timing () {
        related_pin : "CLK";
        timing_type : rising_edge;
        cell_rise ("delay_2x2") {
          index_1 ("0.01, 0.5");
          index_2 ("0.001, 0.01");
          values ("0.311, 0.5783", \
            "0.3927, 0.66");
        }
        rise_transition ("delay_2x2") {
          index_1 ("0.01, 0.5");
          index_2 ("0.001, 0.01");
          values ("0.0669, 0.4386", \
            "0.0695, 0.4412");
        }
        cell_fall ("delay_2x2") {
          index_1 ("0.01, 0.5");
          index_2 ("0.001, 0.01");
          values ("0.3146, 0.4694", \
            "0.3957, 0.5505");
        }
        fall_transition ("delay_2x2") {
          index_1 ("0.01, 0.5");
          index_2 ("0.001, 0.01");
          values ("0.0409, 0.2443", \
            "0.0446, 0.248");
        }
      }
    }
  }
}
