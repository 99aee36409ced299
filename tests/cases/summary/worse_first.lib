library (summary_case) {
  time_unit : "1ns";
  lu_table_template (delay) {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
  }
  lu_table_template (constraint) {
    variable_1 : related_pin_transition;
    variable_2 : constrained_pin_transition;
  }
  cell (FF) {
    pin (D) {
      direction : input;
      timing () {
        related_pin : "CK";
        timing_type : setup_rising;
        rise_constraint (constraint) {
          index_1 ("0.0200, 0.1000");
          index_2 ("0.0200, 0.1000");
          values ("0.0500, 0.0700", "0.0600, 0.0800");
        }
      }
    }
    pin (Q) {
      direction : output;
      timing () {
        related_pin : "CK";
        timing_type : rising_edge;
        when : "D";
        cell_rise (delay) {
          index_1 ("0.0200, 0.1000");
          index_2 ("0.0010, 0.0300");
          values ("0.1000, 0.2450", "0.2000, 0.3000");
        }
      }
      timing () {
        related_pin : "CK";
        timing_type : rising_edge;
        when : "!D";
        cell_rise (delay) {
          index_1 ("0.0200, 0.1000");
          index_2 ("0.0010, 0.0300");
          values ("0.1000, 0.2000", "0.2000, 0.3000");
        }
      }
    }
  }
}
