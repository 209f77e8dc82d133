/* Isdor test case for tests/verilog.test, written for the project: inv_x1 A is 3.049 fF, so four
   of them (12.196 fF) lie just below the midpoint of 1 and 23.4 fF and take 1 fF.
   inv_x1 comes before buf_x2. */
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
      capacitance : 0.003049;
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
  cell (buf_x2) {
    pin (A) {
      direction : input;
      capacitance : 0.0024;
    }
    pin (X) {
      direction : output;
      function : "A";
      timing () {
        related_pin : "A";
        timing_sense : positive_unate;
        cell_rise (delay_3x4) {
          index_1 ("0.0186, 0.0966, 0.174");
          index_2 ("0.001, 0.0234, 0.039, 0.0648");
          values ( \
            "0.0452, 0.0731, 0.0902, 0.1163", \
            "0.0689, 0.0987, 0.1161, 0.1432", \
            "0.0868, 0.1192, 0.1375, 0.1653" \
          );
        }
        cell_fall (delay_3x4) {
          index_1 ("0.0186, 0.0966, 0.174");
          index_2 ("0.001, 0.0234, 0.039, 0.0648");
          values ( \
            "0.0481, 0.0772, 0.0939, 0.1186", \
            "0.0703, 0.1012, 0.1183, 0.1434", \
            "0.0902, 0.1238, 0.1416, 0.1672" \
          );
        }
      }
    }
  }
}
