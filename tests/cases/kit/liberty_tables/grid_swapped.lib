/* The tables of grid.lib with the load as variable_1 */
library (grid_swapped) {
  delay_model : table_lookup;
  time_unit : "1ps";
  capacitive_load_unit (1,ff);
  lu_table_template (delay_4x3) {
    variable_1 : total_output_net_capacitance;
    variable_2 : input_net_transition;
    index_1 ("1, 2, 4, 8");
    index_2 ("10, 20, 40");
  }
  cell (GRIDx1) {
    pin (Y) {
      direction : output;
      timing () {
        related_pin : "A";
        timing_sense : positive_unate;
        timing_type : combinational;
        cell_rise (delay_4x3) {
          values ( \
            "5, 8, 13", \
            "7, 11, 18", \
            "12, 17, 27", \
            "20, 28, 45" \
          );
        }
        rise_transition (delay_4x3) {
          values ( \
            "3, 5, 9", \
            "4, 6, 10", \
            "6, 9, 14", \
            "10, 14, 21" \
          );
        }
      }
    }
    pin (A) {
      direction : input;
      capacitance : 1.5;
    }
  }
}
