library (garbled) {
  time_unit : "1ns";
  capacitive_load_unit (1, pf);
  slew_lower_threshold_pct_rise : 20;
  slew_upper_threshold_pct_rise : 80;
  cell (sg13g2_inv_1) {
    pin (A) {
      direction : "input";
      capacitance 0.00286745;
    }
  }
}
