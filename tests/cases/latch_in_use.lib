/* stv_latch's constraints in ps, with output thresholds away from 50 % */
library (latch_small) {
  time_unit : "1ps";
  capacitive_load_unit (1, pf);
  input_threshold_pct_rise : 50;
  input_threshold_pct_fall : 50;
  output_threshold_pct_rise : 62.5;
  output_threshold_pct_fall : 35;
  slew_lower_threshold_pct_rise : 20;
  slew_lower_threshold_pct_fall : 20;
  slew_upper_threshold_pct_rise : 80;
  slew_upper_threshold_pct_fall : 80;
  cell (stv_latch) {
    latch (IQ, IQN) {
      enable : "!CK";
      data_in : "D";
    }
    pin (D) {
      direction : input;
      complementary_pin : "D_N";
      timing () {
        related_pin : "CK";
        timing_type : setup_rising;
        rise_constraint (scalar) {
          values ("31.5");
        }
        fall_constraint (scalar) {
          values ("48.25");
        }
      }
      timing () {
        related_pin : "CK";
        timing_type : hold_rising;
        rise_constraint (scalar) {
          values ("27");
        }
        fall_constraint (scalar) {
          values ("-3.5");
        }
      }
    }
    pin (D_N) {
      direction : input;
    }
    pin (CK) {
      direction : input;
      complementary_pin : "CK_N";
    }
    pin (CK_N) {
      direction : input;
    }
    pin (Q) {
      direction : output;
      function : "IQ";
    }
  }
}
