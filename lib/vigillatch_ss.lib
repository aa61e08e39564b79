/* vigillatch_ss: written by vigillatch.characterise from build/extracted */
library (vigillatch_ss) {
  delay_model : table_lookup;
  capacitive_load_unit (1,pf);
  current_unit : "1uA";
  leakage_power_unit : "1pW";
  pulling_resistance_unit : "1kohm";
  time_unit : "1ns";
  voltage_unit : "1V";
  default_cell_leakage_power : 0;
  default_fanout_load : 1;
  default_inout_pin_cap : 0;
  default_input_pin_cap : 0;
  default_output_pin_cap : 0;
  input_threshold_pct_fall : 50;
  input_threshold_pct_rise : 50;
  output_threshold_pct_fall : 50;
  output_threshold_pct_rise : 50;
  slew_derate_from_library : 1;
  slew_lower_threshold_pct_fall : 20;
  slew_lower_threshold_pct_rise : 20;
  slew_upper_threshold_pct_fall : 80;
  slew_upper_threshold_pct_rise : 80;
  nom_process : 1;
  nom_temperature : 125;
  nom_voltage : 3;
  operating_conditions (vigillatch_ss) {
    process : 1;
    temperature : 125;
    voltage : 3;
  }
  default_operating_conditions : vigillatch_ss;
  lu_table_template (delay_7x7_d1) {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.02, 0.05, 0.1, 0.2, 0.4, 0.8, 1.6");
    index_2 ("0.001, 0.004, 0.01, 0.02, 0.04, 0.08, 0.16");
  }
  power_lut_template (energy_7x7_d1) {
    variable_1 : input_transition_time;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.02, 0.05, 0.1, 0.2, 0.4, 0.8, 1.6");
    index_2 ("0.001, 0.004, 0.01, 0.02, 0.04, 0.08, 0.16");
  }
  cell (vl_inv_1) {
    area : 10.8864;
    cell_leakage_power : 66.5691;
    leakage_power () {
      value : 26.2132;
      when : "!A";
    }
    leakage_power () {
      value : 106.925;
      when : "A";
    }
    pin (A) {
      direction : input;
      capacitance : 0.00577011;
      rise_capacitance : 0.00576946;
      fall_capacitance : 0.00577075;
      max_transition : 1.6;
    }
    pin (Y) {
      direction : output;
      function : "!A";
      max_capacitance : 0.16;
      timing () {
        related_pin : "A";
        timing_sense : negative_unate;
        timing_type : combinational;
        cell_rise (delay_7x7_d1) {
          index_1 ("0.02, 0.05, 0.1, 0.2, 0.4, 0.8, 1.6");
          index_2 ("0.001, 0.004, 0.01, 0.02, 0.04, 0.08, 0.16");
          values ( \
            "0.0382707, 0.0595831, 0.0993848, 0.163668, 0.290784, 0.544057, 1.05005", \
            "0.0474231, 0.0677521, 0.107462, 0.172105, 0.299652, 0.553247, 1.05944", \
            "0.0601273, 0.0846113, 0.123248, 0.187511, 0.315069, 0.568837, 1.07519", \
            "0.0781604, 0.109326, 0.157141, 0.220968, 0.347622, 0.600956, 1.10716", \
            "0.106907, 0.146928, 0.207783, 0.28778, 0.41645, 0.667891, 1.1728", \
            "0.152685, 0.205573, 0.284422, 0.386545, 0.549014, 0.807341, 1.30841", \
            "0.226889, 0.297726, 0.402585, 0.535886, 0.743875, 1.07143, 1.58908" \
          );
        }
        rise_transition (delay_7x7_d1) {
          index_1 ("0.02, 0.05, 0.1, 0.2, 0.4, 0.8, 1.6");
          index_2 ("0.001, 0.004, 0.01, 0.02, 0.04, 0.08, 0.16");
          values ( \
            "0.030342, 0.0574891, 0.111923, 0.202693, 0.384254, 0.747386, 1.47365", \
            "0.0325808, 0.0574479, 0.111933, 0.202698, 0.384256, 0.747388, 1.47366", \
            "0.0453537, 0.0650181, 0.113121, 0.202727, 0.384265, 0.747395, 1.47366", \
            "0.0602275, 0.087069, 0.1293, 0.20813, 0.384324, 0.747413, 1.47367", \
            "0.0846671, 0.116783, 0.169707, 0.242146, 0.398186, 0.747438, 1.47368", \
            "0.125535, 0.167006, 0.230786, 0.319345, 0.467601, 0.778177, 1.47368", \
            "0.192971, 0.249665, 0.332821, 0.440328, 0.619222, 0.918333, 1.53826" \
          );
        }
        cell_fall (delay_7x7_d1) {
          index_1 ("0.02, 0.05, 0.1, 0.2, 0.4, 0.8, 1.6");
          index_2 ("0.001, 0.004, 0.01, 0.02, 0.04, 0.08, 0.16");
          values ( \
            "0.0315769, 0.0466737, 0.0750963, 0.121154, 0.212339, 0.394094, 0.757254", \
            "0.0397061, 0.0545943, 0.0830446, 0.129328, 0.220758, 0.402691, 0.765959", \
            "0.0473551, 0.0677779, 0.0977875, 0.143858, 0.235262, 0.417245, 0.780561", \
            "0.0550797, 0.0827398, 0.123622, 0.174742, 0.265514, 0.447089, 0.810175", \
            "0.0619074, 0.0988767, 0.153753, 0.223139, 0.328581, 0.508871, 0.870816", \
            "0.063018, 0.112881, 0.186568, 0.279571, 0.421693, 0.635774, 0.995578", \
            "0.0482013, 0.115414, 0.214796, 0.34003, 0.530774, 0.818579, 1.25001" \
          );
        }
        fall_transition (delay_7x7_d1) {
          index_1 ("0.02, 0.05, 0.1, 0.2, 0.4, 0.8, 1.6");
          index_2 ("0.001, 0.004, 0.01, 0.02, 0.04, 0.08, 0.16");
          values ( \
            "0.0193777, 0.0377469, 0.0746295, 0.136164, 0.259264, 0.505481, 0.997926", \
            "0.0225653, 0.0383999, 0.0746468, 0.136176, 0.259268, 0.505484, 0.997928", \
            "0.0340267, 0.048743, 0.0785221, 0.13621, 0.259291, 0.505497, 0.997934", \
            "0.0509667, 0.07112, 0.101262, 0.148952, 0.26086, 0.505545, 0.997958", \
            "0.0779183, 0.104917, 0.144625, 0.196376, 0.290028, 0.510353, 0.997962", \
            "0.121483, 0.159526, 0.213259, 0.280217, 0.385943, 0.572672, 1.00964", \
            "0.193755, 0.248657, 0.32435, 0.415106, 0.551815, 0.765454, 1.13819" \
          );
        }
      }
      internal_power () {
        related_pin : "A";
        rise_power (energy_7x7_d1) {
          index_1 ("0.02, 0.05, 0.1, 0.2, 0.4, 0.8, 1.6");
          index_2 ("0.001, 0.004, 0.01, 0.02, 0.04, 0.08, 0.16");
          values ( \
            "0.0397415, 0.0413914, 0.0427241, 0.04348, 0.043955, 0.0442217, 0.0443624", \
            "0.0392934, 0.040244, 0.0415312, 0.0425771, 0.0433896, 0.0439066, 0.0441991", \
            "0.040979, 0.0409437, 0.0414065, 0.0421412, 0.0429577, 0.0436036, 0.0440166", \
            "0.0460453, 0.0449325, 0.0439118, 0.0434765, 0.0434789, 0.043742, 0.0440227", \
            "0.057688, 0.0553449, 0.0525744, 0.0500401, 0.0477978, 0.0462551, 0.045382", \
            "0.0826114, 0.0788966, 0.0738608, 0.0685601, 0.0624263, 0.056519, 0.0518403", \
            "0.134066, 0.128928, 0.121285, 0.112317, 0.100693, 0.087265, 0.0739922" \
          );
        }
        fall_power (energy_7x7_d1) {
          index_1 ("0.02, 0.05, 0.1, 0.2, 0.4, 0.8, 1.6");
          index_2 ("0.001, 0.004, 0.01, 0.02, 0.04, 0.08, 0.16");
          values ( \
            "-0.0123193, -0.0109741, -0.00986085, -0.0092284, -0.00883231, -0.00861066, -0.00849341", \
            "-0.0130214, -0.0119947, -0.0108007, -0.00990761, -0.00924289, -0.00882963, -0.00859829", \
            "-0.0116771, -0.0114435, -0.0108068, -0.0101026, -0.00944033, -0.0089632, -0.00867259", \
            "-0.00684228, -0.00770054, -0.00835322, -0.00858266, -0.00857758, -0.00848927, -0.00841705", \
            "0.00481562, 0.00273135, 0.000203041, -0.00199549, -0.00396806, -0.0055025, -0.0066085", \
            "0.0298895, 0.0266007, 0.0219012, 0.0167996, 0.0109882, 0.00539718, 0.00070309", \
            "0.0815978, 0.0771366, 0.0702069, 0.0616821, 0.0502522, 0.0371237, 0.0242182" \
          );
        }
      }
    }
  }
  cell (vl_tap_1) {
    area : 14.5152;
    cell_footprint : "tap";
    cell_leakage_power : 0;
    dont_touch : true;
    dont_use : true;
  }
  cell (vl_fill_1) {
    area : 3.6288;
    cell_footprint : "fill";
    cell_leakage_power : 0;
    dont_touch : true;
    dont_use : true;
    is_filler_cell : true;
  }
  cell (vl_fill_2) {
    area : 7.2576;
    cell_footprint : "fill";
    cell_leakage_power : 0;
    dont_touch : true;
    dont_use : true;
    is_filler_cell : true;
  }
}
