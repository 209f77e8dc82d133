/* A small Liberty with a hold_rising table and no setup_rising table, for tests/clocked.test */
library (clocked_case) {
  time_unit : "1ns";
  lu_table_template (constraint_template) {
    variable_1 : constrained_pin_transition;
    variable_2 : related_pin_transition;
    index_1 ("0.0186, 0.51636");
    index_2 ("0.0186, 0.51636");
  }
  cell (dom_and4_x1) {
    pin (A) {
      direction : input;
      timing () {
        related_pin : "CLK";
        timing_type : hold_rising;
        fall_constraint (constraint_template) {
          values ( \
            "-0.0841, 0.012", \
            "0.154, 0.2" \
          );
        }
      }
    }
  }
}
