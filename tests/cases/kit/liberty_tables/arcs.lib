/* Cells whose arcs differ in edge, sense and when condition; each table starts with its own tag */
library (arcs) {
  time_unit : "1ps";
  capacitive_load_unit (1,ff);
  lu_table_template (delay_2x2) {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("10, 20");
    index_2 ("1, 2");
  }
  lu_table_template (constraint_2x2) {
    variable_1 : constrained_pin_transition;
    variable_2 : related_pin_transition;
    index_1 ("10, 20");
    index_2 ("10, 20");
  }
  cell (FALLFLOPx1) {
    pin (QN) {
      direction : output;
      timing () {
        related_pin : "CLK";
        timing_sense : non_unate;
        timing_type : falling_edge;
        cell_rise (delay_2x2) {
          values ("110, 110.5", "111, 111.5");
        }
        rise_transition (delay_2x2) {
          values ("112, 112.5", "113, 113.5");
        }
        cell_fall (delay_2x2) {
          values ("114, 114.5", "115, 115.5");
        }
        fall_transition (delay_2x2) {
          values ("116, 116.5", "117, 117.5");
        }
      }
    }
    pin (CLK) {
      direction : input;
      capacitance : 1;
    }
    pin (D) {
      direction : input;
      capacitance : 1;
      timing () {
        related_pin : "CLK";
        timing_type : setup_falling;
        rise_constraint (constraint_2x2) {
          values ("1, 2", "3, 4");
        }
      }
    }
  }
  cell (RISEFLOPx1) {
    pin (Q) {
      direction : output;
      timing () {
        related_pin : "CLK";
        timing_sense : non_unate;
        timing_type : rising_edge;
        cell_rise (delay_2x2) {
          values ("120, 120.5", "121, 121.5");
        }
        rise_transition (delay_2x2) {
          values ("122, 122.5", "123, 123.5");
        }
        cell_fall (delay_2x2) {
          values ("124, 124.5", "125, 125.5");
        }
        fall_transition (delay_2x2) {
          values ("126, 126.5", "127, 127.5");
        }
      }
    }
    pin (CLK) {
      direction : input;
      capacitance : 1;
    }
    pin (D) {
      direction : input;
      capacitance : 1;
    }
  }
  cell (UNATEx1) {
    pin (Y) {
      direction : output;
      timing () {
        related_pin : "A";
        timing_sense : positive_unate;
        timing_type : combinational;
        cell_rise (delay_2x2) {
          values ("210, 210.5", "211, 211.5");
        }
        rise_transition (delay_2x2) {
          values ("212, 212.5", "213, 213.5");
        }
        cell_fall (delay_2x2) {
          values ("214, 214.5", "215, 215.5");
        }
        fall_transition (delay_2x2) {
          values ("216, 216.5", "217, 217.5");
        }
      }
      timing () {
        related_pin : "B";
        timing_sense : negative_unate;
        cell_rise (delay_2x2) {
          values ("220, 220.5", "221, 221.5");
        }
        rise_transition (delay_2x2) {
          values ("222, 222.5", "223, 223.5");
        }
        cell_fall (delay_2x2) {
          values ("224, 224.5", "225, 225.5");
        }
        fall_transition (delay_2x2) {
          values ("226, 226.5", "227, 227.5");
        }
      }
      timing () {
        related_pin : "C";
        timing_sense : non_unate;
        timing_type : combinational;
        cell_rise (delay_2x2) {
          values ("230, 230.5", "231, 231.5");
        }
        rise_transition (delay_2x2) {
          values ("232, 232.5", "233, 233.5");
        }
        cell_fall (delay_2x2) {
          values ("234, 234.5", "235, 235.5");
        }
        fall_transition (delay_2x2) {
          values ("236, 236.5", "237, 237.5");
        }
      }
    }
    pin (A) {
      direction : input;
      capacitance : 1;
    }
    pin (B) {
      direction : input;
      capacitance : 1;
    }
    pin (C) {
      direction : input;
      capacitance : 1;
    }
  }
  cell (SPLITx1) {
    pin (Y) {
      direction : output;
      timing () {
        related_pin : "A";
        timing_sense : non_unate;
        timing_type : combinational_rise;
        cell_rise (delay_2x2) {
          values ("310, 310.5", "311, 311.5");
        }
        rise_transition (delay_2x2) {
          values ("312, 312.5", "313, 313.5");
        }
      }
      timing () {
        related_pin : "A";
        timing_sense : non_unate;
        timing_type : combinational_fall;
        cell_fall (delay_2x2) {
          values ("320, 320.5", "321, 321.5");
        }
        fall_transition (delay_2x2) {
          values ("322, 322.5", "323, 323.5");
        }
      }
      timing () {
        related_pin : "B";
        timing_sense : positive_unate;
        timing_type : combinational_rise;
        cell_rise (delay_2x2) {
          values ("330, 330.5", "331, 331.5");
        }
        rise_transition (delay_2x2) {
          values ("332, 332.5", "333, 333.5");
        }
      }
      timing () {
        related_pin : "C";
        timing_sense : negative_unate;
        timing_type : combinational_fall;
        cell_fall (delay_2x2) {
          values ("340, 340.5", "341, 341.5");
        }
        fall_transition (delay_2x2) {
          values ("342, 342.5", "343, 343.5");
        }
      }
    }
    pin (A) {
      direction : input;
      capacitance : 1;
    }
    pin (B) {
      direction : input;
      capacitance : 1;
    }
    pin (C) {
      direction : input;
      capacitance : 1;
    }
  }
  cell (GATEDx1) {
    pin (GCLK) {
      direction : output;
      timing () {
        related_pin : "CLK";
        timing_sense : positive_unate;
        timing_type : combinational_fall;
        when : "(EN * !SE)";
        cell_fall (delay_2x2) {
          values ("410, 410.5", "411, 411.5");
        }
        fall_transition (delay_2x2) {
          values ("412, 412.5", "413, 413.5");
        }
      }
      timing () {
        related_pin : "CLK";
        timing_sense : positive_unate;
        timing_type : combinational_fall;
        when : "(!EN * SE)";
        cell_fall (delay_2x2) {
          values ("420, 420.5", "421, 421.5");
        }
        fall_transition (delay_2x2) {
          values ("422, 422.5", "423, 423.5");
        }
      }
      timing () {
        related_pin : "CLK";
        timing_sense : positive_unate;
        cell_rise (delay_2x2) {
          values ("430, 430.5", "431, 431.5");
        }
        rise_transition (delay_2x2) {
          values ("432, 432.5", "433, 433.5");
        }
        cell_fall (delay_2x2) {
          values ("434, 434.5", "435, 435.5");
        }
        fall_transition (delay_2x2) {
          values ("436, 436.5", "437, 437.5");
        }
      }
    }
    pin (CLK) {
      direction : input;
      capacitance : 1;
    }
    pin (EN) {
      direction : input;
      capacitance : 1;
    }
    pin (SE) {
      direction : input;
      capacitance : 1;
    }
  }
  cell (OVERLAPx1) {
    pin (GCLK) {
      direction : output;
      timing () {
        related_pin : "CLK";
        timing_sense : positive_unate;
        timing_type : combinational_fall;
        when : "EN";
        cell_fall (delay_2x2) {
          values ("510, 510.5", "511, 511.5");
        }
        fall_transition (delay_2x2) {
          values ("512, 512.5", "513, 513.5");
        }
      }
      timing () {
        related_pin : "CLK";
        timing_sense : positive_unate;
        timing_type : combinational_fall;
        when : "SE";
        cell_fall (delay_2x2) {
          values ("520, 520.5", "521, 521.5");
        }
        fall_transition (delay_2x2) {
          values ("522, 522.5", "523, 523.5");
        }
      }
    }
    pin (CLK) {
      direction : input;
      capacitance : 1;
    }
    pin (EN) {
      direction : input;
      capacitance : 1;
    }
    pin (SE) {
      direction : input;
      capacitance : 1;
    }
  }
  cell (OVERLAPREVx1) {
    pin (GCLK) {
      direction : output;
      timing () {
        related_pin : "CLK";
        timing_sense : positive_unate;
        timing_type : combinational_fall;
        when : "SE";
        cell_fall (delay_2x2) {
          values ("520, 520.5", "521, 521.5");
        }
        fall_transition (delay_2x2) {
          values ("522, 522.5", "523, 523.5");
        }
      }
      timing () {
        related_pin : "CLK";
        timing_sense : positive_unate;
        timing_type : combinational_fall;
        when : "EN";
        cell_fall (delay_2x2) {
          values ("510, 510.5", "511, 511.5");
        }
        fall_transition (delay_2x2) {
          values ("512, 512.5", "513, 513.5");
        }
      }
    }
    pin (CLK) {
      direction : input;
      capacitance : 1;
    }
    pin (EN) {
      direction : input;
      capacitance : 1;
    }
    pin (SE) {
      direction : input;
      capacitance : 1;
    }
  }
  cell (TWINx1) {
    pin (Y) {
      direction : output;
      timing () {
        related_pin : "A";
        timing_sense : positive_unate;
        timing_type : combinational;
        cell_rise (delay_2x2) {
          values ("610, 610.5", "611, 611.5");
        }
        rise_transition (delay_2x2) {
          values ("612, 612.5", "613, 613.5");
        }
        cell_fall (delay_2x2) {
          values ("614, 614.5", "615, 615.5");
        }
        fall_transition (delay_2x2) {
          values ("616, 616.5", "617, 617.5");
        }
      }
      timing () {
        related_pin : "A";
        timing_sense : positive_unate;
        timing_type : combinational;
        cell_rise (delay_2x2) {
          values ("620, 620.5", "621, 621.5");
        }
        rise_transition (delay_2x2) {
          values ("622, 622.5", "623, 623.5");
        }
        cell_fall (delay_2x2) {
          values ("624, 624.5", "625, 625.5");
        }
        fall_transition (delay_2x2) {
          values ("626, 626.5", "627, 627.5");
        }
      }
    }
    pin (A) {
      direction : input;
      capacitance : 1;
    }
  }
  cell (SHAREDx1) {
    pin (Y) {
      direction : output;
      timing () {
        related_pin : "A B";
        timing_sense : negative_unate;
        timing_type : combinational;
        cell_rise (delay_2x2) {
          values ("710, 710.5", "711, 711.5");
        }
        rise_transition (delay_2x2) {
          values ("712, 712.5", "713, 713.5");
        }
        cell_fall (delay_2x2) {
          values ("714, 714.5", "715, 715.5");
        }
        fall_transition (delay_2x2) {
          values ("716, 716.5", "717, 717.5");
        }
      }
    }
    pin (A) {
      direction : input;
      capacitance : 1;
    }
    pin (B) {
      direction : input;
      capacitance : 1;
    }
  }
  cell (NOTABLEx1) {
    pin (Y) {
      direction : output;
      timing () {
        related_pin : "A";
        timing_sense : positive_unate;
        rise_transition (delay_2x2) {
          values ("812, 812.5", "813, 813.5");
        }
        cell_fall (delay_2x2) {
          values ("814, 814.5", "815, 815.5");
        }
        fall_transition (delay_2x2) {
          values ("816, 816.5", "817, 817.5");
        }
      }
      timing () {
        related_pin : "B";
        timing_sense : positive_unate;
        cell_rise (delay_2x2) {
          values ("820, 820.5", "821, 821.5");
        }
        cell_fall (delay_2x2) {
          values ("824, 824.5", "825, 825.5");
        }
        fall_transition (delay_2x2) {
          values ("826, 826.5", "827, 827.5");
        }
      }
    }
    pin (A) {
      direction : input;
      capacitance : 1;
    }
    pin (B) {
      direction : input;
      capacitance : 1;
    }
  }
}
