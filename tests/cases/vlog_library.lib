/* Isdor test case for tests/verilog.test, written for the project: made-up tables in the shape
   of the library's own Liberty, with 3 slews by 4 loads so that rows and columns differ.
   inv_x1 A is 3.2 fF, so four of them (12.8 fF) take the second load, 0.0234 pF. */
library (vlog_library) {
  delay_model : table_lookup;
  time_unit : "1ns";
  voltage_unit : "1V";
  capacitive_load_unit (1,pf);
  nom_process : 1;
  nom_temperature : 25;
  nom_voltage : 1.2;
  input_threshold_pct_rise : 50;
  input_threshold_pct_fall : 50;
  output_threshold_pct_rise : 50;
  output_threshold_pct_fall : 50;
  slew_lower_threshold_pct_rise : 20;
  slew_upper_threshold_pct_rise : 80;
  slew_lower_threshold_pct_fall : 20;
  slew_upper_threshold_pct_fall : 80;
  voltage_map (VDD, 1.2);
  voltage_map (VSS, 0);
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
  lu_table_template (width_3) {
    variable_1 : constrained_pin_transition;
    index_1 ("0.0186, 0.174, 0.6408");
  }
  cell (inv_x1) {
    area : 4.8384;
    pg_pin (VDD) {
      pg_type : primary_power;
      voltage_name : "VDD";
    }
    pg_pin (VSS) {
      pg_type : primary_ground;
      voltage_name : "VSS";
    }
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
        timing_type : combinational;
        cell_rise (delay_3x4) {
          index_1 ("0.0186, 0.0966, 0.174");
          index_2 ("0.001, 0.0234, 0.039, 0.0648");
          values ( \
            "0.0206, 0.0849, 0.1281, 0.1995", \
            "0.0398, 0.1274, 0.1723, 0.2440", \
            "0.0495, 0.1610, 0.2112, 0.2860" \
          );
        }
        rise_transition (delay_3x4) {
          index_1 ("0.0186, 0.0966, 0.174");
          index_2 ("0.001, 0.0234, 0.039, 0.0648");
          values ( \
            "0.0126, 0.1009, 0.1635, 0.2671", \
            "0.0294, 0.1102, 0.1680, 0.2684", \
            "0.0404, 0.1286, 0.1827, 0.2770" \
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
        fall_transition (delay_3x4) {
          index_1 ("0.0186, 0.0966, 0.174");
          index_2 ("0.001, 0.0234, 0.039, 0.0648");
          values ( \
            "0.0104, 0.0751, 0.1218, 0.1989", \
            "0.0251, 0.0889, 0.1306, 0.2029", \
            "0.0359, 0.1089, 0.1497, 0.2176" \
          );
        }
      }
    }
  }
  cell (buf_x2) {
    area : 8.064;
    pg_pin (VDD) {
      pg_type : primary_power;
      voltage_name : "VDD";
    }
    pg_pin (VSS) {
      pg_type : primary_ground;
      voltage_name : "VSS";
    }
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
        timing_type : combinational;
        cell_rise (delay_3x4) {
          index_1 ("0.0186, 0.0966, 0.174");
          index_2 ("0.001, 0.0234, 0.039, 0.0648");
          values ( \
            "0.0452, 0.0731, 0.0902, 0.1163", \
            "0.0689, 0.0987, 0.1161, 0.1432", \
            "0.0868, 0.1192, 0.1375, 0.1653" \
          );
        }
        rise_transition (delay_3x4) {
          index_1 ("0.0186, 0.0966, 0.174");
          index_2 ("0.001, 0.0234, 0.039, 0.0648");
          values ( \
            "0.0141, 0.0512, 0.0779, 0.1226", \
            "0.0162, 0.0520, 0.0784, 0.1229", \
            "0.0190, 0.0534, 0.0793, 0.1235" \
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
        fall_transition (delay_3x4) {
          index_1 ("0.0186, 0.0966, 0.174");
          index_2 ("0.001, 0.0234, 0.039, 0.0648");
          values ( \
            "0.0122, 0.0398, 0.0597, 0.0931", \
            "0.0148, 0.0409, 0.0603, 0.0935", \
            "0.0177, 0.0426, 0.0614, 0.0941" \
          );
        }
      }
    }
  }
  cell (tap) {
    area : 4.8384;
    pg_pin (VDD) {
      pg_type : primary_power;
      voltage_name : "VDD";
    }
    pg_pin (VSS) {
      pg_type : primary_ground;
      voltage_name : "VSS";
    }
  }
  cell (fill1) {
    area : 1.6128;
    pg_pin (VDD) {
      pg_type : primary_power;
      voltage_name : "VDD";
    }
    pg_pin (VSS) {
      pg_type : primary_ground;
      voltage_name : "VSS";
    }
  }
  cell (dom_and2_x1) {
    area : 12.9024;
    pg_pin (VDD) {
      pg_type : primary_power;
      voltage_name : "VDD";
    }
    pg_pin (VSS) {
      pg_type : primary_ground;
      voltage_name : "VSS";
    }
    pin (CLK) {
      direction : input;
      clock : true;
      capacitance : 0.0022;
      timing () {
        related_pin : "CLK";
        timing_type : min_pulse_width;
        rise_constraint (width_3) {
          index_1 ("0.0186, 0.174, 0.6408");
          values ("0.1502, 0.1719, 0.2433");
        }
      }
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
      timing () {
        related_pin : "CLK";
        timing_type : hold_rising;
        fall_constraint (constraint_3x3) {
          index_1 ("0.0186, 0.174, 0.6408");
          index_2 ("0.0186, 0.174, 0.6408");
          values ( \
            "0.0251, 0.0302, 0.0498", \
            "0.0117, 0.0165, 0.0359", \
            "-0.0205, -0.0153, 0.0041" \
          );
        }
      }
      timing () {
        related_pin : "CLK";
        timing_type : setup_falling;
        rise_constraint (constraint_3x3) {
          index_1 ("0.0186, 0.174, 0.6408");
          index_2 ("0.0186, 0.174, 0.6408");
          values ( \
            "0.0633, 0.0671, 0.0815", \
            "0.1012, 0.1049, 0.1190", \
            "0.2106, 0.2141, 0.2280" \
          );
        }
      }
      timing () {
        related_pin : "CLK";
        timing_type : hold_falling;
        rise_constraint (constraint_3x3) {
          index_1 ("0.0186, 0.174, 0.6408");
          index_2 ("0.0186, 0.174, 0.6408");
          values ( \
            "-0.0187, -0.0142, 0.0023", \
            "-0.0561, -0.0515, -0.0349", \
            "-0.1702, -0.1655, -0.1488" \
          );
        }
      }
    }
    pin (B) {
      direction : input;
      capacitance : 0.0025;
      timing () {
        related_pin : "CLK";
        timing_type : setup_rising;
        rise_constraint (constraint_3x3) {
          index_1 ("0.0186, 0.174, 0.6408");
          index_2 ("0.0186, 0.174, 0.6408");
          values ( \
            "0.0152, 0.0128, 0.0101", \
            "0.0541, 0.0513, 0.0486", \
            "0.1660, 0.1627, 0.1593" \
          );
        }
        fall_constraint (constraint_3x3) {
          index_1 ("0.0186, 0.174, 0.6408");
          index_2 ("0.0186, 0.174, 0.6408");
          values ( \
            "0.0437, 0.0409, 0.0388", \
            "0.0829, 0.0796, 0.0768", \
            "0.1950, 0.1913, 0.1877" \
          );
        }
      }
      timing () {
        related_pin : "CLK";
        timing_type : hold_rising;
        fall_constraint (constraint_3x3) {
          index_1 ("0.0186, 0.174, 0.6408");
          index_2 ("0.0186, 0.174, 0.6408");
          values ( \
            "0.0233, 0.0284, 0.0476", \
            "0.0099, 0.0148, 0.0341", \
            "-0.0224, -0.0171, 0.0022" \
          );
        }
      }
      timing () {
        related_pin : "CLK";
        timing_type : setup_falling;
        rise_constraint (constraint_3x3) {
          index_1 ("0.0186, 0.174, 0.6408");
          index_2 ("0.0186, 0.174, 0.6408");
          values ( \
            "0.0655, 0.0694, 0.0839", \
            "0.1034, 0.1072, 0.1213", \
            "0.2128, 0.2164, 0.2303" \
          );
        }
      }
      timing () {
        related_pin : "CLK";
        timing_type : hold_falling;
        rise_constraint (constraint_3x3) {
          index_1 ("0.0186, 0.174, 0.6408");
          index_2 ("0.0186, 0.174, 0.6408");
          values ( \
            "-0.0169, -0.0124, 0.0041", \
            "-0.0543, -0.0497, -0.0331", \
            "-0.1684, -0.1637, -0.1470" \
          );
        }
      }
    }
    pin (Y) {
      direction : output;
      function : "CLK & A & B";
      timing () {
        related_pin : "CLK";
        timing_sense : positive_unate;
        timing_type : combinational;
        cell_rise (delay_3x4) {
          index_1 ("0.0186, 0.0966, 0.174");
          index_2 ("0.001, 0.0234, 0.039, 0.0648");
          values ( \
            "0.0512, 0.0786, 0.0967, 0.1262", \
            "0.0634, 0.0921, 0.1105, 0.1402", \
            "0.0755, 0.1062, 0.1251, 0.1551" \
          );
        }
        rise_transition (delay_3x4) {
          index_1 ("0.0186, 0.0966, 0.174");
          index_2 ("0.001, 0.0234, 0.039, 0.0648");
          values ( \
            "0.0153, 0.0527, 0.0793, 0.1238", \
            "0.0171, 0.0535, 0.0798, 0.1241", \
            "0.0196, 0.0549, 0.0807, 0.1247" \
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
        fall_transition (delay_3x4) {
          index_1 ("0.0186, 0.0966, 0.174");
          index_2 ("0.001, 0.0234, 0.039, 0.0648");
          values ( \
            "0.0119, 0.0662, 0.1047, 0.1688", \
            "0.0145, 0.0673, 0.1053, 0.1692", \
            "0.0174, 0.0690, 0.1064, 0.1699" \
          );
        }
      }
      timing () {
        related_pin : "A";
        timing_sense : positive_unate;
        timing_type : combinational;
        cell_rise (delay_3x4) {
          index_1 ("0.0186, 0.0966, 0.174");
          index_2 ("0.001, 0.0234, 0.039, 0.0648");
          values ( \
            "0.0478, 0.0752, 0.0931, 0.1224", \
            "0.0603, 0.0889, 0.1071, 0.1366", \
            "0.0729, 0.1033, 0.1221, 0.1519" \
          );
        }
        rise_transition (delay_3x4) {
          index_1 ("0.0186, 0.0966, 0.174");
          index_2 ("0.001, 0.0234, 0.039, 0.0648");
          values ( \
            "0.0150, 0.0524, 0.0790, 0.1235", \
            "0.0168, 0.0532, 0.0795, 0.1238", \
            "0.0193, 0.0546, 0.0804, 0.1244" \
          );
        }
      }
      timing () {
        related_pin : "B";
        timing_sense : positive_unate;
        timing_type : combinational;
        cell_rise (delay_3x4) {
          index_1 ("0.0186, 0.0966, 0.174");
          index_2 ("0.001, 0.0234, 0.039, 0.0648");
          values ( \
            "0.0495, 0.0770, 0.0950, 0.1243", \
            "0.0621, 0.0907, 0.1090, 0.1385", \
            "0.0746, 0.1051, 0.1240, 0.1538" \
          );
        }
        rise_transition (delay_3x4) {
          index_1 ("0.0186, 0.0966, 0.174");
          index_2 ("0.001, 0.0234, 0.039, 0.0648");
          values ( \
            "0.0152, 0.0526, 0.0792, 0.1237", \
            "0.0170, 0.0534, 0.0797, 0.1240", \
            "0.0195, 0.0548, 0.0806, 0.1246" \
          );
        }
      }
    }
  }
}
