/* A made-up register Liberty for the rail study's tests */
library (rail_study_case) {
  time_unit : "1ns";
  leakage_power_unit : "1pW";
  cell (mtdreg_x1) {
    leakage_power () {
      value : 100;
      when : "D&KO&!NKO&NSL&!Q&S0";
    }
    leakage_power () {
      value : 200;
      when : "!D&KO&!NKO&!NSL&Q&!S0";
    }
    leakage_power () {
      value : 300;
      when : "!NSL&Q&!S0&!D&KO&!NKO";
    }
    leakage_power () {
      value : 400;
      when : "D&KO&!NKO&!NSL&Q";
    }
    pin (S0) {
      direction : input;
      timing () {
        related_pin : "KO";
        timing_type : non_seq_setup_falling;
        fall_constraint (constraint_template_2x2) {
          index_1 ("0.0186, 0.51636");
          index_2 ("0.0186, 0.51636");
          values ("0.010, 0.020", "0.030, 0.040");
        }
      }
    }
    pin (Q) {
      direction : output;
      max_capacitance : 0.03;
    }
  }
}
