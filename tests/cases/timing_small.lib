library (small) {
  input_threshold_pct_rise : 30.7;
  input_threshold_pct_fall : 51.9;
  output_threshold_pct_rise : 50;
  output_threshold_pct_fall : 45;
  slew_lower_threshold_pct_rise : 20;
  slew_lower_threshold_pct_fall : 10;
  slew_upper_threshold_pct_rise : 80;
  slew_upper_threshold_pct_fall : 90;
  lu_table_template (delay_2x2) {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.02, 0.10");
    index_2 ("0.001, 0.011");
  }
  lu_table_template (swapped_2x2) {
    variable_1 : total_output_net_capacitance;
    variable_2 : input_net_transition;
    index_1 ("0.001, 0.011");
    index_2 ("0.02, 0.10");
  }
  lu_table_template (constraint_2x2) {
    variable_1 : constrained_pin_transition;
    variable_2 : related_pin_transition;
    index_1 ("0.02, 0.10");
    index_2 ("0.02, 0.10");
  }
  cell (two_arcs) {
    pin (A) {
      direction : input;
      timing () {
        related_pin : "C";
        timing_type : setup_rising;
        rise_constraint (constraint_2x2) { values ("0.010, 0.020", "0.030, 0.040"); }
        fall_constraint (scalar) { values ("0.005"); }
      }
    }
    pin (Y) {
      direction : output;
      timing () {
        related_pin : "A";
        cell_rise (delay_2x2) { values ("0.010, 0.030", "0.050, 0.070"); }
        cell_fall (delay_2x2) { values ("0.100, 0.100", "0.100, 0.100"); }
      }
      timing () {
        related_pin : "A";
        cell_rise (delay_2x2) { values ("0.020, 0.020", "0.020, 0.020"); }
        cell_fall (delay_2x2) { values ("0.200, 0.200", "0.200, 0.200"); }
      }
      timing () {
        related_pin : "B";
        cell_rise (swapped_2x2) { values ("0.010, 0.030", "0.050, 0.070"); }
        cell_fall (swapped_2x2) { values ("0.010, 0.030", "0.050, 0.070"); }
      }
    }
  }
}
