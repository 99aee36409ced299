library (flick_typ_1p20V_25C) {
  delay_model : table_lookup;
  capacitive_load_unit (1,pf);
  time_unit : "1ps";
  lu_table_template (t2) { variable_1 : input_net_transition; variable_2 : total_output_net_capacitance; index_1 ("0.02, 0.2"); index_2 ("0.001, 0.02"); }
  lu_table_template (t24) { variable_1 : input_net_transition; variable_2 : total_output_net_capacitance; index_1 ("0.02, 0.2"); index_2 ("0.001, 0.007, 0.0095, 0.02"); }
  lu_table_template (c2) { variable_1 : related_pin_transition; variable_2 : constrained_pin_transition; index_1 ("0.02, 0.2"); index_2 ("0.02, 0.2"); }
  lu_table_template (w1) { variable_1 : related_pin_transition; index_1 ("0.02, 0.2"); }
  cell (INV_1) {
    area : 4.8384;
    pin (A) { direction : input; capacitance : 0.002; }
    pin (Y) { direction : output; function : "!A";
      timing () { related_pin : "A"; timing_sense : negative_unate;
      cell_rise (t24) { index_1 ("0.02, 0.2"); index_2 ("0.001, 0.006, 0.01, 0.02"); values ("11, 12, 13, 14", "21, 22, 23, 24"); }
      cell_fall (t24) { index_1 ("0.02, 0.2"); index_2 ("0.001, 0.006, 0.01, 0.02"); values ("31, 32, 33, 34", "41, 42, 43, 44"); }
      }
    }
  }
}
