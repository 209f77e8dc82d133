/* Isdor test case for tests/verilog.test, written for the project: the direction of pin (Y) of
   dom_and2_x1 has no colon. */
library (vlog_case) {
  delay_model : table_lookup;
  time_unit : "1ns";
  voltage_unit : "1V";
  capacitive_load_unit (1,pf);
  lu_table_template (delay_3x4) {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.0186, 0.0966, 0.174");
    index_2 ("0.001, 0.0234, 0.039, 0.0648");
  }
  lu_table_template (constraint_3x3) {
    variable_1 : constrained_pin_transition;
    variable_2 : related_pin_transition;
    index_1 ("0.0186, 0.174, 0.6408");
    index_2 ("0.0186, 0.174, 0.6408");
  }
  cell (inv_x1) {
    pin (A) {
      direction : input;
      capacitance : 0.0032;
    }
    pin (Y) {
      direction : output;
      function : "!A";
      timing () {
        related_pin : "A";
        timing_sense : negative_unate;
        cell_rise (delay_3x4) {
          index_1 ("0.0186, 0.0966, 0.174");
          index_2 ("0.001, 0.0234, 0.039, 0.0648");
          values ( \
            "0.0206, 0.0849, 0.1281, 0.1995", \
            "0.0398, 0.1274, 0.1723, 0.2440", \
            "0.0495, 0.1610, 0.2112, 0.2860" \
          );
        }
        cell_fall (delay_3x4) {
          index_1 ("0.0186, 0.0966, 0.174");
          index_2 ("0.001, 0.0234, 0.039, 0.0648");
          values ( \
            "0.0199, 0.0721, 0.1066, 0.1635", \
            "0.0397, 0.1179, 0.1555, 0.2137", \
            "0.0504, 0.1519, 0.1962, 0.2599" \
          );
        }
      }
    }
  }
  cell (dom_and2_x1) {
    pin (CLK) {
      direction : input;
      clock : true;
      capacitance : 0.0022;
    }
    pin (A) {
      direction : input;
      capacitance : 0.0026;
      timing () {
        related_pin : "CLK";
        timing_type : setup_rising;
        fall_constraint (constraint_3x3) {
          index_1 ("0.0186, 0.174, 0.6408");
          index_2 ("0.0186, 0.174, 0.6408");
          values ( \
            "0.0412, 0.0385, 0.0367", \
            "0.0803, 0.0771, 0.0742", \
            "0.1924, 0.1890, 0.1851" \
          );
        }
      }
    }
    pin (B) {
      direction : input;
      capacitance : 0.0025;
    }
    pin (Y) {
      direction output;
      function : "CLK & A & B";
      timing () {
        related_pin : "CLK";
        timing_sense : positive_unate;
        cell_rise (delay_3x4) {
          index_1 ("0.0186, 0.0966, 0.174");
          index_2 ("0.001, 0.0234, 0.039, 0.0648");
          values ( \
            "0.0512, 0.0786, 0.0967, 0.1262", \
            "0.0634, 0.0921, 0.1105, 0.1402", \
            "0.0755, 0.1062, 0.1251, 0.1551" \
          );
        }
        cell_fall (delay_3x4) {
          index_1 ("0.0186, 0.0966, 0.174");
          index_2 ("0.001, 0.0234, 0.039, 0.0648");
          values ( \
            "0.0301, 0.0603, 0.0807, 0.1140", \
            "0.0420, 0.0734, 0.0941, 0.1276", \
            "0.0533, 0.0871, 0.1083, 0.1421" \
          );
        }
      }
      timing () {
        related_pin : "A";
        timing_sense : positive_unate;
        cell_rise (delay_3x4) {
          index_1 ("0.0186, 0.0966, 0.174");
          index_2 ("0.001, 0.0234, 0.039, 0.0648");
          values ( \
            "0.0478, 0.0752, 0.0931, 0.1224", \
            "0.0603, 0.0889, 0.1071, 0.1366", \
            "0.0729, 0.1033, 0.1221, 0.1519" \
          );
        }
      }
      timing () {
        related_pin : "B";
        timing_sense : positive_unate;
        cell_rise (delay_3x4) {
          index_1 ("0.0186, 0.0966, 0.174");
          index_2 ("0.001, 0.0234, 0.039, 0.0648");
          values ( \
            "0.0495, 0.0770, 0.0950, 0.1243", \
            "0.0621, 0.0907, 0.1090, 0.1385", \
            "0.0746, 0.1051, 0.1240, 0.1538" \
          );
        }
      }
    }
  }
}
