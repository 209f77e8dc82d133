/* Isdor test case for tests/verilog.test, written for the project: standard Liberty forms that
   the library's own file may use. Times are in ps and loads in fF, the delay template puts the
   load first and gives the indices for its tables, pin (A, B) declares two pins, one timing
   group serves two related pins, a conditional arc stands beside its unconditional one, and
   the constraints come as one-dimensional tables and as a scalar. */
library (vlog_forms) {
  delay_model : table_lookup;
  time_unit : "1ps";
  voltage_unit : "1V";
  capacitive_load_unit (1,ff);
  lu_table_template (load_by_slew) {
    variable_1 : total_output_net_capacitance;
    variable_2 : input_net_transition;
    index_1 ("1, 23.4, 39");
    index_2 ("18.6, 96.6");
  }
  lu_table_template (clock_slew) {
    variable_1 : related_pin_transition;
    index_1 ("18.6, 174");
  }
  lu_table_template (width_slew) {
    variable_1 : constrained_pin_transition;
    index_1 ("18.6, 174");
  }
  cell (inv_x1) {
    pin (A) {
      direction : input;
      capacitance : 3.2;
    }
    pin (Y) {
      direction : output;
      function : "A'";
      timing () {
        related_pin : "A";
        timing_sense : negative_unate;
        cell_rise (load_by_slew) {
          values ("20.6, 39.8", "84.9, 127.4", "128.1, 172.3");
        }
        cell_fall (load_by_slew) {
          values ("19.9, 39.7", "72.1, 117.9", "106.6, 155.5");
        }
      }
    }
  }
  cell (forms_x1) {
    pin (A, B) {
      direction : input;
      capacitance : 2.5;
    }
    pin (CLK) {
      direction : input;
      clock : true;
      capacitance : 2.2;
      timing () {
        related_pin : "CLK";
        timing_type : min_pulse_width;
        rise_constraint (width_slew) {
          values ("150.2, 171.9");
        }
        fall_constraint (width_slew) {
          values ("98.4, 120.0");
        }
      }
    }
    pin (D) {
      direction : input;
      capacitance : 2.4;
      timing () {
        related_pin : "CLK";
        timing_type : setup_falling;
        rise_constraint (clock_slew) {
          values ("63.3, 67.1");
        }
      }
      timing () {
        related_pin : "CLK";
        timing_type : hold_rising;
        fall_constraint (scalar) {
          values ("-12.5");
        }
      }
    }
    pin (Y) {
      direction : output;
      function : "!(A B + CLK ^ D)";
      timing () {
        related_pin : "A B";
        timing_sense : negative_unate;
        timing_type : combinational;
        cell_rise (load_by_slew) {
          values ("30.1, 41.0", "80.2, 93.3", "111.5, 125.6");
        }
        cell_fall (load_by_slew) {
          values ("25.2, 33.9", "61.7, 72.8", "85.4, 97.0");
        }
      }
      timing () {
        related_pin : "A";
        when : "!CLK";
        timing_sense : negative_unate;
        cell_rise (load_by_slew) {
          values ("31.1, 42.0", "81.2, 94.3", "112.5, 126.6");
        }
      }
      timing () {
        related_pin : "CLK";
        timing_type : combinational_rise;
        timing_sense : non_unate;
        cell_rise (load_by_slew) {
          values ("35.5, 47.0", "90.4, 104.1", "123.0, 138.8");
        }
      }
      timing () {
        related_pin : "D";
        timing_type : combinational_fall;
        timing_sense : non_unate;
        cell_fall (load_by_slew) {
          values ("28.8, 37.9", "66.0, 77.7", "90.1, 102.3");
        }
      }
    }
  }
}
