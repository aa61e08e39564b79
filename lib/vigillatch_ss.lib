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
  lu_table_template (constraint_3x3) {
    variable_1 : constrained_pin_transition;
    variable_2 : related_pin_transition;
    index_1 ("0.02, 0.2, 1.6");
    index_2 ("0.02, 0.2, 1.6");
  }
  lu_table_template (pulse_3) {
    variable_1 : constrained_pin_transition;
    index_1 ("0.02, 0.2, 1.6");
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
  cell (vl_stbit_1) {
    area : 94.3488;
    cell_leakage_power : 452.953;
    leakage_power () {
      value : 476.063;
      when : "!BL&BL_N&!Q&!WL";
    }
    leakage_power () {
      value : 446.963;
      when : "!BL&BL_N&Q&!WL";
    }
    leakage_power () {
      value : 527.422;
      when : "BL&!BL_N&!Q&!WL";
    }
    leakage_power () {
      value : 395.604;
      when : "BL&!BL_N&Q&!WL";
    }
    leakage_power () {
      value : 476.063;
      when : "!BL&BL_N&!Q&WL";
    }
    leakage_power () {
      value : 395.604;
      when : "BL&!BL_N&Q&WL";
    }
    pin (WL) {
      direction : input;
      clock : true;
      capacitance : 0.00379972;
      rise_capacitance : 0.00379238;
      fall_capacitance : 0.00380707;
      max_transition : 1.6;
      timing () {
        related_pin : "WL";
        timing_type : min_pulse_width;
        rise_constraint (pulse_3) {
          index_1 ("0.02, 0.2, 1.6");
          values ("0.211984, 0.34894, 0.954448");
        }
      }
    }
    pin (BL) {
      direction : input;
      capacitance : 0.000787864;
      rise_capacitance : 0.00078829;
      fall_capacitance : 0.000787438;
      max_transition : 1.6;
      timing () {
        related_pin : "WL";
        timing_type : setup_falling;
        rise_constraint (constraint_3x3) {
          index_1 ("0.02, 0.2, 1.6");
          index_2 ("0.02, 0.2, 1.6");
          values ( \
            "0.211932, 0.285142, 0.748749", \
            "0.27541, 0.348875, 0.833542", \
            "0.704364, 0.804304, 1.55949" \
          );
        }
        fall_constraint (constraint_3x3) {
          index_1 ("0.02, 0.2, 1.6");
          index_2 ("0.02, 0.2, 1.6");
          values ( \
            "0.189493, 0.261117, 0.693712", \
            "0.250168, 0.32261, 0.778209", \
            "0.652286, 0.756831, 1.52558" \
          );
        }
      }
      timing () {
        related_pin : "WL";
        timing_type : hold_falling;
        rise_constraint (constraint_3x3) {
          index_1 ("0.02, 0.2, 1.6");
          index_2 ("0.02, 0.2, 1.6");
          values ( \
            "-0.184137, -0.251389, -0.688486", \
            "-0.247812, -0.314936, -0.773015", \
            "-0.681235, -0.777021, -1.50624" \
          );
        }
        fall_constraint (constraint_3x3) {
          index_1 ("0.02, 0.2, 1.6");
          index_2 ("0.02, 0.2, 1.6");
          values ( \
            "-0.181518, -0.251687, -0.675725", \
            "-0.240956, -0.311927, -0.758531", \
            "-0.635119, -0.737575, -1.49096" \
          );
        }
      }
    }
    pin (BL_N) {
      direction : input;
      capacitance : 0.000803152;
      rise_capacitance : 0.000803574;
      fall_capacitance : 0.000802729;
      max_transition : 1.6;
    }
    pin (Q) {
      direction : output;
      function : "IQ";
      max_capacitance : 0.16;
      timing () {
        related_pin : "WL";
        timing_sense : non_unate;
        timing_type : rising_edge;
        cell_rise (delay_7x7_d1) {
          index_1 ("0.02, 0.05, 0.1, 0.2, 0.4, 0.8, 1.6");
          index_2 ("0.001, 0.004, 0.01, 0.02, 0.04, 0.08, 0.16");
          values ( \
            "0.243987, 0.271349, 0.317857, 0.386408, 0.517014, 0.774287, 1.2838", \
            "0.253304, 0.280668, 0.327173, 0.395718, 0.526317, 0.783591, 1.29311", \
            "0.26986, 0.297235, 0.34373, 0.412251, 0.542823, 0.800102, 1.30964", \
            "0.306117, 0.333512, 0.379961, 0.448387, 0.578828, 0.836092, 1.34567", \
            "0.383902, 0.411068, 0.457062, 0.524991, 0.654767, 0.911607, 1.42102", \
            "0.509679, 0.539174, 0.587576, 0.656985, 0.786191, 1.04197, 1.55064", \
            "0.688293, 0.72179, 0.775422, 0.848842, 0.979156, 1.23387, 1.74099" \
          );
        }
        rise_transition (delay_7x7_d1) {
          index_1 ("0.02, 0.05, 0.1, 0.2, 0.4, 0.8, 1.6");
          index_2 ("0.001, 0.004, 0.01, 0.02, 0.04, 0.08, 0.16");
          values ( \
            "0.0758098, 0.101398, 0.149785, 0.233567, 0.410483, 0.772592, 1.49959", \
            "0.0758724, 0.10145, 0.149831, 0.233593, 0.410492, 0.772595, 1.49959", \
            "0.0760663, 0.10162, 0.149938, 0.233676, 0.410521, 0.772602, 1.4996", \
            "0.0769401, 0.102347, 0.150526, 0.233993, 0.410629, 0.772646, 1.49962", \
            "0.0792615, 0.104207, 0.152054, 0.235029, 0.411039, 0.772777, 1.49968", \
            "0.0917477, 0.116653, 0.163344, 0.24294, 0.414634, 0.77369, 1.50012", \
            "0.110356, 0.136908, 0.183873, 0.259691, 0.424229, 0.777412, 1.50161" \
          );
        }
        cell_fall (delay_7x7_d1) {
          index_1 ("0.02, 0.05, 0.1, 0.2, 0.4, 0.8, 1.6");
          index_2 ("0.001, 0.004, 0.01, 0.02, 0.04, 0.08, 0.16");
          values ( \
            "0.382424, 0.414, 0.465746, 0.53669, 0.655164, 0.859531, 1.23562", \
            "0.391811, 0.423391, 0.475138, 0.546084, 0.664556, 0.868923, 1.24502", \
            "0.408664, 0.440256, 0.492007, 0.562954, 0.681424, 0.885787, 1.26188", \
            "0.446047, 0.477636, 0.529423, 0.600361, 0.718825, 0.92318, 1.29927", \
            "0.528202, 0.559814, 0.61159, 0.682529, 0.800963, 1.00531, 1.38142", \
            "0.696394, 0.727749, 0.779177, 0.849785, 0.967933, 1.1721, 1.54811", \
            "0.947116, 0.978711, 1.02997, 1.1002, 1.21783, 1.42137, 1.7969" \
          );
        }
        fall_transition (delay_7x7_d1) {
          index_1 ("0.02, 0.05, 0.1, 0.2, 0.4, 0.8, 1.6");
          index_2 ("0.001, 0.004, 0.01, 0.02, 0.04, 0.08, 0.16");
          values ( \
            "0.0952726, 0.120172, 0.162452, 0.224673, 0.340436, 0.569122, 1.04236", \
            "0.0953065, 0.120194, 0.162461, 0.224676, 0.34044, 0.569123, 1.04236", \
            "0.0954441, 0.12025, 0.162524, 0.224712, 0.340459, 0.569133, 1.04236", \
            "0.0958387, 0.120612, 0.162712, 0.224885, 0.340531, 0.569166, 1.04236", \
            "0.0958537, 0.120609, 0.162655, 0.224757, 0.340473, 0.569141, 1.04235", \
            "0.095813, 0.120475, 0.162949, 0.225277, 0.341033, 0.569486, 1.04249", \
            "0.101688, 0.125753, 0.166855, 0.228031, 0.34273, 0.570388, 1.04286" \
          );
        }
      }
      internal_power () {
        related_pin : "WL";
        rise_power (energy_7x7_d1) {
          index_1 ("0.02, 0.05, 0.1, 0.2, 0.4, 0.8, 1.6");
          index_2 ("0.001, 0.004, 0.01, 0.02, 0.04, 0.08, 0.16");
          values ( \
            "0.235704, 0.234798, 0.234092, 0.233966, 0.234258, 0.234823, 0.235604", \
            "0.236224, 0.235314, 0.2346, 0.234464, 0.234751, 0.235317, 0.2361", \
            "0.238186, 0.237268, 0.23653, 0.236366, 0.236634, 0.237202, 0.237995", \
            "0.245607, 0.244647, 0.243818, 0.243542, 0.243724, 0.244276, 0.245095", \
            "0.271457, 0.270165, 0.268801, 0.267933, 0.26754, 0.267726, 0.268399", \
            "0.345642, 0.343724, 0.341317, 0.33923, 0.337461, 0.336441, 0.33634", \
            "0.47828, 0.475274, 0.471481, 0.467927, 0.464254, 0.461113, 0.459246" \
          );
        }
        fall_power (energy_7x7_d1) {
          index_1 ("0.02, 0.05, 0.1, 0.2, 0.4, 0.8, 1.6");
          index_2 ("0.001, 0.004, 0.01, 0.02, 0.04, 0.08, 0.16");
          values ( \
            "0.240122, 0.238332, 0.236022, 0.233992, 0.232154, 0.230796, 0.230093", \
            "0.240607, 0.238816, 0.236507, 0.234477, 0.23264, 0.231283, 0.230581", \
            "0.24266, 0.240866, 0.238559, 0.23653, 0.23469, 0.233332, 0.232631", \
            "0.250427, 0.248632, 0.246332, 0.244307, 0.242463, 0.241104, 0.240408", \
            "0.275639, 0.27386, 0.271591, 0.269587, 0.267756, 0.26642, 0.265768", \
            "0.349441, 0.34752, 0.345013, 0.342715, 0.340542, 0.338918, 0.338098", \
            "0.478663, 0.476225, 0.47304, 0.470004, 0.466964, 0.464527, 0.463115" \
          );
        }
      }
      timing () {
        related_pin : "BL";
        timing_sense : positive_unate;
        timing_type : combinational;
        cell_rise (delay_7x7_d1) {
          index_1 ("0.02, 0.05, 0.1, 0.2, 0.4, 0.8, 1.6");
          index_2 ("0.001, 0.004, 0.01, 0.02, 0.04, 0.08, 0.16");
          values ( \
            "0.243982, 0.271344, 0.317855, 0.386409, 0.517017, 0.774288, 1.2838", \
            "0.253411, 0.280783, 0.327313, 0.395889, 0.526528, 0.783793, 1.29328", \
            "0.270562, 0.297959, 0.344497, 0.413077, 0.543746, 0.801019, 1.31048", \
            "0.308543, 0.336003, 0.382494, 0.450974, 0.581622, 0.838931, 1.34842", \
            "0.392671, 0.419644, 0.465206, 0.532916, 0.66304, 0.920136, 1.42961", \
            "0.544832, 0.574535, 0.623456, 0.69322, 0.822568, 1.07842, 1.58718", \
            "0.769932, 0.804379, 0.861726, 0.945107, 1.09658, 1.36846, 1.8771" \
          );
        }
        rise_transition (delay_7x7_d1) {
          index_1 ("0.02, 0.05, 0.1, 0.2, 0.4, 0.8, 1.6");
          index_2 ("0.001, 0.004, 0.01, 0.02, 0.04, 0.08, 0.16");
          values ( \
            "0.0757934, 0.101381, 0.14977, 0.233555, 0.410478, 0.77259, 1.49959", \
            "0.0756945, 0.101271, 0.149655, 0.233457, 0.410437, 0.772577, 1.49959", \
            "0.0757427, 0.101245, 0.149582, 0.233382, 0.4104, 0.772564, 1.49958", \
            "0.076, 0.101446, 0.149669, 0.23332, 0.410365, 0.772547, 1.49957", \
            "0.0766296, 0.101603, 0.149558, 0.233116, 0.410264, 0.772502, 1.49955", \
            "0.0912735, 0.116283, 0.162789, 0.241927, 0.413321, 0.772669, 1.49954", \
            "0.111414, 0.140368, 0.195559, 0.287038, 0.464025, 0.803543, 1.50473" \
          );
        }
        cell_fall (delay_7x7_d1) {
          index_1 ("0.02, 0.05, 0.1, 0.2, 0.4, 0.8, 1.6");
          index_2 ("0.001, 0.004, 0.01, 0.02, 0.04, 0.08, 0.16");
          values ( \
            "0.379692, 0.411264, 0.463, 0.533936, 0.652407, 0.856774, 1.23286", \
            "0.387348, 0.418887, 0.470559, 0.541432, 0.659871, 0.864247, 1.24036", \
            "0.40243, 0.433913, 0.48549, 0.556246, 0.674602, 0.878963, 1.25508", \
            "0.437278, 0.468647, 0.520035, 0.590527, 0.708629, 0.912839, 1.28889", \
            "0.51139, 0.542563, 0.593548, 0.663539, 0.781007, 0.984662, 1.3603", \
            "0.638417, 0.672087, 0.726179, 0.798287, 0.916739, 1.12019, 1.49484", \
            "0.820978, 0.857607, 0.915891, 0.993135, 1.11821, 1.32876, 1.7073" \
          );
        }
        fall_transition (delay_7x7_d1) {
          index_1 ("0.02, 0.05, 0.1, 0.2, 0.4, 0.8, 1.6");
          index_2 ("0.001, 0.004, 0.01, 0.02, 0.04, 0.08, 0.16");
          values ( \
            "0.0952898, 0.120194, 0.162477, 0.2247, 0.340458, 0.569135, 1.04236", \
            "0.0954347, 0.120361, 0.162674, 0.224911, 0.340627, 0.569232, 1.0424", \
            "0.0956335, 0.120633, 0.162972, 0.225235, 0.340892, 0.569393, 1.04246", \
            "0.096209, 0.121214, 0.163588, 0.225879, 0.341481, 0.569785, 1.04262", \
            "0.0973837, 0.122522, 0.165024, 0.227464, 0.342911, 0.570785, 1.04306", \
            "0.111985, 0.13807, 0.180185, 0.240294, 0.351985, 0.575959, 1.04516", \
            "0.131467, 0.158894, 0.20271, 0.264682, 0.377589, 0.599102, 1.0586" \
          );
        }
      }
      internal_power () {
        related_pin : "BL";
        rise_power (energy_7x7_d1) {
          index_1 ("0.02, 0.05, 0.1, 0.2, 0.4, 0.8, 1.6");
          index_2 ("0.001, 0.004, 0.01, 0.02, 0.04, 0.08, 0.16");
          values ( \
            "0.235814, 0.2349, 0.234175, 0.234015, 0.234231, 0.234638, 0.235101", \
            "0.23325, 0.232358, 0.231676, 0.231564, 0.231817, 0.232229, 0.232678", \
            "0.230608, 0.229735, 0.229088, 0.229017, 0.229313, 0.229743, 0.230182", \
            "0.228905, 0.228051, 0.22741, 0.227334, 0.227659, 0.228145, 0.228616", \
            "0.233493, 0.23244, 0.231461, 0.231002, 0.231005, 0.231376, 0.231855", \
            "0.258829, 0.257005, 0.254921, 0.253286, 0.251978, 0.251306, 0.2512", \
            "0.317465, 0.314718, 0.311422, 0.308285, 0.305022, 0.302346, 0.300716" \
          );
        }
        fall_power (energy_7x7_d1) {
          index_1 ("0.02, 0.05, 0.1, 0.2, 0.4, 0.8, 1.6");
          index_2 ("0.001, 0.004, 0.01, 0.02, 0.04, 0.08, 0.16");
          values ( \
            "0.240251, 0.238449, 0.236112, 0.234039, 0.232122, 0.230609, 0.229593", \
            "0.237133, 0.235303, 0.23291, 0.230763, 0.228778, 0.227235, 0.226219", \
            "0.234013, 0.232146, 0.229673, 0.22741, 0.225298, 0.223683, 0.22265", \
            "0.232536, 0.230604, 0.227985, 0.225482, 0.223051, 0.221179, 0.220016", \
            "0.23848, 0.236366, 0.233392, 0.230345, 0.227097, 0.224382, 0.222627", \
            "0.264603, 0.262065, 0.258292, 0.254145, 0.249216, 0.244403, 0.24075", \
            "0.326012, 0.322941, 0.3182, 0.312723, 0.305755, 0.298049, 0.291181" \
          );
        }
      }
    }
    latch (IQ, IQN) {
      enable : "WL";
      data_in : "BL";
    }
  }
}
