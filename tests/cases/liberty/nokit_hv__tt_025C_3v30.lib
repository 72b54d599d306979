/* A small Liberty file written by hand for the tests of the Verilog delays.
   Its numbers are made up and its tables are 3 x 3, but it keeps the layout
   of the characteriser's tt file: units, template axes, one timing group a
   related pin, arcs from both inputs of a pair, and when groups on the XOR2.
   At 0.21 ns and 0.009 pF, the entry nearest 0.2 ns and 10 fF, each table
   holds a value of its own. */
library (nokit_hv__tt_025C_3v30) {
  delay_model : table_lookup;
  time_unit : "1ns";
  voltage_unit : "1V";
  current_unit : "1mA";
  capacitive_load_unit (1, pf);
  nom_process : 1.0;
  nom_voltage : 3.3;
  nom_temperature : 25.0;
  lu_table_template (delay_template_3x3) {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.01, 0.05, 0.21");
    index_2 ("0.004, 0.009, 0.04");
  }
  cell (etchloop_hv__inv_1) {
    area : 5.8608;
    pin (A) {
      direction : input;
      capacitance : 0.0021;
    }
    pin (Y) {
      direction : output;
      function : "!A";
      max_capacitance : 0.04;
      timing () {
        related_pin : "A";
        timing_sense : negative_unate;
        cell_rise (delay_template_3x3) { values ("0.061, 0.093, 0.231", "0.079, 0.111, 0.249", "0.134, 0.168, 0.306"); }
        cell_fall (delay_template_3x3) { values ("0.054, 0.082, 0.203", "0.071, 0.098, 0.219", "0.121, 0.152, 0.275"); }
        rise_transition (delay_template_3x3) { values ("0.048, 0.091, 0.311", "0.062, 0.101, 0.318", "0.118, 0.149, 0.342"); }
        fall_transition (delay_template_3x3) { values ("0.041, 0.077, 0.262", "0.055, 0.088, 0.27", "0.103, 0.131, 0.297"); }
      }
    }
  }
  cell (etchloop_hv__dand2_1) {
    area : 29.304;
    pin (A) { direction : input; capacitance : 0.0019; }
    pin (A_N) { direction : input; capacitance : 0.0019; }
    pin (B) { direction : input; capacitance : 0.0018; }
    pin (B_N) { direction : input; capacitance : 0.0019; }
    pin (X) {
      direction : output;
      function : "A&B";
      max_capacitance : 0.04;
      timing () {
        related_pin : "A";
        timing_sense : positive_unate;
        cell_rise (delay_template_3x3) { values ("0.231, 0.254, 0.351", "0.242, 0.266, 0.363", "0.281, 0.305, 0.404"); }
        cell_fall (delay_template_3x3) { values ("0.301, 0.327, 0.436", "0.312, 0.339, 0.448", "0.356, 0.383, 0.492"); }
        rise_transition (delay_template_3x3) { values ("0.11, 0.16, 0.39", "0.12, 0.17, 0.4", "0.15, 0.201, 0.43"); }
        fall_transition (delay_template_3x3) { values ("0.09, 0.13, 0.33", "0.1, 0.14, 0.34", "0.13, 0.171, 0.37"); }
      }
      timing () {
        related_pin : "A_N";
        timing_sense : negative_unate;
        cell_rise (delay_template_3x3) { values ("0.233, 0.256, 0.353", "0.244, 0.268, 0.365", "0.283, 0.307, 0.406"); }
        cell_fall (delay_template_3x3) { values ("0.299, 0.325, 0.434", "0.31, 0.337, 0.446", "0.354, 0.381, 0.49"); }
        rise_transition (delay_template_3x3) { values ("0.11, 0.16, 0.39", "0.12, 0.17, 0.4", "0.15, 0.202, 0.43"); }
        fall_transition (delay_template_3x3) { values ("0.09, 0.13, 0.33", "0.1, 0.14, 0.34", "0.13, 0.172, 0.37"); }
      }
      timing () {
        related_pin : "B";
        timing_sense : positive_unate;
        cell_rise (delay_template_3x3) { values ("0.244, 0.267, 0.364", "0.255, 0.279, 0.376", "0.294, 0.318, 0.417"); }
        cell_fall (delay_template_3x3) { values ("0.314, 0.34, 0.449", "0.325, 0.352, 0.461", "0.369, 0.396, 0.505"); }
        rise_transition (delay_template_3x3) { values ("0.11, 0.16, 0.39", "0.12, 0.17, 0.4", "0.15, 0.203, 0.43"); }
        fall_transition (delay_template_3x3) { values ("0.09, 0.13, 0.33", "0.1, 0.14, 0.34", "0.13, 0.173, 0.37"); }
      }
      timing () {
        related_pin : "B_N";
        timing_sense : negative_unate;
        cell_rise (delay_template_3x3) { values ("0.242, 0.265, 0.362", "0.253, 0.277, 0.374", "0.292, 0.316, 0.415"); }
        cell_fall (delay_template_3x3) { values ("0.316, 0.342, 0.451", "0.327, 0.354, 0.463", "0.371, 0.398, 0.507"); }
        rise_transition (delay_template_3x3) { values ("0.11, 0.16, 0.39", "0.12, 0.17, 0.4", "0.15, 0.204, 0.43"); }
        fall_transition (delay_template_3x3) { values ("0.09, 0.13, 0.33", "0.1, 0.14, 0.34", "0.13, 0.174, 0.37"); }
      }
    }
    pin (X_N) {
      direction : output;
      function : "!(A&B)";
      max_capacitance : 0.04;
      timing () {
        related_pin : "A";
        timing_sense : negative_unate;
        cell_rise (delay_template_3x3) { values ("0.223, 0.246, 0.343", "0.234, 0.258, 0.355", "0.273, 0.297, 0.396"); }
        cell_fall (delay_template_3x3) { values ("0.29, 0.316, 0.425", "0.301, 0.328, 0.437", "0.345, 0.372, 0.481"); }
        rise_transition (delay_template_3x3) { values ("0.11, 0.16, 0.39", "0.12, 0.17, 0.4", "0.15, 0.205, 0.43"); }
        fall_transition (delay_template_3x3) { values ("0.09, 0.13, 0.33", "0.1, 0.14, 0.34", "0.13, 0.175, 0.37"); }
      }
      timing () {
        related_pin : "A_N";
        timing_sense : positive_unate;
        cell_rise (delay_template_3x3) { values ("0.221, 0.244, 0.341", "0.232, 0.256, 0.353", "0.271, 0.295, 0.394"); }
        cell_fall (delay_template_3x3) { values ("0.292, 0.318, 0.427", "0.303, 0.33, 0.439", "0.347, 0.374, 0.483"); }
        rise_transition (delay_template_3x3) { values ("0.11, 0.16, 0.39", "0.12, 0.17, 0.4", "0.15, 0.206, 0.43"); }
        fall_transition (delay_template_3x3) { values ("0.09, 0.13, 0.33", "0.1, 0.14, 0.34", "0.13, 0.176, 0.37"); }
      }
      timing () {
        related_pin : "B";
        timing_sense : negative_unate;
        cell_rise (delay_template_3x3) { values ("0.237, 0.26, 0.357", "0.248, 0.272, 0.369", "0.287, 0.311, 0.41"); }
        cell_fall (delay_template_3x3) { values ("0.306, 0.332, 0.441", "0.317, 0.344, 0.453", "0.361, 0.388, 0.497"); }
        rise_transition (delay_template_3x3) { values ("0.11, 0.16, 0.39", "0.12, 0.17, 0.4", "0.15, 0.207, 0.43"); }
        fall_transition (delay_template_3x3) { values ("0.09, 0.13, 0.33", "0.1, 0.14, 0.34", "0.13, 0.177, 0.37"); }
      }
      timing () {
        related_pin : "B_N";
        timing_sense : positive_unate;
        cell_rise (delay_template_3x3) { values ("0.239, 0.262, 0.359", "0.25, 0.274, 0.371", "0.289, 0.313, 0.412"); }
        cell_fall (delay_template_3x3) { values ("0.304, 0.33, 0.439", "0.315, 0.342, 0.451", "0.359, 0.386, 0.495"); }
        rise_transition (delay_template_3x3) { values ("0.11, 0.16, 0.39", "0.12, 0.17, 0.4", "0.15, 0.208, 0.43"); }
        fall_transition (delay_template_3x3) { values ("0.09, 0.13, 0.33", "0.1, 0.14, 0.34", "0.13, 0.178, 0.37"); }
      }
    }
  }
  cell (etchloop_hv__dxor2_1) {
    area : 39.072;
    pin (A) { direction : input; capacitance : 0.0022; }
    pin (A_N) { direction : input; capacitance : 0.0022; }
    pin (B) { direction : input; capacitance : 0.0021; }
    pin (B_N) { direction : input; capacitance : 0.0021; }
    pin (X) {
      direction : output;
      function : "A^B";
      max_capacitance : 0.04;
      timing () {
        related_pin : "A";
        when : "!B";
        timing_sense : positive_unate;
        cell_rise (delay_template_3x3) { values ("0.258, 0.281, 0.378", "0.269, 0.293, 0.39", "0.308, 0.332, 0.431"); }
        cell_fall (delay_template_3x3) { values ("0.319, 0.345, 0.454", "0.33, 0.357, 0.466", "0.374, 0.401, 0.51"); }
        rise_transition (delay_template_3x3) { values ("0.11, 0.16, 0.39", "0.12, 0.17, 0.4", "0.15, 0.211, 0.43"); }
        fall_transition (delay_template_3x3) { values ("0.09, 0.13, 0.33", "0.1, 0.14, 0.34", "0.13, 0.181, 0.37"); }
      }
      timing () {
        related_pin : "A";
        when : "B";
        timing_sense : negative_unate;
        cell_rise (delay_template_3x3) { values ("0.253, 0.276, 0.373", "0.264, 0.288, 0.385", "0.303, 0.327, 0.426"); }
        cell_fall (delay_template_3x3) { values ("0.33, 0.356, 0.465", "0.341, 0.368, 0.477", "0.385, 0.412, 0.521"); }
        rise_transition (delay_template_3x3) { values ("0.11, 0.16, 0.39", "0.12, 0.17, 0.4", "0.15, 0.212, 0.43"); }
        fall_transition (delay_template_3x3) { values ("0.09, 0.13, 0.33", "0.1, 0.14, 0.34", "0.13, 0.182, 0.37"); }
      }
      timing () {
        related_pin : "A_N";
        when : "!B";
        timing_sense : negative_unate;
        cell_rise (delay_template_3x3) { values ("0.26, 0.283, 0.38", "0.271, 0.295, 0.392", "0.31, 0.334, 0.433"); }
        cell_fall (delay_template_3x3) { values ("0.317, 0.343, 0.452", "0.328, 0.355, 0.464", "0.372, 0.399, 0.508"); }
        rise_transition (delay_template_3x3) { values ("0.11, 0.16, 0.39", "0.12, 0.17, 0.4", "0.15, 0.213, 0.43"); }
        fall_transition (delay_template_3x3) { values ("0.09, 0.13, 0.33", "0.1, 0.14, 0.34", "0.13, 0.183, 0.37"); }
      }
      timing () {
        related_pin : "A_N";
        when : "B";
        timing_sense : positive_unate;
        cell_rise (delay_template_3x3) { values ("0.251, 0.274, 0.371", "0.262, 0.286, 0.383", "0.301, 0.325, 0.424"); }
        cell_fall (delay_template_3x3) { values ("0.332, 0.358, 0.467", "0.343, 0.37, 0.479", "0.387, 0.414, 0.523"); }
        rise_transition (delay_template_3x3) { values ("0.11, 0.16, 0.39", "0.12, 0.17, 0.4", "0.15, 0.214, 0.43"); }
        fall_transition (delay_template_3x3) { values ("0.09, 0.13, 0.33", "0.1, 0.14, 0.34", "0.13, 0.184, 0.37"); }
      }
      timing () {
        related_pin : "B";
        when : "!A";
        timing_sense : positive_unate;
        cell_rise (delay_template_3x3) { values ("0.267, 0.29, 0.387", "0.278, 0.302, 0.399", "0.317, 0.341, 0.44"); }
        cell_fall (delay_template_3x3) { values ("0.336, 0.362, 0.471", "0.347, 0.374, 0.483", "0.391, 0.418, 0.527"); }
        rise_transition (delay_template_3x3) { values ("0.11, 0.16, 0.39", "0.12, 0.17, 0.4", "0.15, 0.215, 0.43"); }
        fall_transition (delay_template_3x3) { values ("0.09, 0.13, 0.33", "0.1, 0.14, 0.34", "0.13, 0.185, 0.37"); }
      }
      timing () {
        related_pin : "B";
        when : "A";
        timing_sense : negative_unate;
        cell_rise (delay_template_3x3) { values ("0.272, 0.295, 0.392", "0.283, 0.307, 0.404", "0.322, 0.346, 0.445"); }
        cell_fall (delay_template_3x3) { values ("0.338, 0.364, 0.473", "0.349, 0.376, 0.485", "0.393, 0.42, 0.529"); }
        rise_transition (delay_template_3x3) { values ("0.11, 0.16, 0.39", "0.12, 0.17, 0.4", "0.15, 0.216, 0.43"); }
        fall_transition (delay_template_3x3) { values ("0.09, 0.13, 0.33", "0.1, 0.14, 0.34", "0.13, 0.186, 0.37"); }
      }
      timing () {
        related_pin : "B_N";
        when : "!A";
        timing_sense : negative_unate;
        cell_rise (delay_template_3x3) { values ("0.269, 0.292, 0.389", "0.28, 0.304, 0.401", "0.319, 0.343, 0.442"); }
        cell_fall (delay_template_3x3) { values ("0.34, 0.366, 0.475", "0.351, 0.378, 0.487", "0.395, 0.422, 0.531"); }
        rise_transition (delay_template_3x3) { values ("0.11, 0.16, 0.39", "0.12, 0.17, 0.4", "0.15, 0.217, 0.43"); }
        fall_transition (delay_template_3x3) { values ("0.09, 0.13, 0.33", "0.1, 0.14, 0.34", "0.13, 0.187, 0.37"); }
      }
      timing () {
        related_pin : "B_N";
        when : "A";
        timing_sense : positive_unate;
        cell_rise (delay_template_3x3) { values ("0.265, 0.288, 0.385", "0.276, 0.3, 0.397", "0.315, 0.339, 0.438"); }
        cell_fall (delay_template_3x3) { values ("0.334, 0.36, 0.469", "0.345, 0.372, 0.481", "0.389, 0.416, 0.525"); }
        rise_transition (delay_template_3x3) { values ("0.11, 0.16, 0.39", "0.12, 0.17, 0.4", "0.15, 0.218, 0.43"); }
        fall_transition (delay_template_3x3) { values ("0.09, 0.13, 0.33", "0.1, 0.14, 0.34", "0.13, 0.188, 0.37"); }
      }
    }
    pin (X_N) {
      direction : output;
      function : "!(A^B)";
      max_capacitance : 0.04;
      timing () {
        related_pin : "A";
        when : "!B";
        timing_sense : negative_unate;
        cell_rise (delay_template_3x3) { values ("0.248, 0.271, 0.368", "0.259, 0.283, 0.38", "0.298, 0.322, 0.421"); }
        cell_fall (delay_template_3x3) { values ("0.313, 0.339, 0.448", "0.324, 0.351, 0.46", "0.368, 0.395, 0.504"); }
        rise_transition (delay_template_3x3) { values ("0.11, 0.16, 0.39", "0.12, 0.17, 0.4", "0.15, 0.221, 0.43"); }
        fall_transition (delay_template_3x3) { values ("0.09, 0.13, 0.33", "0.1, 0.14, 0.34", "0.13, 0.191, 0.37"); }
      }
      timing () {
        related_pin : "A";
        when : "B";
        timing_sense : positive_unate;
        cell_rise (delay_template_3x3) { values ("0.255, 0.278, 0.375", "0.266, 0.29, 0.387", "0.305, 0.329, 0.428"); }
        cell_fall (delay_template_3x3) { values ("0.309, 0.335, 0.444", "0.32, 0.347, 0.456", "0.364, 0.391, 0.5"); }
        rise_transition (delay_template_3x3) { values ("0.11, 0.16, 0.39", "0.12, 0.17, 0.4", "0.15, 0.222, 0.43"); }
        fall_transition (delay_template_3x3) { values ("0.09, 0.13, 0.33", "0.1, 0.14, 0.34", "0.13, 0.192, 0.37"); }
      }
      timing () {
        related_pin : "A_N";
        when : "!B";
        timing_sense : positive_unate;
        cell_rise (delay_template_3x3) { values ("0.25, 0.273, 0.37", "0.261, 0.285, 0.382", "0.3, 0.324, 0.423"); }
        cell_fall (delay_template_3x3) { values ("0.311, 0.337, 0.446", "0.322, 0.349, 0.458", "0.366, 0.393, 0.502"); }
        rise_transition (delay_template_3x3) { values ("0.11, 0.16, 0.39", "0.12, 0.17, 0.4", "0.15, 0.223, 0.43"); }
        fall_transition (delay_template_3x3) { values ("0.09, 0.13, 0.33", "0.1, 0.14, 0.34", "0.13, 0.193, 0.37"); }
      }
      timing () {
        related_pin : "A_N";
        when : "B";
        timing_sense : negative_unate;
        cell_rise (delay_template_3x3) { values ("0.257, 0.28, 0.377", "0.268, 0.292, 0.389", "0.307, 0.331, 0.43"); }
        cell_fall (delay_template_3x3) { values ("0.307, 0.333, 0.442", "0.318, 0.345, 0.454", "0.362, 0.389, 0.498"); }
        rise_transition (delay_template_3x3) { values ("0.11, 0.16, 0.39", "0.12, 0.17, 0.4", "0.15, 0.224, 0.43"); }
        fall_transition (delay_template_3x3) { values ("0.09, 0.13, 0.33", "0.1, 0.14, 0.34", "0.13, 0.194, 0.37"); }
      }
      timing () {
        related_pin : "B";
        when : "!A";
        timing_sense : negative_unate;
        cell_rise (delay_template_3x3) { values ("0.263, 0.286, 0.383", "0.274, 0.298, 0.395", "0.313, 0.337, 0.436"); }
        cell_fall (delay_template_3x3) { values ("0.326, 0.352, 0.461", "0.337, 0.364, 0.473", "0.381, 0.408, 0.517"); }
        rise_transition (delay_template_3x3) { values ("0.11, 0.16, 0.39", "0.12, 0.17, 0.4", "0.15, 0.225, 0.43"); }
        fall_transition (delay_template_3x3) { values ("0.09, 0.13, 0.33", "0.1, 0.14, 0.34", "0.13, 0.195, 0.37"); }
      }
      timing () {
        related_pin : "B";
        when : "A";
        timing_sense : positive_unate;
        cell_rise (delay_template_3x3) { values ("0.261, 0.284, 0.381", "0.272, 0.296, 0.393", "0.311, 0.335, 0.434"); }
        cell_fall (delay_template_3x3) { values ("0.322, 0.348, 0.457", "0.333, 0.36, 0.469", "0.377, 0.404, 0.513"); }
        rise_transition (delay_template_3x3) { values ("0.11, 0.16, 0.39", "0.12, 0.17, 0.4", "0.15, 0.226, 0.43"); }
        fall_transition (delay_template_3x3) { values ("0.09, 0.13, 0.33", "0.1, 0.14, 0.34", "0.13, 0.196, 0.37"); }
      }
      timing () {
        related_pin : "B_N";
        when : "!A";
        timing_sense : positive_unate;
        cell_rise (delay_template_3x3) { values ("0.262, 0.285, 0.382", "0.273, 0.297, 0.394", "0.312, 0.336, 0.435"); }
        cell_fall (delay_template_3x3) { values ("0.328, 0.354, 0.463", "0.339, 0.366, 0.475", "0.383, 0.41, 0.519"); }
        rise_transition (delay_template_3x3) { values ("0.11, 0.16, 0.39", "0.12, 0.17, 0.4", "0.15, 0.227, 0.43"); }
        fall_transition (delay_template_3x3) { values ("0.09, 0.13, 0.33", "0.1, 0.14, 0.34", "0.13, 0.197, 0.37"); }
      }
      timing () {
        related_pin : "B_N";
        when : "A";
        timing_sense : negative_unate;
        cell_rise (delay_template_3x3) { values ("0.264, 0.287, 0.384", "0.275, 0.299, 0.396", "0.314, 0.338, 0.437"); }
        cell_fall (delay_template_3x3) { values ("0.324, 0.35, 0.459", "0.335, 0.362, 0.471", "0.379, 0.406, 0.515"); }
        rise_transition (delay_template_3x3) { values ("0.11, 0.16, 0.39", "0.12, 0.17, 0.4", "0.15, 0.228, 0.43"); }
        fall_transition (delay_template_3x3) { values ("0.09, 0.13, 0.33", "0.1, 0.14, 0.34", "0.13, 0.198, 0.37"); }
      }
    }
  }
  cell (etchloop_hv__tie_1) {
    area : 13.6752;
    pin (HI) {
      direction : output;
      function : "1";
    }
    pin (LO) {
      direction : output;
      function : "0";
    }
  }
  cell (etchloop_hv__tap_1) {
    area : 5.8608;
  }
  cell (etchloop_hv__fill_1) {
    area : 1.9536;
  }
  cell (etchloop_hv__fill_2) {
    area : 3.9072;
  }
  cell (etchloop_hv__fill_4) {
    area : 7.8144;
  }
  cell (etchloop_hv__fill_8) {
    area : 15.6288;
  }
}
