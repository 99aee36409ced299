/* PGEN_DE with one non-unate arc, a study input for the pulse clock forms, not the library.
   Delays are the typical-corner figures that benches/pgen_de_extracted.sh
   printed on commit 4a2aac9 at 28.5 fF with CLK from INV_4 (P rises 213.1 ps
   after a rising and 149.9 ps after a falling CLK edge, widths 123.9 and
   125.2 ps), rounded to 5 ps. Slews and capacitances are round placeholders.
   One arc holds one pair of tables, so the pulse after a falling CLK edge
   takes the figures of the pulse after a rising edge. */
library (flick_study_pgen_de_nonunate) {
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

  cell (PGEN_DE) {
    area : 46.77 ;
    pin (CLK) { direction : input ; clock : true ; capacitance : 0.004 ; max_transition : 0.300 ; }
    pin (P) {
      direction : output ; max_capacitance : 0.0285 ;
      timing () {
        related_pin : "CLK" ; timing_sense : non_unate ; timing_type : combinational ;
        cell_rise (scalar) { values ("0.215") ; }
        rise_transition (scalar) { values ("0.050") ; }
        cell_fall (scalar) { values ("0.340") ; }
        fall_transition (scalar) { values ("0.050") ; }
      }
    }
  }
}
