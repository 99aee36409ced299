library (flick_typ_1p20V_25C) {
  delay_model : table_lookup;
  capacitive_load_unit (1,pf);
  current_unit : "1uA";
  leakage_power_unit : "1pW";
  pulling_resistance_unit : "1kohm";
  time_unit : "1ns";
  voltage_unit : "1V";
  input_threshold_pct_fall : 50;
  input_threshold_pct_rise : 50;
  output_threshold_pct_fall : 50;
  output_threshold_pct_rise : 50;
  slew_derate_from_library : 1;
  slew_lower_threshold_pct_fall : 20;
  slew_lower_threshold_pct_rise : 20;
  slew_upper_threshold_pct_fall : 80;
  slew_upper_threshold_pct_rise : 80;
  nom_process : 1;
  nom_temperature : 25;
  nom_voltage : 1.2;
  operating_conditions (typ_1p20V_25C) { process : 1; temperature : 25; voltage : 1.2; }
  default_operating_conditions : typ_1p20V_25C;
  lu_table_template (t2) { variable_1 : input_net_transition; variable_2 : total_output_net_capacitance; index_1 ("0.02, 0.2"); index_2 ("0.001, 0.02"); }
  lu_table_template (c2) { variable_1 : related_pin_transition; variable_2 : constrained_pin_transition; index_1 ("0.02, 0.2"); index_2 ("0.02, 0.2"); }
  lu_table_template (w1) { variable_1 : related_pin_transition; index_1 ("0.02, 0.2"); }
  cell (INV_1) {
    area : 4.8384;
    pin (A) { direction : input; capacitance : 0.002; }
    pin (Y) { direction : output; function : "!A";
      timing () { related_pin : "A"; timing_sense : negative_unate;
      cell_rise (t2) { index_1 ("0.02, 0.2"); index_2 ("0.001, 0.02"); values ("0.02, 0.1", "0.05, 0.15"); }
      rise_transition (t2) { index_1 ("0.02, 0.2"); index_2 ("0.001, 0.02"); values ("0.02, 0.15", "0.08, 0.2"); }
      cell_fall (t2) { index_1 ("0.02, 0.2"); index_2 ("0.001, 0.02"); values ("0.02, 0.1", "0.05, 0.15"); }
      fall_transition (t2) { index_1 ("0.02, 0.2"); index_2 ("0.001, 0.02"); values ("0.02, 0.15", "0.08, 0.2"); }
      }
    }
  }
  cell (DFFCD_1) {
    area : 27.418;
    latch (IQ, IQN) { enable : "P"; data_in : "D"; }
    pin (D) { direction : input; capacitance : 0.002;
      timing () { related_pin : "P"; timing_type : setup_falling;       rise_constraint (c2) { index_1 ("0.02, 0.2"); index_2 ("0.02, 0.2"); values ("0.05, 0.05", "0.05, 0.05"); }
 }
      timing () { related_pin : "P"; timing_type : hold_falling;       rise_constraint (c2) { index_1 ("0.02, 0.2"); index_2 ("0.02, 0.2"); values ("-0.03, -0.03", "-0.03, -0.03"); }
 }
      timing () { related_pin : "P"; timing_type : setup_rising;       fall_constraint (c2) { index_1 ("0.02, 0.2"); index_2 ("0.02, 0.2"); values ("0.05, 0.05", "0.05, 0.05"); }
 }
      timing () { related_pin : "P"; timing_type : hold_rising;       fall_constraint (c2) { index_1 ("0.02, 0.2"); index_2 ("0.02, 0.2"); values ("0.1, 0.1", "0.1, 0.1"); }
 }
    }
    pin (P) { direction : input; clock : true; capacitance : 0.003;
      timing () { related_pin : "P"; timing_type : min_pulse_width; rise_constraint (w1) { index_1 ("0.02, 0.2"); values ("0.08, 0.1"); } }
    }
    pin (Q) { direction : output; function : "IQ"; max_capacitance : 0.03;
      timing () { related_pin : "D"; timing_sense : positive_unate; timing_type : combinational;
      cell_rise (t2) { index_1 ("0.02, 0.2"); index_2 ("0.001, 0.02"); values ("0.05, 0.1", "0.07, 0.15"); }
      rise_transition (t2) { index_1 ("0.02, 0.2"); index_2 ("0.001, 0.02"); values ("0.02, 0.15", "0.08, 0.2"); }
      }
      timing () { related_pin : "P"; timing_sense : non_unate; timing_type : rising_edge;
      cell_rise (t2) { index_1 ("0.02, 0.2"); index_2 ("0.001, 0.02"); values ("0.05, 0.1", "0.07, 0.15"); }
      rise_transition (t2) { index_1 ("0.02, 0.2"); index_2 ("0.001, 0.02"); values ("0.02, 0.15", "0.08, 0.2"); }
      cell_fall (t2) { index_1 ("0.02, 0.2"); index_2 ("0.001, 0.02"); values ("0.05, 0.1", "0.07, 0.15"); }
      fall_transition (t2) { index_1 ("0.02, 0.2"); index_2 ("0.001, 0.02"); values ("0.02, 0.15", "0.08, 0.2"); }
      }
    }
  }
  cell (DFFEPDCO_1) {
    area : 27.418;
    latch (IQ, IQN) { enable : "P"; data_in : "D"; }
    pin (D) { direction : input; capacitance : 0.002;
      timing () { related_pin : "P"; timing_type : setup_falling;       rise_constraint (c2) { index_1 ("0.02, 0.2"); index_2 ("0.02, 0.2"); values ("0.05, 0.05", "0.05, 0.05"); }
 }
      timing () { related_pin : "P"; timing_type : hold_falling;       rise_constraint (c2) { index_1 ("0.02, 0.2"); index_2 ("0.02, 0.2"); values ("-0.03, -0.03", "-0.03, -0.03"); }
 }
      timing () { related_pin : "P"; timing_type : setup_rising;       fall_constraint (c2) { index_1 ("0.02, 0.2"); index_2 ("0.02, 0.2"); values ("0.05, 0.05", "0.05, 0.05"); }
 }
      timing () { related_pin : "P"; timing_type : hold_rising;       fall_constraint (c2) { index_1 ("0.02, 0.2"); index_2 ("0.02, 0.2"); values ("0.1, 0.1", "0.1, 0.1"); }
 }
    }
    pin (P) { direction : input; clock : true; capacitance : 0.003;
      timing () { related_pin : "P"; timing_type : min_pulse_width; rise_constraint (w1) { index_1 ("0.02, 0.2"); values ("0.08, 0.1"); } }
    }
    pin (Q) { direction : output; function : "IQ"; max_capacitance : 0.03;
      timing () { related_pin : "D"; timing_sense : positive_unate; timing_type : combinational;
      cell_rise (t2) { index_1 ("0.02, 0.2"); index_2 ("0.001, 0.02"); values ("0.05, 0.1", "0.07, 0.15"); }
      rise_transition (t2) { index_1 ("0.02, 0.2"); index_2 ("0.001, 0.02"); values ("0.02, 0.15", "0.08, 0.2"); }
      }
      timing () { related_pin : "P"; timing_sense : non_unate; timing_type : rising_edge;
      cell_rise (t2) { index_1 ("0.02, 0.2"); index_2 ("0.001, 0.02"); values ("0.05, 0.1", "0.07, 0.15"); }
      rise_transition (t2) { index_1 ("0.02, 0.2"); index_2 ("0.001, 0.02"); values ("0.02, 0.15", "0.08, 0.2"); }
      cell_fall (t2) { index_1 ("0.02, 0.2"); index_2 ("0.001, 0.02"); values ("0.05, 0.1", "0.07, 0.15"); }
      fall_transition (t2) { index_1 ("0.02, 0.2"); index_2 ("0.001, 0.02"); values ("0.02, 0.15", "0.08, 0.2"); }
      }
    }
  }
  cell (PGEN_DE) {
    area : 46.771;
    pin (CLK) { direction : input; clock : true; capacitance : 0.004; max_transition : 0.3; }
    pin (P) { direction : output; max_capacitance : 0.032;
      timing () { related_pin : "CLK"; timing_type : rising_edge;
      cell_rise (t2) { index_1 ("0.02, 0.2"); index_2 ("0.001, 0.02"); values ("0.15, 0.2", "0.17, 0.25"); }
      rise_transition (t2) { index_1 ("0.02, 0.2"); index_2 ("0.001, 0.02"); values ("0.02, 0.15", "0.08, 0.2"); }
      cell_fall (t2) { index_1 ("0.02, 0.2"); index_2 ("0.001, 0.02"); values ("0.28, 0.3", "0.3, 0.35"); }
      fall_transition (t2) { index_1 ("0.02, 0.2"); index_2 ("0.001, 0.02"); values ("0.02, 0.15", "0.08, 0.2"); }
      }
      timing () { related_pin : "CLK"; timing_type : falling_edge;
      cell_rise (t2) { index_1 ("0.02, 0.2"); index_2 ("0.001, 0.02"); values ("0.15, 0.2", "0.17, 0.25"); }
      rise_transition (t2) { index_1 ("0.02, 0.2"); index_2 ("0.001, 0.02"); values ("0.02, 0.15", "0.08, 0.2"); }
      cell_fall (t2) { index_1 ("0.02, 0.2"); index_2 ("0.001, 0.02"); values ("0.28, 0.3", "0.3, 0.35"); }
      fall_transition (t2) { index_1 ("0.02, 0.2"); index_2 ("0.001, 0.02"); values ("0.02, 0.15", "0.08, 0.2"); }
      }
    }
  }
  cell (TAP) {
    area : 4.8384;
    dont_touch : true;
    dont_use : true;
  }
}
