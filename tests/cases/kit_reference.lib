/* Isdor test case for tests/kit.test, written for the project. Made-up tables in the form of
   the kit's Liberty, for a cell named as the kit's inverter; it is not the kit's file.
   At 0.0234 pF, cell_rise is 90 ps at 75 ps input slew and cell_fall is 110 ps at 150 ps. */
library (isdor_kit_case) {
  delay_model : table_lookup;
  capacitive_load_unit (1,pf);
  time_unit : "1ns";
  voltage_unit : "1V";
  cell (sg13g2_inv_2) {
    pin (Y) {
      direction : "output";
      function : "!(A)";
      timing () {
        related_pin : "A";
        cell_rise (delay_3x3) {
          index_1 ("0.05, 0.1, 0.2");
          index_2 ("0.01, 0.0234, 0.05");
          values ( \
            "0.02, 0.04, 0.07", \
            "0.03, 0.05, 0.09", \
            "0.05, 0.07, 0.12" \
          );
        }
        cell_fall (delay_3x3) {
          index_1 ("0.05, 0.1, 0.2");
          index_2 ("0.01, 0.0234, 0.05");
          values ( \
            "0.02, 0.035, 0.06", \
            "0.025, 0.045, 0.08", \
            "0.04, 0.065, 0.11" \
          );
        }
      }
    }
    pin (A) {
      direction : "input";
      capacitance : 0.006;
    }
  }
  cell (sg13g2_inv_1) {
    pin (Y) {
      direction : "output";
      function : "!(A)";
      timing () {
        related_pin : "A";
        timing_sense : negative_unate;
        cell_rise (delay_3x3) {
          index_1 ("0.05, 0.1, 0.2");
          index_2 ("0.01, 0.0234, 0.05");
          values ( \
            "0.04, 0.08, 0.15", \
            "0.06, 0.1, 0.18", \
            "0.09, 0.14, 0.24" \
          );
        }
        rise_transition (delay_3x3) {
          index_1 ("0.05, 0.1, 0.2");
          index_2 ("0.01, 0.0234, 0.05");
          values ( \
            "0.03, 0.09, 0.2", \
            "0.05, 0.1, 0.21", \
            "0.09, 0.14, 0.24" \
          );
        }
        cell_fall (delay_3x3) {
          index_1 ("0.05, 0.1, 0.2");
          index_2 ("0.01, 0.0234, 0.05");
          values ( \
            "0.035, 0.07, 0.13", \
            "0.05, 0.09, 0.16", \
            "0.08, 0.13, 0.22" \
          );
        }
      }
      internal_power () {
        related_pin : "A";
        rise_power (power_3x3) {
          index_1 ("0.05, 0.1, 0.2");
          index_2 ("0.01, 0.0234, 0.05");
          values ( \
            "0.0015, 0.0017, 0.0018", \
            "0.0016, 0.0017, 0.0018", \
            "0.0018, 0.0019, 0.0019" \
          );
        }
      }
    }
    pin (A) {
      direction : "input";
      capacitance : 0.003;
    }
  }
}
