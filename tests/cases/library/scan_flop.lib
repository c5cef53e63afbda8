/* A case for the structural (scan-flop) path of the timed-path check, written for its tests. Its values are made up, not measured. */
library ("blameshift_scan_case") {
  delay_model : table_lookup;
  technology (cmos);
  time_unit : "1ns";
  voltage_unit : "1V";
  current_unit : "1mA";
  pulling_resistance_unit : "1kohm";
  leakage_power_unit : "1nW";
  capacitive_load_unit (1, pf);
  nom_process : 1;
  nom_temperature : 25;
  nom_voltage : 1.8;
  operating_conditions ("typical") {
    process : 1;
    temperature : 25;
    voltage : 1.8;
  }
  default_operating_conditions : "typical";
  input_threshold_pct_rise : 50;
  input_threshold_pct_fall : 50;
  output_threshold_pct_rise : 50;
  output_threshold_pct_fall : 50;
  slew_lower_threshold_pct_rise : 20;
  slew_upper_threshold_pct_rise : 80;
  slew_lower_threshold_pct_fall : 20;
  slew_upper_threshold_pct_fall : 80;
  slew_derate_from_library : 1;
  default_max_transition : 1.5;
  lu_table_template ("delay_2x2") {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.05, 1");
    index_2 ("0.002, 0.1");
  }
  lu_table_template ("constraint_2x2") {
    variable_1 : related_pin_transition;
    variable_2 : constrained_pin_transition;
    index_1 ("0.05, 1");
    index_2 ("0.05, 1");
  }
  cell ("scan_dff_1") {
    area : 26.5;
    ff ("IQ", "IQN") {
      clocked_on : "CLK";
      next_state : "(D&!SCE) | (SCD&SCE)";
    }
    pin ("CLK") {
      direction : input;
      clock : true;
      max_transition : 1.5;
      capacitance : 0.0021;
      rise_capacitance : 0.0021;
      fall_capacitance : 0.0021;
    }
    pin ("D") {
      direction : input;
      max_transition : 1.5;
      capacitance : 0.0017;
      rise_capacitance : 0.0017;
      fall_capacitance : 0.0017;
      timing () {
        related_pin : "CLK";
        timing_type : setup_rising;
        rise_constraint ("constraint_2x2") {
          index_1 ("0.05, 1");
          index_2 ("0.05, 1");
          values ("0.18, 0.46", \
            "0.12, 0.40");
        }
        fall_constraint ("constraint_2x2") {
          index_1 ("0.05, 1");
          index_2 ("0.05, 1");
          values ("0.24, 0.58", \
            "0.18, 0.52");
        }
      }
      timing () {
        related_pin : "CLK";
        timing_type : hold_rising;
        rise_constraint ("constraint_2x2") {
          index_1 ("0.05, 1");
          index_2 ("0.05, 1");
          values ("-0.04, 0.10", \
            "0.02, 0.16");
        }
        fall_constraint ("constraint_2x2") {
          index_1 ("0.05, 1");
          index_2 ("0.05, 1");
          values ("-0.02, 0.08", \
            "0.04, 0.14");
        }
      }
    }
    pin ("SCD") {
      direction : input;
      max_transition : 1.5;
      capacitance : 0.0016;
      rise_capacitance : 0.0016;
      fall_capacitance : 0.0016;
      timing () {
        related_pin : "CLK";
        timing_type : setup_rising;
        rise_constraint ("constraint_2x2") {
          index_1 ("0.05, 1");
          index_2 ("0.05, 1");
          values ("0.22, 0.50", \
            "0.16, 0.44");
        }
        fall_constraint ("constraint_2x2") {
          index_1 ("0.05, 1");
          index_2 ("0.05, 1");
          values ("0.28, 0.62", \
            "0.22, 0.56");
        }
      }
      timing () {
        related_pin : "CLK";
        timing_type : hold_rising;
        rise_constraint ("constraint_2x2") {
          index_1 ("0.05, 1");
          index_2 ("0.05, 1");
          values ("-0.06, 0.08", \
            "0.00, 0.14");
        }
        fall_constraint ("constraint_2x2") {
          index_1 ("0.05, 1");
          index_2 ("0.05, 1");
          values ("-0.04, 0.06", \
            "0.02, 0.12");
        }
      }
    }
    pin ("SCE") {
      direction : input;
      max_transition : 1.5;
      capacitance : 0.0032;
      rise_capacitance : 0.0032;
      fall_capacitance : 0.0032;
      timing () {
        related_pin : "CLK";
        timing_type : setup_rising;
        rise_constraint ("constraint_2x2") {
          index_1 ("0.05, 1");
          index_2 ("0.05, 1");
          values ("0.30, 0.60", \
            "0.24, 0.54");
        }
        fall_constraint ("constraint_2x2") {
          index_1 ("0.05, 1");
          index_2 ("0.05, 1");
          values ("0.26, 0.56", \
            "0.20, 0.50");
        }
      }
      timing () {
        related_pin : "CLK";
        timing_type : hold_rising;
        rise_constraint ("constraint_2x2") {
          index_1 ("0.05, 1");
          index_2 ("0.05, 1");
          values ("-0.08, 0.04", \
            "-0.02, 0.10");
        }
        fall_constraint ("constraint_2x2") {
          index_1 ("0.05, 1");
          index_2 ("0.05, 1");
          values ("-0.06, 0.06", \
            "0.00, 0.12");
        }
      }
    }
    pin ("Q") {
      direction : output;
      function : "IQ";
      max_capacitance : 0.1;
      timing () {
        related_pin : "CLK";
        timing_type : rising_edge;
        timing_sense : non_unate;
        cell_rise ("delay_2x2") {
          index_1 ("0.05, 1");
          index_2 ("0.002, 0.1");
          values ("0.32, 0.90", \
            "0.44, 1.02");
        }
        cell_fall ("delay_2x2") {
          index_1 ("0.05, 1");
          index_2 ("0.002, 0.1");
          values ("0.35, 0.68", \
            "0.47, 0.80");
        }
        rise_transition ("delay_2x2") {
          index_1 ("0.05, 1");
          index_2 ("0.002, 0.1");
          values ("0.04, 1.10", \
            "0.05, 1.11");
        }
        fall_transition ("delay_2x2") {
          index_1 ("0.05, 1");
          index_2 ("0.002, 0.1");
          values ("0.03, 0.45", \
            "0.04, 0.46");
        }
      }
    }
  }
}
