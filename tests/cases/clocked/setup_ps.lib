/* A small Liberty with one setup_rising table in picoseconds, for tests/clocked.test */
library (clocked_case) {
  time_unit : "1ps";
  lu_table_template (constraint_template) {
    variable_1 : constrained_pin_transition;
    variable_2 : related_pin_transition;
    index_1 ("18.6, 516.36");
    index_2 ("18.6, 516.36");
  }
  cell (dom_and4_x1) {
    pin (A) {
      direction : input;
      timing () {
        related_pin : "CLK";
        timing_type : setup_rising;
        fall_constraint (constraint_template) {
          values ( \
            "-84.1, 12", \
            "154, 200" \
          );
        }
      }
    }
  }
}
