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
      capacitance : 0.00336998;
      rise_capacitance : 0.00336275;
      fall_capacitance : 0.00337722;
      max_transition : 1.6;
      timing () {
        related_pin : "WL";
        timing_type : min_pulse_width;
        rise_constraint (pulse_3) {
          index_1 ("0.02, 0.2, 1.6");
          values ("0.209478, 0.347214, 0.952435");
        }
      }
    }
    pin (BL) {
      direction : input;
      capacitance : 0.000843769;
      rise_capacitance : 0.000844193;
      fall_capacitance : 0.000843344;
      max_transition : 1.6;
      timing () {
        related_pin : "WL";
        timing_type : setup_falling;
        rise_constraint (constraint_3x3) {
          index_1 ("0.02, 0.2, 1.6");
          index_2 ("0.02, 0.2, 1.6");
          values ( \
            "0.209528, 0.283621, 0.74727", \
            "0.272977, 0.34717, 0.832285", \
            "0.698742, 0.80116, 1.55903" \
          );
        }
        fall_constraint (constraint_3x3) {
          index_1 ("0.02, 0.2, 1.6");
          index_2 ("0.02, 0.2, 1.6");
          values ( \
            "0.190561, 0.261725, 0.69312", \
            "0.251385, 0.322951, 0.777266", \
            "0.654949, 0.757774, 1.52604" \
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
            "-0.184922, -0.251687, -0.688196", \
            "-0.248707, -0.314936, -0.772706", \
            "-0.679495, -0.776404, -1.50624" \
          );
        }
        fall_constraint (constraint_3x3) {
          index_1 ("0.02, 0.2, 1.6");
          index_2 ("0.02, 0.2, 1.6");
          values ( \
            "-0.182566, -0.252284, -0.675145", \
            "-0.242148, -0.312261, -0.757606", \
            "-0.637729, -0.7385, -1.49141" \
          );
        }
      }
    }
    pin (BL_N) {
      direction : input;
      capacitance : 0.000826685;
      rise_capacitance : 0.000827114;
      fall_capacitance : 0.000826256;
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
            "0.244468, 0.271648, 0.318, 0.386481, 0.517101, 0.77438, 1.28388", \
            "0.253807, 0.28099, 0.327339, 0.395813, 0.526425, 0.783705, 1.29321", \
            "0.270396, 0.29759, 0.343928, 0.412379, 0.542964, 0.800249, 1.30977", \
            "0.306694, 0.333909, 0.380205, 0.448562, 0.579015, 0.836283, 1.34584", \
            "0.384419, 0.411421, 0.457287, 0.525165, 0.654962, 0.911809, 1.4212", \
            "0.510197, 0.539485, 0.587716, 0.657036, 0.78625, 1.04206, 1.55071", \
            "0.688873, 0.722103, 0.775514, 0.848798, 0.979077, 1.23381, 1.74091" \
          );
        }
        rise_transition (delay_7x7_d1) {
          index_1 ("0.02, 0.05, 0.1, 0.2, 0.4, 0.8, 1.6");
          index_2 ("0.001, 0.004, 0.01, 0.02, 0.04, 0.08, 0.16");
          values ( \
            "0.076772, 0.102264, 0.150656, 0.234533, 0.411524, 0.773612, 1.50057", \
            "0.0768424, 0.102315, 0.150697, 0.234557, 0.411532, 0.773613, 1.50057", \
            "0.0770367, 0.102498, 0.150812, 0.234639, 0.411559, 0.773624, 1.50058", \
            "0.0778356, 0.103188, 0.151389, 0.234947, 0.411661, 0.773666, 1.5006", \
            "0.0802639, 0.105119, 0.15294, 0.236008, 0.41208, 0.773806, 1.50066", \
            "0.0927331, 0.117514, 0.164209, 0.243864, 0.415666, 0.774746, 1.50111", \
            "0.111383, 0.137848, 0.184724, 0.260556, 0.425218, 0.778425, 1.50258" \
          );
        }
        cell_fall (delay_7x7_d1) {
          index_1 ("0.02, 0.05, 0.1, 0.2, 0.4, 0.8, 1.6");
          index_2 ("0.001, 0.004, 0.01, 0.02, 0.04, 0.08, 0.16");
          values ( \
            "0.380625, 0.411957, 0.463457, 0.534199, 0.652469, 0.856664, 1.23266", \
            "0.390106, 0.42144, 0.472941, 0.543684, 0.661953, 0.866148, 1.24214", \
            "0.407106, 0.438445, 0.489956, 0.560698, 0.678963, 0.883155, 1.25915", \
            "0.444697, 0.476049, 0.52759, 0.598336, 0.716595, 0.920778, 1.29677", \
            "0.527142, 0.558554, 0.610069, 0.680794, 0.799023, 1.0032, 1.37921", \
            "0.695497, 0.726593, 0.777756, 0.848151, 0.966095, 1.17009, 1.546", \
            "0.94507, 0.976384, 1.02739, 1.09744, 1.21493, 1.41835, 1.79382" \
          );
        }
        fall_transition (delay_7x7_d1) {
          index_1 ("0.02, 0.05, 0.1, 0.2, 0.4, 0.8, 1.6");
          index_2 ("0.001, 0.004, 0.01, 0.02, 0.04, 0.08, 0.16");
          values ( \
            "0.0960207, 0.120743, 0.162878, 0.225015, 0.340753, 0.569497, 1.04287", \
            "0.0960569, 0.120769, 0.162889, 0.225022, 0.340757, 0.569499, 1.04287", \
            "0.0961379, 0.120864, 0.162928, 0.225061, 0.340776, 0.569507, 1.04287", \
            "0.0965859, 0.121155, 0.163152, 0.225179, 0.340849, 0.569552, 1.04288", \
            "0.0965083, 0.121124, 0.163083, 0.225086, 0.340746, 0.5695, 1.04286", \
            "0.0966238, 0.121113, 0.163438, 0.225694, 0.341371, 0.569891, 1.04301", \
            "0.102541, 0.126306, 0.167312, 0.228499, 0.343177, 0.570898, 1.0434" \
          );
        }
      }
      internal_power () {
        related_pin : "WL";
        rise_power (energy_7x7_d1) {
          index_1 ("0.02, 0.05, 0.1, 0.2, 0.4, 0.8, 1.6");
          index_2 ("0.001, 0.004, 0.01, 0.02, 0.04, 0.08, 0.16");
          values ( \
            "0.235043, 0.234155, 0.233462, 0.233337, 0.233628, 0.234196, 0.234982", \
            "0.235581, 0.23469, 0.233989, 0.233856, 0.234141, 0.234709, 0.235498", \
            "0.237582, 0.236681, 0.235958, 0.235797, 0.236063, 0.236632, 0.23743", \
            "0.245093, 0.244149, 0.243334, 0.243061, 0.24324, 0.243791, 0.244614", \
            "0.2711, 0.269826, 0.268479, 0.26762, 0.267228, 0.267413, 0.268087", \
            "0.345579, 0.343687, 0.341303, 0.339232, 0.337471, 0.336455, 0.336356", \
            "0.478251, 0.475282, 0.471521, 0.46799, 0.464333, 0.461203, 0.459342" \
          );
        }
        fall_power (energy_7x7_d1) {
          index_1 ("0.02, 0.05, 0.1, 0.2, 0.4, 0.8, 1.6");
          index_2 ("0.001, 0.004, 0.01, 0.02, 0.04, 0.08, 0.16");
          values ( \
            "0.241694, 0.239938, 0.237676, 0.235689, 0.233889, 0.232555, 0.231855", \
            "0.242288, 0.240531, 0.238269, 0.236283, 0.234482, 0.233148, 0.232449", \
            "0.2445, 0.24274, 0.24048, 0.238494, 0.236692, 0.235357, 0.234659", \
            "0.252527, 0.250767, 0.248514, 0.246531, 0.244725, 0.24339, 0.242699", \
            "0.278145, 0.276401, 0.274179, 0.272216, 0.270422, 0.269113, 0.268468", \
            "0.352443, 0.350549, 0.348077, 0.345808, 0.343659, 0.342054, 0.341235", \
            "0.481315, 0.478912, 0.475767, 0.472766, 0.469757, 0.467344, 0.465939" \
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
            "0.244766, 0.271949, 0.318308, 0.386797, 0.517425, 0.7747, 1.28419", \
            "0.25419, 0.281386, 0.327763, 0.396276, 0.526935, 0.784204, 1.29367", \
            "0.271337, 0.298558, 0.344944, 0.413462, 0.544152, 0.80143, 1.31088", \
            "0.309314, 0.336598, 0.382935, 0.451355, 0.582025, 0.83934, 1.34881", \
            "0.393417, 0.420212, 0.465625, 0.533282, 0.663429, 0.920533, 1.42999", \
            "0.54561, 0.575096, 0.623845, 0.693533, 0.822895, 1.07876, 1.5875", \
            "0.770729, 0.804917, 0.862077, 0.945375, 1.09682, 1.36865, 1.87728" \
          );
        }
        rise_transition (delay_7x7_d1) {
          index_1 ("0.02, 0.05, 0.1, 0.2, 0.4, 0.8, 1.6");
          index_2 ("0.001, 0.004, 0.01, 0.02, 0.04, 0.08, 0.16");
          values ( \
            "0.0767249, 0.102214, 0.150609, 0.234497, 0.41151, 0.773607, 1.50057", \
            "0.0766328, 0.102114, 0.150493, 0.234402, 0.411471, 0.773593, 1.50056", \
            "0.0766774, 0.102095, 0.150443, 0.234327, 0.41143, 0.773583, 1.50056", \
            "0.0770078, 0.10233, 0.15048, 0.234292, 0.411408, 0.773563, 1.50055", \
            "0.0775931, 0.10245, 0.150395, 0.234069, 0.411293, 0.773523, 1.50053", \
            "0.0921039, 0.117182, 0.163637, 0.242885, 0.414349, 0.773683, 1.50053", \
            "0.112415, 0.141318, 0.196538, 0.288084, 0.465048, 0.804546, 1.50572" \
          );
        }
        cell_fall (delay_7x7_d1) {
          index_1 ("0.02, 0.05, 0.1, 0.2, 0.4, 0.8, 1.6");
          index_2 ("0.001, 0.004, 0.01, 0.02, 0.04, 0.08, 0.16");
          values ( \
            "0.379898, 0.411219, 0.462701, 0.533427, 0.651691, 0.855888, 1.23188", \
            "0.38755, 0.418839, 0.470258, 0.540921, 0.659154, 0.863361, 1.23938", \
            "0.402628, 0.433862, 0.485185, 0.555732, 0.673885, 0.878078, 1.2541", \
            "0.437481, 0.468591, 0.519723, 0.59001, 0.70791, 0.911954, 1.28791", \
            "0.51154, 0.542455, 0.59318, 0.662961, 0.780228, 0.983718, 1.35926", \
            "0.638386, 0.67178, 0.72562, 0.797531, 0.915803, 1.1191, 1.49367", \
            "0.820432, 0.856765, 0.914759, 0.991779, 1.11665, 1.32707, 1.70558" \
          );
        }
        fall_transition (delay_7x7_d1) {
          index_1 ("0.02, 0.05, 0.1, 0.2, 0.4, 0.8, 1.6");
          index_2 ("0.001, 0.004, 0.01, 0.02, 0.04, 0.08, 0.16");
          values ( \
            "0.0960554, 0.120786, 0.162932, 0.22507, 0.340797, 0.569523, 1.04288", \
            "0.0962012, 0.120952, 0.163127, 0.225279, 0.340965, 0.569619, 1.04291", \
            "0.0963951, 0.121219, 0.163423, 0.225599, 0.341223, 0.569779, 1.04297", \
            "0.0969309, 0.121809, 0.164021, 0.22622, 0.341822, 0.570163, 1.04313", \
            "0.0981502, 0.123101, 0.165463, 0.227816, 0.343242, 0.571154, 1.04356", \
            "0.112902, 0.138772, 0.180746, 0.24076, 0.352381, 0.576371, 1.04567", \
            "0.132488, 0.159555, 0.203271, 0.265132, 0.378006, 0.599553, 1.05918" \
          );
        }
      }
      internal_power () {
        related_pin : "BL";
        rise_power (energy_7x7_d1) {
          index_1 ("0.02, 0.05, 0.1, 0.2, 0.4, 0.8, 1.6");
          index_2 ("0.001, 0.004, 0.01, 0.02, 0.04, 0.08, 0.16");
          values ( \
            "0.234426, 0.233534, 0.232833, 0.232685, 0.232906, 0.233315, 0.233779", \
            "0.231878, 0.231008, 0.230349, 0.230248, 0.230506, 0.23092, 0.23137", \
            "0.22925, 0.2284, 0.227775, 0.227715, 0.228015, 0.228446, 0.228886", \
            "0.22756, 0.226727, 0.226107, 0.226042, 0.226371, 0.226859, 0.22733", \
            "0.232165, 0.231134, 0.230175, 0.229729, 0.229737, 0.230111, 0.23059", \
            "0.257504, 0.255711, 0.253657, 0.252039, 0.250742, 0.250075, 0.249971", \
            "0.316098, 0.313396, 0.310138, 0.307025, 0.303778, 0.301114, 0.29949" \
          );
        }
        fall_power (energy_7x7_d1) {
          index_1 ("0.02, 0.05, 0.1, 0.2, 0.4, 0.8, 1.6");
          index_2 ("0.001, 0.004, 0.01, 0.02, 0.04, 0.08, 0.16");
          values ( \
            "0.240893, 0.239121, 0.236825, 0.234786, 0.232898, 0.231407, 0.230406", \
            "0.237751, 0.235952, 0.233599, 0.231488, 0.229533, 0.228013, 0.227014", \
            "0.234601, 0.232765, 0.230333, 0.228106, 0.226027, 0.224437, 0.223422", \
            "0.233089, 0.231187, 0.22861, 0.226144, 0.223747, 0.221903, 0.220761", \
            "0.239009, 0.236922, 0.233986, 0.230973, 0.227759, 0.225075, 0.223343", \
            "0.265115, 0.262602, 0.258863, 0.254748, 0.24985, 0.245068, 0.24144", \
            "0.326362, 0.323316, 0.31861, 0.313168, 0.306237, 0.298569, 0.291735" \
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
