library (small) {
  delay_model : table_lookup;
  time_unit : "1ps";
  capacitive_load_unit (1, ff);
  slew_derate_from_library : 1;
  slew_lower_threshold_pct_rise : 20;
  slew_upper_threshold_pct_rise : 80;
  slew_lower_threshold_pct_fall : 20;
  slew_upper_threshold_pct_fall : 80;
  lu_table_template (slew_2x2) {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("10, 100");
    index_2 ("1, 5");
  }
  cell (buffer) {
    pin (A) {
      direction : "input";
      capacitance : 2.5;
    }
    /* The enable arc has a fall transition only, so edges() must pass over it. */
    pin (Y) {
      direction : "output";
      function : "A";
      timing () {
        related_pin : "EN";
        timing_type : three_state_disable;
        fall_transition (slew_2x2) {
          index_1 ("10, 100");
          index_2 ("1, 5");
          values ("900, 900", "900, 900");
        }
      }
      timing () {
        related_pin : "A";
        timing_sense : positive_unate;
        rise_transition (slew_2x2) {
          index_1 ("10, 100");
          index_2 ("1, 5");
          values ( \
            "12, 36", \
            "50, 80" \
          );
        }
        fall_transition (slew_2x2) {
          index_1 ("10, 100");
          index_2 ("1, 5");
          values ( \
            "6, 30", \
            "40, 70" \
          );
        }
      }
    }
  }
}
