/* written for the reader tests of the second opinions; the figures are made up, and every table is a plane in slew and load */
library (etchloop_hv__tt_025C_3v30) {
  delay_model : table_lookup;
  time_unit : "1ns";
  voltage_unit : "1V";
  current_unit : "1mA";
  leakage_power_unit : "1nW";
  capacitive_load_unit (1, pf);
  input_threshold_pct_rise : 50;
  input_threshold_pct_fall : 50;
  output_threshold_pct_rise : 50;
  output_threshold_pct_fall : 50;
  slew_lower_threshold_pct_rise : 20;
  slew_lower_threshold_pct_fall : 20;
  slew_upper_threshold_pct_rise : 80;
  slew_upper_threshold_pct_fall : 80;
  slew_derate_from_library : 1;
  nom_voltage : 3.3;
  nom_temperature : 25;
  default_max_transition : 3;
  lu_table_template (delay_template_3x3) {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.05, 0.15, 0.4");
    index_2 ("0, 0.01, 0.05");
  }
  power_lut_template (energy_template_3x3) {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.05, 0.15, 0.4");
    index_2 ("0, 0.01, 0.05");
  }
  cell (etchloop_hv__inv_1) {
    area : 5.8608;
    cell_leakage_power : 0.015;
    leakage_power () {
      when : "A";
      value : 0.011;
    }
    leakage_power () {
      when : "!A";
      value : 0.023;
    }
    pin (A) {
      direction : input;
      capacitance : 0.0037;
      max_transition : 3;
    }
    pin (Y) {
      direction : output;
      function : "(!A)";
      max_capacitance : 0.38;
      timing () {
        related_pin : "A";
        timing_sense : negative_unate;
        timing_type : combinational;
        cell_rise ("delay_template_3x3") {
          index_1 ("0.05, 0.15, 0.4");
          index_2 ("0, 0.01, 0.05");
          values ( \
          "0.065, 0.155, 0.515", \
          "0.095, 0.185, 0.545", \
          "0.17, 0.26, 0.62");
        }
        cell_fall ("delay_template_3x3") {
          index_1 ("0.05, 0.15, 0.4");
          index_2 ("0, 0.01, 0.05");
          values ( \
          "0.085, 0.157, 0.445", \
          "0.115, 0.187, 0.475", \
          "0.19, 0.262, 0.55");
        }
        rise_transition ("delay_template_3x3") {
          index_1 ("0.05, 0.15, 0.4");
          index_2 ("0, 0.01, 0.05");
          values ( \
          "0.105, 0.24, 0.78", \
          "0.115, 0.25, 0.79", \
          "0.14, 0.275, 0.815");
        }
        fall_transition ("delay_template_3x3") {
          index_1 ("0.05, 0.15, 0.4");
          index_2 ("0, 0.01, 0.05");
          values ( \
          "0.085, 0.193, 0.625", \
          "0.095, 0.203, 0.635", \
          "0.12, 0.228, 0.66");
        }
      }
      internal_power () {
        related_pin : "A";
        rise_power ("energy_template_3x3") {
          index_1 ("0.05, 0.15, 0.4");
          index_2 ("0, 0.01, 0.05");
          values ( \
          "0.0305, 0.0315, 0.0355", \
          "0.0315, 0.0325, 0.0365", \
          "0.034, 0.035, 0.039");
        }
        fall_power ("energy_template_3x3") {
          index_1 ("0.05, 0.15, 0.4");
          index_2 ("0, 0.01, 0.05");
          values ( \
          "-0.0055, -0.0055, -0.0055", \
          "-0.0045, -0.0045, -0.0045", \
          "-0.002, -0.002, -0.002");
        }
      }
    }
  }
  cell (etchloop_hv__dand2_1) {
    cell_leakage_power : 0.08;
    leakage_power () {
      when : "A&!A_N&B&!B_N";
      value : 0.07;
    }
    leakage_power () {
      when : "A&!A_N&!B&B_N";
      value : 0.08;
    }
    leakage_power () {
      when : "!A&A_N&B&!B_N";
      value : 0.09;
    }
    leakage_power () {
      when : "!A&A_N&!B&B_N";
      value : 0.1;
    }
    pin (A) {
      direction : input;
      capacitance : 0.0021;
      max_transition : 3;
    }
    pin (A_N) {
      direction : input;
      capacitance : 0.0022;
      max_transition : 3;
    }
    pin (B) {
      direction : input;
      capacitance : 0.0023;
      max_transition : 3;
    }
    pin (B_N) {
      direction : input;
      capacitance : 0.0024;
      max_transition : 3;
    }
    pin (X) {
      direction : output;
      function : "(A&B)";
      max_capacitance : 0.37;
      timing () {
        related_pin : "A";
        timing_sense : positive_unate;
        timing_type : combinational;
        cell_rise ("delay_template_3x3") {
          index_1 ("0.05, 0.15, 0.4");
          index_2 ("0, 0.01, 0.05");
          values ( \
          "0.215, 0.305, 0.665", \
          "0.245, 0.335, 0.695", \
          "0.32, 0.41, 0.77");
        }
        cell_fall ("delay_template_3x3") {
          index_1 ("0.05, 0.15, 0.4");
          index_2 ("0, 0.01, 0.05");
          values ( \
          "0.295, 0.367, 0.655", \
          "0.325, 0.397, 0.685", \
          "0.4, 0.472, 0.76");
        }
        rise_transition ("delay_template_3x3") {
          index_1 ("0.05, 0.15, 0.4");
          index_2 ("0, 0.01, 0.05");
          values ( \
          "0.105, 0.24, 0.78", \
          "0.115, 0.25, 0.79", \
          "0.14, 0.275, 0.815");
        }
        fall_transition ("delay_template_3x3") {
          index_1 ("0.05, 0.15, 0.4");
          index_2 ("0, 0.01, 0.05");
          values ( \
          "0.085, 0.193, 0.625", \
          "0.095, 0.203, 0.635", \
          "0.12, 0.228, 0.66");
        }
      }
      timing () {
        related_pin : "A_N";
        timing_sense : negative_unate;
        timing_type : combinational;
        cell_rise ("delay_template_3x3") {
          index_1 ("0.05, 0.15, 0.4");
          index_2 ("0, 0.01, 0.05");
          values ( \
          "0.215, 0.305, 0.665", \
          "0.245, 0.335, 0.695", \
          "0.32, 0.41, 0.77");
        }
        cell_fall ("delay_template_3x3") {
          index_1 ("0.05, 0.15, 0.4");
          index_2 ("0, 0.01, 0.05");
          values ( \
          "0.295, 0.367, 0.655", \
          "0.325, 0.397, 0.685", \
          "0.4, 0.472, 0.76");
        }
        rise_transition ("delay_template_3x3") {
          index_1 ("0.05, 0.15, 0.4");
          index_2 ("0, 0.01, 0.05");
          values ( \
          "0.105, 0.24, 0.78", \
          "0.115, 0.25, 0.79", \
          "0.14, 0.275, 0.815");
        }
        fall_transition ("delay_template_3x3") {
          index_1 ("0.05, 0.15, 0.4");
          index_2 ("0, 0.01, 0.05");
          values ( \
          "0.085, 0.193, 0.625", \
          "0.095, 0.203, 0.635", \
          "0.12, 0.228, 0.66");
        }
      }
      timing () {
        related_pin : "B";
        timing_sense : positive_unate;
        timing_type : combinational;
        cell_rise ("delay_template_3x3") {
          index_1 ("0.05, 0.15, 0.4");
          index_2 ("0, 0.01, 0.05");
          values ( \
          "0.225, 0.315, 0.675", \
          "0.255, 0.345, 0.705", \
          "0.33, 0.42, 0.78");
        }
        cell_fall ("delay_template_3x3") {
          index_1 ("0.05, 0.15, 0.4");
          index_2 ("0, 0.01, 0.05");
          values ( \
          "0.309, 0.381, 0.669", \
          "0.339, 0.411, 0.699", \
          "0.414, 0.486, 0.774");
        }
        rise_transition ("delay_template_3x3") {
          index_1 ("0.05, 0.15, 0.4");
          index_2 ("0, 0.01, 0.05");
          values ( \
          "0.105, 0.24, 0.78", \
          "0.115, 0.25, 0.79", \
          "0.14, 0.275, 0.815");
        }
        fall_transition ("delay_template_3x3") {
          index_1 ("0.05, 0.15, 0.4");
          index_2 ("0, 0.01, 0.05");
          values ( \
          "0.085, 0.193, 0.625", \
          "0.095, 0.203, 0.635", \
          "0.12, 0.228, 0.66");
        }
      }
    }
    pin (X_N) {
      direction : output;
      function : "(!(A&B))";
      max_capacitance : 0.36;
      timing () {
        related_pin : "A";
        timing_sense : negative_unate;
        timing_type : combinational;
        cell_rise ("delay_template_3x3") {
          index_1 ("0.05, 0.15, 0.4");
          index_2 ("0, 0.01, 0.05");
          values ( \
          "0.265, 0.355, 0.715", \
          "0.295, 0.385, 0.745", \
          "0.37, 0.46, 0.82");
        }
        cell_fall ("delay_template_3x3") {
          index_1 ("0.05, 0.15, 0.4");
          index_2 ("0, 0.01, 0.05");
          values ( \
          "0.365, 0.437, 0.725", \
          "0.395, 0.467, 0.755", \
          "0.47, 0.542, 0.83");
        }
        rise_transition ("delay_template_3x3") {
          index_1 ("0.05, 0.15, 0.4");
          index_2 ("0, 0.01, 0.05");
          values ( \
          "0.105, 0.24, 0.78", \
          "0.115, 0.25, 0.79", \
          "0.14, 0.275, 0.815");
        }
        fall_transition ("delay_template_3x3") {
          index_1 ("0.05, 0.15, 0.4");
          index_2 ("0, 0.01, 0.05");
          values ( \
          "0.085, 0.193, 0.625", \
          "0.095, 0.203, 0.635", \
          "0.12, 0.228, 0.66");
        }
      }
      timing () {
        related_pin : "A_N";
        timing_sense : positive_unate;
        timing_type : combinational;
        cell_rise ("delay_template_3x3") {
          index_1 ("0.05, 0.15, 0.4");
          index_2 ("0, 0.01, 0.05");
          values ( \
          "0.265, 0.355, 0.715", \
          "0.295, 0.385, 0.745", \
          "0.37, 0.46, 0.82");
        }
        cell_fall ("delay_template_3x3") {
          index_1 ("0.05, 0.15, 0.4");
          index_2 ("0, 0.01, 0.05");
          values ( \
          "0.365, 0.437, 0.725", \
          "0.395, 0.467, 0.755", \
          "0.47, 0.542, 0.83");
        }
        rise_transition ("delay_template_3x3") {
          index_1 ("0.05, 0.15, 0.4");
          index_2 ("0, 0.01, 0.05");
          values ( \
          "0.105, 0.24, 0.78", \
          "0.115, 0.25, 0.79", \
          "0.14, 0.275, 0.815");
        }
        fall_transition ("delay_template_3x3") {
          index_1 ("0.05, 0.15, 0.4");
          index_2 ("0, 0.01, 0.05");
          values ( \
          "0.085, 0.193, 0.625", \
          "0.095, 0.203, 0.635", \
          "0.12, 0.228, 0.66");
        }
      }
      timing () {
        related_pin : "B";
        timing_sense : negative_unate;
        timing_type : combinational;
        cell_rise ("delay_template_3x3") {
          index_1 ("0.05, 0.15, 0.4");
          index_2 ("0, 0.01, 0.05");
          values ( \
          "0.275, 0.365, 0.725", \
          "0.305, 0.395, 0.755", \
          "0.38, 0.47, 0.83");
        }
        cell_fall ("delay_template_3x3") {
          index_1 ("0.05, 0.15, 0.4");
          index_2 ("0, 0.01, 0.05");
          values ( \
          "0.379, 0.451, 0.739", \
          "0.409, 0.481, 0.769", \
          "0.484, 0.556, 0.844");
        }
        rise_transition ("delay_template_3x3") {
          index_1 ("0.05, 0.15, 0.4");
          index_2 ("0, 0.01, 0.05");
          values ( \
          "0.105, 0.24, 0.78", \
          "0.115, 0.25, 0.79", \
          "0.14, 0.275, 0.815");
        }
        fall_transition ("delay_template_3x3") {
          index_1 ("0.05, 0.15, 0.4");
          index_2 ("0, 0.01, 0.05");
          values ( \
          "0.085, 0.193, 0.625", \
          "0.095, 0.203, 0.635", \
          "0.12, 0.228, 0.66");
        }
      }
    }
  }
  cell (etchloop_hv__dxor2_1) {
    cell_leakage_power : 0.08;
    leakage_power () {
      when : "A&!A_N&B&!B_N";
      value : 0.07;
    }
    leakage_power () {
      when : "A&!A_N&!B&B_N";
      value : 0.08;
    }
    leakage_power () {
      when : "!A&A_N&B&!B_N";
      value : 0.09;
    }
    leakage_power () {
      when : "!A&A_N&!B&B_N";
      value : 0.1;
    }
    pin (A) {
      direction : input;
      capacitance : 0.0021;
      max_transition : 3;
    }
    pin (A_N) {
      direction : input;
      capacitance : 0.0022;
      max_transition : 3;
    }
    pin (B) {
      direction : input;
      capacitance : 0.0023;
      max_transition : 3;
    }
    pin (B_N) {
      direction : input;
      capacitance : 0.0024;
      max_transition : 3;
    }
    pin (X) {
      direction : output;
      function : "(A^B)";
      max_capacitance : 0.37;
      timing () {
        related_pin : "A";
        timing_sense : positive_unate;
        timing_type : combinational;
        when : "!B";
        cell_rise ("delay_template_3x3") {
          index_1 ("0.05, 0.15, 0.4");
          index_2 ("0, 0.01, 0.05");
          values ( \
          "0.315, 0.405, 0.765", \
          "0.345, 0.435, 0.795", \
          "0.42, 0.51, 0.87");
        }
        cell_fall ("delay_template_3x3") {
          index_1 ("0.05, 0.15, 0.4");
          index_2 ("0, 0.01, 0.05");
          values ( \
          "0.435, 0.507, 0.795", \
          "0.465, 0.537, 0.825", \
          "0.54, 0.612, 0.9");
        }
        rise_transition ("delay_template_3x3") {
          index_1 ("0.05, 0.15, 0.4");
          index_2 ("0, 0.01, 0.05");
          values ( \
          "0.105, 0.24, 0.78", \
          "0.115, 0.25, 0.79", \
          "0.14, 0.275, 0.815");
        }
        fall_transition ("delay_template_3x3") {
          index_1 ("0.05, 0.15, 0.4");
          index_2 ("0, 0.01, 0.05");
          values ( \
          "0.085, 0.193, 0.625", \
          "0.095, 0.203, 0.635", \
          "0.12, 0.228, 0.66");
        }
      }
      timing () {
        related_pin : "A";
        timing_sense : negative_unate;
        timing_type : combinational;
        when : "B";
        cell_rise ("delay_template_3x3") {
          index_1 ("0.05, 0.15, 0.4");
          index_2 ("0, 0.01, 0.05");
          values ( \
          "0.325, 0.415, 0.775", \
          "0.355, 0.445, 0.805", \
          "0.43, 0.52, 0.88");
        }
        cell_fall ("delay_template_3x3") {
          index_1 ("0.05, 0.15, 0.4");
          index_2 ("0, 0.01, 0.05");
          values ( \
          "0.449, 0.521, 0.809", \
          "0.479, 0.551, 0.839", \
          "0.554, 0.626, 0.914");
        }
        rise_transition ("delay_template_3x3") {
          index_1 ("0.05, 0.15, 0.4");
          index_2 ("0, 0.01, 0.05");
          values ( \
          "0.105, 0.24, 0.78", \
          "0.115, 0.25, 0.79", \
          "0.14, 0.275, 0.815");
        }
        fall_transition ("delay_template_3x3") {
          index_1 ("0.05, 0.15, 0.4");
          index_2 ("0, 0.01, 0.05");
          values ( \
          "0.085, 0.193, 0.625", \
          "0.095, 0.203, 0.635", \
          "0.12, 0.228, 0.66");
        }
      }
    }
    pin (X_N) {
      direction : output;
      function : "(!(A^B))";
      max_capacitance : 0.36;
      timing () {
        related_pin : "A";
        timing_sense : negative_unate;
        timing_type : combinational;
        when : "!B";
        cell_rise ("delay_template_3x3") {
          index_1 ("0.05, 0.15, 0.4");
          index_2 ("0, 0.01, 0.05");
          values ( \
          "0.365, 0.455, 0.815", \
          "0.395, 0.485, 0.845", \
          "0.47, 0.56, 0.92");
        }
        cell_fall ("delay_template_3x3") {
          index_1 ("0.05, 0.15, 0.4");
          index_2 ("0, 0.01, 0.05");
          values ( \
          "0.505, 0.577, 0.865", \
          "0.535, 0.607, 0.895", \
          "0.61, 0.682, 0.97");
        }
        rise_transition ("delay_template_3x3") {
          index_1 ("0.05, 0.15, 0.4");
          index_2 ("0, 0.01, 0.05");
          values ( \
          "0.105, 0.24, 0.78", \
          "0.115, 0.25, 0.79", \
          "0.14, 0.275, 0.815");
        }
        fall_transition ("delay_template_3x3") {
          index_1 ("0.05, 0.15, 0.4");
          index_2 ("0, 0.01, 0.05");
          values ( \
          "0.085, 0.193, 0.625", \
          "0.095, 0.203, 0.635", \
          "0.12, 0.228, 0.66");
        }
      }
      timing () {
        related_pin : "A";
        timing_sense : positive_unate;
        timing_type : combinational;
        when : "B";
        cell_rise ("delay_template_3x3") {
          index_1 ("0.05, 0.15, 0.4");
          index_2 ("0, 0.01, 0.05");
          values ( \
          "0.375, 0.465, 0.825", \
          "0.405, 0.495, 0.855", \
          "0.48, 0.57, 0.93");
        }
        cell_fall ("delay_template_3x3") {
          index_1 ("0.05, 0.15, 0.4");
          index_2 ("0, 0.01, 0.05");
          values ( \
          "0.519, 0.591, 0.879", \
          "0.549, 0.621, 0.909", \
          "0.624, 0.696, 0.984");
        }
        rise_transition ("delay_template_3x3") {
          index_1 ("0.05, 0.15, 0.4");
          index_2 ("0, 0.01, 0.05");
          values ( \
          "0.105, 0.24, 0.78", \
          "0.115, 0.25, 0.79", \
          "0.14, 0.275, 0.815");
        }
        fall_transition ("delay_template_3x3") {
          index_1 ("0.05, 0.15, 0.4");
          index_2 ("0, 0.01, 0.05");
          values ( \
          "0.085, 0.193, 0.625", \
          "0.095, 0.203, 0.635", \
          "0.12, 0.228, 0.66");
        }
      }
    }
  }
}
