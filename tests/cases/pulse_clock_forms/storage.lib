/* DFFCD_1 and INV_1 as study inputs for the pulse clock forms, not the library.
   The holds are the typical-corner figures of "Flick architecture",
   Characterisation (100 ps for a falling D, -35 ps for a rising D). Every
   other value is a round placeholder. */
library (flick_study_storage) {
  delay_model : table_lookup ;
  time_unit : "1ns" ;
  voltage_unit : "1V" ;
  current_unit : "1mA" ;
  pulling_resistance_unit : "1kohm" ;
  capacitive_load_unit (1, pf) ;
  leakage_power_unit : "1nW" ;
  nom_process : 1 ;
  nom_voltage : 1.20 ;
  nom_temperature : 25 ;
  input_threshold_pct_rise : 50 ;
  input_threshold_pct_fall : 50 ;
  output_threshold_pct_rise : 50 ;
  output_threshold_pct_fall : 50 ;
  slew_lower_threshold_pct_rise : 20 ;
  slew_upper_threshold_pct_rise : 80 ;
  slew_lower_threshold_pct_fall : 20 ;
  slew_upper_threshold_pct_fall : 80 ;
  default_max_transition : 1.2 ;

  cell (DFFCD_1) {
    area : 27.42 ;
    latch (IQ, IQN) { enable : "P" ; data_in : "D" ; }
    pin (D) {
      direction : input ; capacitance : 0.002 ;
      timing () { related_pin : "P" ; timing_type : setup_falling ; rise_constraint (scalar) { values ("0.030") ; } }
      timing () { related_pin : "P" ; timing_type : hold_falling ; rise_constraint (scalar) { values ("-0.035") ; } }
      timing () { related_pin : "P" ; timing_type : setup_rising ; fall_constraint (scalar) { values ("0.040") ; } }
      timing () { related_pin : "P" ; timing_type : hold_rising ; fall_constraint (scalar) { values ("0.100") ; } }
    }
    pin (P) {
      direction : input ; clock : true ; capacitance : 0.003 ;
      timing () { related_pin : "P" ; timing_type : min_pulse_width ; rise_constraint (scalar) { values ("0.080") ; } }
    }
    pin (Q) {
      direction : output ; function : "IQ" ; max_capacitance : 0.030 ;
      timing () {
        related_pin : "D" ; timing_sense : positive_unate ; timing_type : combinational ;
        cell_rise (scalar) { values ("0.060") ; }
        rise_transition (scalar) { values ("0.040") ; }
      }
      timing () {
        related_pin : "P" ; timing_sense : non_unate ; timing_type : rising_edge ;
        cell_rise (scalar) { values ("0.090") ; }
        rise_transition (scalar) { values ("0.040") ; }
        cell_fall (scalar) { values ("0.080") ; }
        fall_transition (scalar) { values ("0.030") ; }
      }
    }
  }

  cell (INV_1) {
    area : 4.84 ;
    pin (A) { direction : input ; capacitance : 0.001 ; }
    pin (Y) {
      direction : output ; function : "!A" ;
      timing () {
        related_pin : "A" ; timing_sense : negative_unate ;
        cell_rise (scalar) { values ("0.025") ; }
        rise_transition (scalar) { values ("0.030") ; }
        cell_fall (scalar) { values ("0.020") ; }
        fall_transition (scalar) { values ("0.020") ; }
      }
    }
  }
}
