/* Hand-written delay tables for tests/test_inv_1_compare.py; inv_garbled has a letter O in one number. */
library (tiny) {
  time_unit : "1ns";
  capacitive_load_unit (1,pf);
  lu_table_template (delay_2x3) {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.1, 0.3");
    index_2 ("0.01, 0.02, 0.04");
  }
  lu_table_template (delay_swapped) {
    variable_1 : total_output_net_capacitance;
    variable_2 : input_net_transition;
    index_1 ("0.01, 0.02, 0.04");
    index_2 ("0.1, 0.3");
  }
  cell (inv_a) {
    area : 4;
    pin (A) {
      direction : input;
    }
    pin (Y) {
      direction : output;
      function : "!A";
      timing () {
        related_pin : "A";
        timing_sense : negative_unate;
        cell_rise (delay_2x3) {
          index_1 ("0.1, 0.3");
          index_2 ("0.01, 0.02, 0.04");
          values ( \
            "1.0, 2.0, 4.0", \
            "3.0, 5.0, 9.0" \
          );
        }
        cell_fall (delay_2x3) {
          values ( \
            "0.5, 1.0, 2.0", \
            "1.5, 2.5, 4.5" \
          );
        }
      }
    }
  }
  cell (inv_no_fall) {
    area : 4;
    pin (Y) {
      direction : output;
      timing () {
        related_pin : "A";
        cell_rise (delay_2x3) {
          values ("1.0, 2.0, 4.0", "3.0, 5.0, 9.0");
        }
      }
    }
  }
  cell (inv_garbled) {
    area : 4;
    pin (Y) {
      direction : output;
      timing () {
        related_pin : "A";
        cell_rise (delay_2x3) {
          values ("1.0, 2.0, 4.0", "3.0, 5.O, 9.0");
        }
        cell_fall (delay_2x3) {
          values ("0.5, 1.0, 2.0", "1.5, 2.5, 4.5");
        }
      }
    }
  }
  cell (inv_swapped) {
    area : 4;
    pin (Y) {
      direction : output;
      timing () {
        related_pin : "A";
        cell_rise (delay_swapped) {
          values ("1.0, 3.0", "2.0, 5.0", "4.0, 9.0");
        }
        cell_fall (delay_swapped) {
          values ("0.5, 1.5", "1.0, 2.5", "2.0, 4.5");
        }
      }
    }
  }
}
