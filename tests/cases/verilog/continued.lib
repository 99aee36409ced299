/* the kit's layout: one attribute a line, indexes from the templates,
   values split over lines with backslash continuations */
library (flick_typ_1p20V_25C) {
  delay_model : table_lookup;
  capacitive_load_unit (1,pf);
  time_unit : "1ns";
  lu_table_template (delay_3x3) {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.02, 0.1, 0.2");
    index_2 ("0.001, 0.0075, 0.02");
  }
  lu_table_template (load_first_3x3) {
    variable_1 : total_output_net_capacitance;
    variable_2 : input_net_transition;
    index_1 ("0.001, 0.0075, 0.02");
    index_2 ("0.02, 0.1, 0.2");
  }
  cell (INV_1) {
    area : 4.8384;
    pin (A) {
      direction : "input";
      capacitance : 0.002;
    }
    pin (Y) {
      direction : "output";
      function : "!(A)";
      timing () {
        related_pin : "A";
        timing_sense : negative_unate;
        timing_type : combinational;
        cell_rise (delay_3x3) {
          values ( \
            "0.011, 0.012, 0.013", \
            "0.021, 0.022, 0.023", \
            "0.031, 0.032, 0.033" \
          );
        }
        /* the load runs along the rows here */
        cell_fall (load_first_3x3) {
          values ( \
            "0.041, 0.051, 0.061", \
            "0.042, 0.052, 0.062", \
            "0.043, 0.053, 0.063" \
          );
        }
      }
    }
  }
}
