/* One cell whose tables differ at every corner and are not a plane */
library (grid) {
  delay_model : table_lookup;
  time_unit : "1ps";
  capacitive_load_unit (1,ff);
  lu_table_template (delay_3x4) {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("10, 20, 40");
    index_2 ("0.5, 1, 2, 4");
  }
  lu_table_template (constraint_3x3) {
    variable_1 : constrained_pin_transition;
    variable_2 : related_pin_transition;
    index_1 ("10, 20, 40");
    index_2 ("10, 20, 40");
  }
  cell (GRIDx1) {
    area : 0.1
    pin (Y) {
      direction : output;
      function : "A";
      timing () {
        related_pin : "A";
        timing_sense : positive_unate;
        timing_type : combinational;
        cell_rise (delay_3x4) {
          index_2 ("1, 2, 4, 8");
          values ( \
            "5, 7, 12, 20", \
            "8, 11, 17, 28", \
            "13, 18, 27, 45" \
          );
        }
        rise_transition (delay_3x4) {
          index_2 ("1, 2, 4, 8");
          values ( \
            "3, 4, 6, 10", \
            "5, 6, 9, 14", \
            "9, 10, 14, 21" \
          );
        }
        cell_fall (delay_3x4) {
          index_2 ("1, 2, 4, 8");
          values ( \
            "6, 8, 13, 21", \
            "9, 12, 18, 29", \
            "14, 19, 28, 46" \
          );
        }
        fall_transition (delay_3x4) {
          index_2 ("1, 2, 4, 8");
          values ( \
            "2, 3, 5, 9", \
            "4, 5, 8, 13", \
            "8, 9, 13, 20" \
          );
        }
      }
    }
    pin (A) {
      direction : input;
      capacitance : 1.5;
      rise_capacitance : 1.5;
      fall_capacitance : 1.25;
      timing () {
        related_pin : "A";
        timing_type : min_pulse_width;
        rise_constraint (constraint_3x3) {
          values ("1, 2, 3", "4, 5, 6", "7, 8, 9");
        }
      }
    }
    pin (B) {
      direction : input;
      rise_capacitance : 0.5;
      fall_capacitance : 0.625;
      capacitance : 0.625;
    }
    pin (C) {
      direction : input;
      capacitance : 0.75;
    }
  }
}
