/* Test input of tests/test_tables.py: the release constraints and output loads of mtdreg2_x1 on a 2 by 2 index */
library (tables_release) {
  time_unit : "1ns";
  capacitive_load_unit (1, pf);
  lu_table_template (constraint_template_2x2) {
    variable_1 : constrained_pin_transition;
    variable_2 : related_pin_transition;
    index_1 ("0.01, 0.11");
    index_2 ("0.01, 0.11");
  }
  cell (mtdreg2_x1) {
    pin (S0) {
      direction : input;
      timing () {
        related_pin : "KO";
        timing_type : non_seq_setup_falling;
        fall_constraint (constraint_template_2x2) {
          index_1 ("0.01, 0.11");
          index_2 ("0.01, 0.11");
          values ("-0.08, -0.02", "0.01, 0.04");
        }
      }
    }
    pin (NSL) {
      direction : input;
      timing () {
        related_pin : "NKO";
        timing_type : non_seq_setup_rising;
        rise_constraint (constraint_template_2x2) {
          index_1 ("0.01, 0.11");
          index_2 ("0.01, 0.11");
          values ("0.06, 0.16", "0.2, 0.3");
        }
      }
    }
    pin (Q0) {
      direction : output;
      max_capacitance : 0.03;
    }
    pin (Q1) {
      direction : output;
      max_capacitance : 0.03;
    }
  }
}
