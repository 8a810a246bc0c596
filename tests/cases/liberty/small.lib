/* small.lib  Three-cell library for the Liberty reader tests */
library (small) {
  time_unit : "1ns";
  capacitive_load_unit (1,pf);
  lu_table_template (delay_2x2) {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.1, 0.3");
    index_2 ("0.01, 0.03");
  }
  cell (small_inv) {
    area : 1.0;
    pin (A) {
      direction : input;
      capacitance : 0.002;
    }
    pin (Y) {
      direction : output;
      function : "!A";
      timing () {
        related_pin : "A";
        timing_sense : negative_unate;
        cell_rise (delay_2x2) {
          index_1 ("0.1, 0.3");
          index_2 ("0.01, 0.03");
          values ( \
            "0.10, 0.20", \
            "0.30, 0.40" \
          );
        }
        cell_fall (delay_2x2) {
          index_1 ("0.1, 0.3");
          index_2 ("0.01, 0.03");
          values ("0.05, 0.15", "0.25, 0.35");
        }
        rise_transition (delay_2x2) {
          index_1 ("0.1, 0.3");
          index_2 ("0.01, 0.03");
          values ("0.1, 0.2", "0.1, 0.2");
        }
        fall_transition (delay_2x2) {
          index_1 ("0.1, 0.3");
          index_2 ("0.01, 0.03");
          values ("0.1, 0.2", "0.1, 0.2");
        }
      }
    }
  }
  cell (small_xor) {
    pin (A) { direction : input; capacitance : 0.003; }
    pin (B) { direction : input; capacitance : 0.003; }
    pin (X) {
      direction : output;
      timing () {
        related_pin : "A";
        timing_sense : positive_unate;
        when : "!B";
        cell_rise (delay_2x2) { index_1 ("0.1, 0.3"); index_2 ("0.01, 0.03"); values ("1, 2", "3, 4"); }
      }
      timing () {
        related_pin : "A";
        timing_sense : non_unate;
        cell_rise (delay_2x2) { index_1 ("0.1, 0.3"); index_2 ("0.01, 0.03"); values ("5, 6", "7, 8"); }
      }
      timing () {
        related_pin : "A";
        timing_sense : negative_unate;
        when : "B";
        cell_rise (delay_2x2) { index_1 ("0.1, 0.3"); index_2 ("0.01, 0.03"); values ("9, 10", "11, 12"); }
      }
    }
  }
  cell (small_load) {
    pin (A) {
      direction : input;
      capacitance : 0.003;
      rise_capacitance : 0.0031;
      rise_capacitance_range (0.002, 0.004);
      fall_capacitance : 0.0029;
      fall_capacitance_range (0.001, 0.006);
    }
    pin (B) { direction : input; capacitance : 0.003; }
    pin (C) {
      direction : input;
      capacitance : 0.003;
      rise_capacitance : 0.0025;
      fall_capacitance : 0.0035;
    }
    pin (D) { direction : input; capacitance : 0.003; rise_capacitance_range (0.002); }
    pin (E) { direction : input; capacitance : 0.003; fall_capacitance_range (0.005, 0.0x4); }
  }
}
