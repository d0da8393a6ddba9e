/* Every attribute the header reader needs, the last one on the line ahead of the first cell group */
library (before_cell) {
  capacitive_load_unit (1,ff);
  time_unit : "1ps";
  voltage_unit : "1V";
  input_threshold_pct_fall : 50;
  input_threshold_pct_rise : 50;
  nom_voltage : 0.7;
  output_threshold_pct_fall : 50;
  output_threshold_pct_rise : 50;
  slew_derate_from_library : 1;
  slew_lower_threshold_pct_fall : 10;
  slew_lower_threshold_pct_rise : 10;
  slew_upper_threshold_pct_fall : 90;
  slew_upper_threshold_pct_rise : 90;
  nom_temperature : 25;
  cell (ONEx1) {
    area : 0.1;
  }
}
