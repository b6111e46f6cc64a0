library (datasheet_case) {
  delay_model : table_lookup;
  time_unit : "1ns";
  voltage_unit : "1V";
  current_unit : "1uA";
  leakage_power_unit : "1pW";
  capacitive_load_unit (1, pf);
  lu_table_template (delay_template_7x7) {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
    index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
  }
  power_lut_template (energy_template_7x7) {
    variable_1 : input_transition_time;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
    index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
  }
  cell (case_inv) {
    area : 14.112;
    cell_leakage_power : 12.34;
    pin (A) {
      direction : input;
      capacitance : 0.00234;
    }
    pin (Y) {
      direction : output;
      function : "!A";
      timing () {
        related_pin : "A";
        timing_sense : negative_unate;
        timing_type : combinational;
        cell_rise (delay_template_7x7) {
          values ( \
            "0.1, 0.101, 0.102, 0.103, 0.104, 0.105, 0.106", \
            "0.11, 0.111, 0.112, 0.113, 0.114, 0.115, 0.116", \
            "0.12, 0.121, 0.122, 0.123, 0.124, 0.125, 0.126", \
            "0.13, 0.131, 0.132, 0.133, 0.134, 0.135, 0.136", \
            "0.14, 0.141, 0.142, 0.143, 0.144, 0.145, 0.146", \
            "0.15, 0.151, 0.152, 0.153, 0.154, 0.155, 0.156", \
            "0.16, 0.161, 0.162, 0.163, 0.164, 0.165, 0.166" \
          );
        }
        rise_transition (delay_template_7x7) {
          values ( \
            "0.3, 0.301, 0.302, 0.303, 0.304, 0.305, 0.306", \
            "0.31, 0.311, 0.312, 0.313, 0.314, 0.315, 0.316", \
            "0.32, 0.321, 0.322, 0.323, 0.324, 0.325, 0.326", \
            "0.33, 0.331, 0.332, 0.333, 0.334, 0.335, 0.336", \
            "0.34, 0.341, 0.342, 0.343, 0.344, 0.345, 0.346", \
            "0.35, 0.351, 0.352, 0.353, 0.354, 0.355, 0.356", \
            "0.36, 0.361, 0.362, 0.363, 0.364, 0.365, 0.366" \
          );
        }
        cell_fall (delay_template_7x7) {
          values ( \
            "0.2, 0.201, 0.202, 0.203, 0.204, 0.205, 0.206", \
            "0.21, 0.211, 0.212, 0.213, 0.214, 0.215, 0.216", \
            "0.22, 0.221, 0.222, 0.223, 0.224, 0.225, 0.226", \
            "0.23, 0.231, 0.232, 0.233, 0.234, 0.235, 0.236", \
            "0.24, 0.241, 0.242, 0.243, 0.244, 0.245, 0.246", \
            "0.25, 0.251, 0.252, 0.253, 0.254, 0.255, 0.256", \
            "0.26, 0.261, 0.262, 0.263, 0.264, 0.265, 0.266" \
          );
        }
        fall_transition (delay_template_7x7) {
          values ( \
            "0.4, 0.401, 0.402, 0.403, 0.404, 0.405, 0.406", \
            "0.41, 0.411, 0.412, 0.413, 0.414, 0.415, 0.416", \
            "0.42, 0.421, 0.422, 0.423, 0.424, 0.425, 0.426", \
            "0.43, 0.431, 0.432, 0.433, 0.434, 0.435, 0.436", \
            "0.44, 0.441, 0.442, 0.443, 0.444, 0.445, 0.446", \
            "0.45, 0.451, 0.452, 0.453, 0.454, 0.455, 0.456", \
            "0.46, 0.461, 0.462, 0.463, 0.464, 0.465, 0.466" \
          );
        }
      }
      internal_power () {
        related_pin : "A";
        rise_power (energy_template_7x7) {
          values ( \
            "0.005, 0.00501, 0.00502, 0.00503, 0.00504, 0.00505, 0.00506", \
            "0.0051, 0.00511, 0.00512, 0.00513, 0.00514, 0.00515, 0.00516", \
            "0.0052, 0.00521, 0.00522, 0.00523, 0.00524, 0.00525, 0.00526", \
            "0.0053, 0.00531, 0.00532, 0.00533, 0.00534, 0.00535, 0.00536", \
            "0.0054, 0.00541, 0.00542, 0.00543, 0.00544, 0.00545, 0.00546", \
            "0.0055, 0.00551, 0.00552, 0.00553, 0.00554, 0.00555, 0.00556", \
            "0.0056, 0.00561, 0.00562, 0.00563, 0.00564, 0.00565, 0.00566" \
          );
        }
        fall_power (energy_template_7x7) {
          values ( \
            "0.006, 0.00601, 0.00602, 0.00603, 0.00604, 0.00605, 0.00606", \
            "0.0061, 0.00611, 0.00612, 0.00613, 0.00614, 0.00615, 0.00616", \
            "0.0062, 0.00621, 0.00622, 0.00623, 0.00624, 0.00625, 0.00626", \
            "0.0063, 0.00631, 0.00632, 0.00633, 0.00634, 0.00635, 0.00636", \
            "0.0064, 0.00641, 0.00642, 0.00643, 0.00644, 0.00645, 0.00646", \
            "0.0065, 0.00651, 0.00652, 0.00653, 0.00654, 0.00655, 0.00656", \
            "0.0066, 0.00661, 0.00662, 0.00663, 0.00664, 0.00665, 0.00666" \
          );
        }
      }
    }
  }
  cell (case_kit_inv) {
    area : 14.112;
    cell_leakage_power : 56.78;
    pin (IN) {
      direction : input;
      capacitance : 0.00456;
    }
    pin (OUT) {
      direction : output;
      function : "!IN";
      timing () {
        related_pin : "IN";
        timing_sense : negative_unate;
        timing_type : combinational;
        cell_rise (delay_template_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.06, 0.108, 0.18, 0.3");
          values ( \
            "0.5, 0.501, 0.502, 0.503, 0.504, 0.505, 0.506", \
            "0.51, 0.511, 0.512, 0.513, 0.514, 0.515, 0.516", \
            "0.52, 0.521, 0.522, 0.523, 0.524, 0.525, 0.526", \
            "0.53, 0.531, 0.532, 0.533, 0.534, 0.535, 0.536", \
            "0.54, 0.541, 0.542, 0.543, 0.544, 0.545, 0.546", \
            "0.55, 0.551, 0.552, 0.553, 0.554, 0.555, 0.556", \
            "0.56, 0.561, 0.562, 0.563, 0.564, 0.565, 0.566" \
          );
        }
        rise_transition (delay_template_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.06, 0.108, 0.18, 0.3");
          values ( \
            "0.7, 0.701, 0.702, 0.703, 0.704, 0.705, 0.706", \
            "0.71, 0.711, 0.712, 0.713, 0.714, 0.715, 0.716", \
            "0.72, 0.721, 0.722, 0.723, 0.724, 0.725, 0.726", \
            "0.73, 0.731, 0.732, 0.733, 0.734, 0.735, 0.736", \
            "0.74, 0.741, 0.742, 0.743, 0.744, 0.745, 0.746", \
            "0.75, 0.751, 0.752, 0.753, 0.754, 0.755, 0.756", \
            "0.76, 0.761, 0.762, 0.763, 0.764, 0.765, 0.766" \
          );
        }
        cell_fall (delay_template_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.06, 0.108, 0.18, 0.3");
          values ( \
            "0.6, 0.601, 0.602, 0.603, 0.604, 0.605, 0.606", \
            "0.61, 0.611, 0.612, 0.613, 0.614, 0.615, 0.616", \
            "0.62, 0.621, 0.622, 0.623, 0.624, 0.625, 0.626", \
            "0.63, 0.631, 0.632, 0.633, 0.634, 0.635, 0.636", \
            "0.64, 0.641, 0.642, 0.643, 0.644, 0.645, 0.646", \
            "0.65, 0.651, 0.652, 0.653, 0.654, 0.655, 0.656", \
            "0.66, 0.661, 0.662, 0.663, 0.664, 0.665, 0.666" \
          );
        }
        fall_transition (delay_template_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.06, 0.108, 0.18, 0.3");
          values ( \
            "0.8, 0.801, 0.802, 0.803, 0.804, 0.805, 0.806", \
            "0.81, 0.811, 0.812, 0.813, 0.814, 0.815, 0.816", \
            "0.82, 0.821, 0.822, 0.823, 0.824, 0.825, 0.826", \
            "0.83, 0.831, 0.832, 0.833, 0.834, 0.835, 0.836", \
            "0.84, 0.841, 0.842, 0.843, 0.844, 0.845, 0.846", \
            "0.85, 0.851, 0.852, 0.853, 0.854, 0.855, 0.856", \
            "0.86, 0.861, 0.862, 0.863, 0.864, 0.865, 0.866" \
          );
        }
      }
      internal_power () {
        related_pin : "IN";
        rise_power (energy_template_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.06, 0.108, 0.18, 0.3");
          values ( \
            "0.007, 0.00701, 0.00702, 0.00703, 0.00704, 0.00705, 0.00706", \
            "0.0071, 0.00711, 0.00712, 0.00713, 0.00714, 0.00715, 0.00716", \
            "0.0072, 0.00721, 0.00722, 0.00723, 0.00724, 0.00725, 0.00726", \
            "0.0073, 0.00731, 0.00732, 0.00733, 0.00734, 0.00735, 0.00736", \
            "0.0074, 0.00741, 0.00742, 0.00743, 0.00744, 0.00745, 0.00746", \
            "0.0075, 0.00751, 0.00752, 0.00753, 0.00754, 0.00755, 0.00756", \
            "0.0076, 0.00761, 0.00762, 0.00763, 0.00764, 0.00765, 0.00766" \
          );
        }
        fall_power (energy_template_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.06, 0.108, 0.18, 0.3");
          values ( \
            "0.008, 0.00801, 0.00802, 0.00803, 0.00804, 0.00805, 0.00806", \
            "0.0081, 0.00811, 0.00812, 0.00813, 0.00814, 0.00815, 0.00816", \
            "0.0082, 0.00821, 0.00822, 0.00823, 0.00824, 0.00825, 0.00826", \
            "0.0083, 0.00831, 0.00832, 0.00833, 0.00834, 0.00835, 0.00836", \
            "0.0084, 0.00841, 0.00842, 0.00843, 0.00844, 0.00845, 0.00846", \
            "0.0085, 0.00851, 0.00852, 0.00853, 0.00854, 0.00855, 0.00856", \
            "0.0086, 0.00861, 0.00862, 0.00863, 0.00864, 0.00865, 0.00866" \
          );
        }
      }
    }
  }
  cell (case_tap) {
    area : 5.6448;
    cell_leakage_power : 0;
  }
  cell (case_latp) {
    area : 28.2;
    pin (D) {
      direction : input;
      capacitance : 0.0021;
    }
    pin (CLK) {
      direction : input;
      clock : true;
      capacitance : 0.0031;
    }
    pin (Q) {
      direction : output;
      function : "IQ";
    }
    latch ("IQ", "IQN") {
      enable : "CLK";
      data_in : "D";
    }
  }
  cell (case_latn) {
    area : 28.2;
    pin (D) {
      direction : input;
      capacitance : 0.0021;
    }
    pin (CLKN) {
      direction : input;
      clock : true;
      capacitance : 0.0031;
    }
    pin (Q) {
      direction : output;
      function : "IQ";
    }
    latch ("IQ", "IQN") {
      enable : "!CLKN";
      data_in : "D";
    }
  }
  cell (case_latrn) {
    area : 33.9;
    pin (D) {
      direction : input;
      capacitance : 0.0021;
    }
    pin (CLK) {
      direction : input;
      clock : true;
      capacitance : 0.0031;
    }
    pin (RN) {
      direction : input;
      capacitance : 0.0041;
    }
    pin (Q) {
      direction : output;
      function : "IQ";
    }
    latch ("IQ", "IQN") {
      enable : "CLK";
      data_in : "D";
      clear : "!RN";
    }
  }
  cell (case_icg) {
    area : 39.5;
    clock_gating_integrated_cell : "latch_posedge";
    statetable ("CLK E", "IQ") {
      table : "L L : - : L, L H : - : H, H - : - : N";
    }
    pin (IQ) {
      direction : internal;
      internal_node : "IQ";
    }
    pin (CLK) {
      direction : input;
      clock : true;
      clock_gate_clock_pin : true;
      capacitance : 0.0051;
    }
    pin (E) {
      direction : input;
      clock_gate_enable_pin : true;
      capacitance : 0.0022;
    }
    pin (GCLK) {
      direction : output;
      clock_gate_out_pin : true;
      state_function : "(CLK * IQ)";
    }
  }
}
