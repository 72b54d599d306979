/* the Liberty comparison's small case of two kit cells, with round table values; the template of nand2_1 gives the load first */
library (kit_case) {
  time_unit : "1ns";
  voltage_unit : "1V";
  capacitive_load_unit (1, pf);
  nom_voltage : 3.3;
  nom_temperature : 25.0;
  lu_table_template (delay_2x2) {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.1, 0.3");
    index_2 ("0.005, 0.015");
  }
  lu_table_template (load_first_2x2) {
    variable_1 : total_output_net_capacitance;
    variable_2 : input_net_transition;
    index_1 ("0.005, 0.015");
    index_2 ("0.1, 0.3");
  }
  cell (sky130_fd_sc_hvl__and2_1) {
    area : 13.6752;
    pin (A) {
      direction : input;
      capacitance : 0.0023;
    }
    pin (B) {
      direction : input;
      capacitance : 0.0023;
    }
    pin (X) {
      direction : output;
      function : "(A&B)";
      timing () {
        related_pin : "A";
        timing_sense : positive_unate;
        cell_rise (delay_2x2) {
          index_1 ("0.1, 0.3");
          index_2 ("0.005, 0.015");
          values ( \
            "0.1, 0.3", \
            "0.2, 0.5" \
          );
        }
        cell_fall (delay_2x2) {
          index_1 ("0.1, 0.3");
          index_2 ("0.005, 0.015");
          values ( \
            "0.12, 0.32", \
            "0.22, 0.52" \
          );
        }
      }
      timing () {
        related_pin : "B";
        timing_sense : positive_unate;
        cell_rise (delay_2x2) {
          index_1 ("0.1, 0.3");
          index_2 ("0.005, 0.015");
          values ( \
            "0.11, 0.31", \
            "0.21, 0.51" \
          );
        }
        cell_fall (delay_2x2) {
          index_1 ("0.1, 0.3");
          index_2 ("0.005, 0.015");
          values ( \
            "0.13, 0.33", \
            "0.23, 0.53" \
          );
        }
      }
    }
  }
  cell (sky130_fd_sc_hvl__nand2_1) {
    area : 9.768;
    pin (A) {
      direction : input;
      capacitance : 0.0047;
    }
    pin (B) {
      direction : input;
      capacitance : 0.0047;
    }
    pin (Y) {
      direction : output;
      function : "(!A) | (!B)";
      timing () {
        related_pin : "A";
        timing_sense : negative_unate;
        cell_rise (load_first_2x2) {
          index_1 ("0.005, 0.015");
          index_2 ("0.1, 0.3");
          values ( \
            "0.05, 0.15", \
            "0.25, 0.35" \
          );
        }
        cell_fall (load_first_2x2) {
          index_1 ("0.005, 0.015");
          index_2 ("0.1, 0.3");
          values ( \
            "0.06, 0.16", \
            "0.26, 0.36" \
          );
        }
      }
      timing () {
        related_pin : "B";
        timing_sense : negative_unate;
        cell_rise (load_first_2x2) {
          index_1 ("0.005, 0.015");
          index_2 ("0.1, 0.3");
          values ( \
            "0.07, 0.17", \
            "0.27, 0.37" \
          );
        }
        cell_fall (load_first_2x2) {
          index_1 ("0.005, 0.015");
          index_2 ("0.1, 0.3");
          values ( \
            "0.08, 0.18", \
            "0.28, 0.38" \
          );
        }
      }
    }
  }
}
