library (flick_typ_1p20V_25C) {
  delay_model : table_lookup;
  capacitive_load_unit (1,pf);
  time_unit : "1ns";
  cell (MIXED) {
    area : 10;
    pin (A) { direction : input; capacitance : 0.002; }
    pin (B) { direction : input; capacitance : 0.002; }
    pin (C) { direction : input; capacitance : 0.002; }
    /* Liberty binds ^ tighter than & */
    pin (X) { direction : output; function : "!(A ^ B & C) | A'"; }
    /* a space between operands is an AND */
    pin (Y) { direction : output; function : "A B + C'"; }
    pin (Z) { direction : output; function : "(A | B | 1) * !0"; }
  }
}
