/* A library header for erleak.liberty.timing whose rise and fall thresholds all differ */
library (thresholds_unequal) {
  time_unit : "1ns";
  input_threshold_pct_rise : 40;
  input_threshold_pct_fall : 30;
  output_threshold_pct_rise : 55;
  output_threshold_pct_fall : 45;
  slew_lower_threshold_pct_rise : 10;
  slew_upper_threshold_pct_rise : 90;
  slew_lower_threshold_pct_fall : 30;
  slew_upper_threshold_pct_fall : 70;
  slew_derate_from_library : 0.5;
}
