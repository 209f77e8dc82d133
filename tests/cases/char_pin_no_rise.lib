/* A kit Liberty whose inverter input gives no rise_capacitance */
library (no_rise) {
  time_unit : "1ns";
  capacitive_load_unit (1,pf);
  cell (sg13g2_inv_1) {
    pin (A) {
      direction : "input";
      capacitance : 0.00286745;
      fall_capacitance : 0.00281571;
    }
  }
}
