/* the Liberty comparison's small case of an etchloop cell, with round table values */
library (own_case) {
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
  cell (etchloop_hv__dand2_1) {
    area : 29.304;
    pin (A) {
      direction : input;
      capacitance : 0.002;
    }
    pin (A_N) {
      direction : input;
      capacitance : 0.002;
    }
    pin (B) {
      direction : input;
      capacitance : 0.002;
    }
    pin (B_N) {
      direction : input;
      capacitance : 0.002;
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
            "0.2, 0.4", \
            "0.3, 0.6" \
          );
        }
        cell_fall (delay_2x2) {
          index_1 ("0.1, 0.3");
          index_2 ("0.005, 0.015");
          values ( \
            "0.25, 0.45", \
            "0.35, 0.65" \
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
            "0.22, 0.42", \
            "0.32, 0.62" \
          );
        }
        cell_fall (delay_2x2) {
          index_1 ("0.1, 0.3");
          index_2 ("0.005, 0.015");
          values ( \
            "0.27, 0.47", \
            "0.37, 0.67" \
          );
        }
      }
    }
    pin (X_N) {
      direction : output;
      function : "(!(A&B))";
      timing () {
        related_pin : "A";
        timing_sense : negative_unate;
        cell_rise (delay_2x2) {
          index_1 ("0.1, 0.3");
          index_2 ("0.005, 0.015");
          values ( \
            "0.15, 0.35", \
            "0.25, 0.55" \
          );
        }
        cell_fall (delay_2x2) {
          index_1 ("0.1, 0.3");
          index_2 ("0.005, 0.015");
          values ( \
            "0.3, 0.5", \
            "0.4, 0.7" \
          );
        }
      }
      timing () {
        related_pin : "B";
        timing_sense : negative_unate;
        cell_rise (delay_2x2) {
          index_1 ("0.1, 0.3");
          index_2 ("0.005, 0.015");
          values ( \
            "0.16, 0.36", \
            "0.26, 0.56" \
          );
        }
        cell_fall (delay_2x2) {
          index_1 ("0.1, 0.3");
          index_2 ("0.005, 0.015");
          values ( \
            "0.31, 0.51", \
            "0.41, 0.71" \
          );
        }
      }
    }
  }
}
