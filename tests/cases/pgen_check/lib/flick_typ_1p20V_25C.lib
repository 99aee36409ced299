library (flick_typ_1p20V_25C) {
  time_unit : "1ns";
  capacitive_load_unit (1,pf);
  lu_table_template (delay) {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
  }
  cell (PGEN_DE) {
    area : 46.771;
    pin (CLK) {
      direction : input;
      capacitance : 0.004;
    }
    pin (P) {
      direction : output;
      timing () {
        related_pin : "CLK";
        timing_type : rising_edge;
        cell_rise (delay) {
          index_1 ("0.2000, 0.3000");
          index_2 ("0.0010, 0.0300");
          values ("0.1000, 0.2700", \
                  "0.1200, 0.3100");
        }
        cell_fall (delay) {
          index_1 ("0.2000, 0.3000");
          index_2 ("0.0010, 0.0300");
          values ("0.2000, 0.4000", \
                  "0.2200, 0.4400");
        }
      }
      timing () {
        related_pin : "CLK";
        timing_type : falling_edge;
        cell_rise (delay) {
          index_1 ("0.2000, 0.3000");
          index_2 ("0.0010, 0.0300");
          values ("0.1000, 0.2000", \
                  "0.1200, 0.2400");
        }
        cell_fall (delay) {
          index_1 ("0.2000, 0.3000");
          index_2 ("0.0010, 0.0300");
          values ("0.2000, 0.3400", \
                  "0.2200, 0.3800");
        }
      }
    }
  }
}
