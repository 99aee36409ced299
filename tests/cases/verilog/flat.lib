library (flick_typ_1p20V_25C) {
  delay_model : table_lookup;
  capacitive_load_unit (1,pf);
  time_unit : "1ns";
  lu_table_template (t2) { variable_1 : input_net_transition; variable_2 : total_output_net_capacitance; index_1 ("0.02, 0.2"); index_2 ("0.001, 0.02"); }
  lu_table_template (t24) { variable_1 : input_net_transition; variable_2 : total_output_net_capacitance; index_1 ("0.02, 0.2"); index_2 ("0.001, 0.007, 0.0095, 0.02"); }
  lu_table_template (c2) { variable_1 : related_pin_transition; variable_2 : constrained_pin_transition; index_1 ("0.02, 0.2"); index_2 ("0.02, 0.2"); }
  lu_table_template (w1) { variable_1 : related_pin_transition; index_1 ("0.02, 0.2"); }
  cell (INV_1) {
    area : 4.8384;
    pin (A) { direction : input; capacitance : 0.002; }
    pin (Y) { direction : output; function : "!A";
      timing () { related_pin : "A"; timing_sense : negative_unate;
      cell_rise (t2) { index_1 ("0.02, 0.2"); index_2 ("0.001, 0.02"); values ("0.011, 0.012", "0.021, 0.022"); }
      cell_fall (t2) { index_1 ("0.02, 0.2"); index_2 ("0.001, 0.02"); values ("0.031, 0.032", "0.041, 0.042"); }
      }
    }
  }
  cell (DFFCD_1) {
    area : 27.418;
    latch (IQ, IQN) { enable : "P"; data_in : "D"; }
    pin (D) { direction : input; capacitance : 0.002;
      timing () { related_pin : "P"; timing_type : setup_falling; rise_constraint (c2) { index_1 ("0.02, 0.2"); index_2 ("0.02, 0.2"); values ("0.09, 0.05", "0.05, 0.06"); } }
      timing () { related_pin : "P"; timing_type : hold_falling; rise_constraint (c2) { index_1 ("0.02, 0.2"); index_2 ("0.02, 0.2"); values ("-0.02, -0.05", "-0.04, -0.06"); } }
      timing () { related_pin : "P"; timing_type : setup_rising; fall_constraint (c2) { index_1 ("0.02, 0.2"); index_2 ("0.02, 0.2"); values ("0.07, 0.05", "0.05, 0.06"); } }
      timing () { related_pin : "P"; timing_type : hold_rising; fall_constraint (c2) { index_1 ("0.02, 0.2"); index_2 ("0.02, 0.2"); values ("0.12, 0.1", "0.1, 0.11"); } }
    }
    pin (P) { direction : input; clock : true; capacitance : 0.003;
      timing () { related_pin : "P"; timing_type : min_pulse_width; rise_constraint (w1) { index_1 ("0.02, 0.2"); values ("0.08996, 0.08996"); } }
    }
    pin (Q) { direction : output; function : "IQ"; max_capacitance : 0.03;
      timing () { related_pin : "D"; timing_sense : positive_unate; timing_type : combinational;
      cell_rise (t2) { index_1 ("0.02, 0.2"); index_2 ("0.001, 0.02"); values ("0.051, 0.1", "0.07, 0.15"); }
      }
      timing () { related_pin : "P"; timing_sense : non_unate; timing_type : rising_edge;
      cell_rise (t2) { index_1 ("0.02, 0.2"); index_2 ("0.001, 0.02"); values ("0.061, 0.1", "0.07, 0.15"); }
      cell_fall (t2) { index_1 ("0.02, 0.2"); index_2 ("0.001, 0.02"); values ("0.071, 0.1", "0.08, 0.15"); }
      }
    }
  }
}
