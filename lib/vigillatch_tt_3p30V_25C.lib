/* vigillatch_tt_3p30V_25C: written by vigillatch.characterise from build/extracted */
library (vigillatch_tt_3p30V_25C) {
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
  nom_temperature : 25;
  nom_voltage : 3.3;
  operating_conditions (vigillatch_tt_3p30V_25C) {
    process : 1;
    temperature : 25;
    voltage : 3.3;
  }
  default_operating_conditions : vigillatch_tt_3p30V_25C;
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
    cell_leakage_power : 0.553453;
    leakage_power () {
      value : 0.39315;
      when : "!A";
    }
    leakage_power () {
      value : 0.713757;
      when : "A";
    }
    pin (A) {
      direction : input;
      capacitance : 0.00610425;
      rise_capacitance : 0.00610217;
      fall_capacitance : 0.00610634;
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
            "0.026864, 0.0404886, 0.0662893, 0.107866, 0.189726, 0.352353, 0.67727", \
            "0.0366267, 0.0501129, 0.0752533, 0.116756, 0.198822, 0.361709, 0.686491", \
            "0.0477975, 0.0656978, 0.0927415, 0.133409, 0.214979, 0.377809, 0.702659", \
            "0.0662484, 0.089027, 0.12385, 0.169575, 0.249699, 0.41138, 0.735742", \
            "0.0969524, 0.126968, 0.17161, 0.229767, 0.322772, 0.48229, 0.804249", \
            "0.148676, 0.188994, 0.248295, 0.323451, 0.441535, 0.628912, 0.94744", \
            "0.23804, 0.292535, 0.372583, 0.473133, 0.626911, 0.865029, 1.24119" \
          );
        }
        rise_transition (delay_7x7_d1) {
          index_1 ("0.02, 0.05, 0.1, 0.2, 0.4, 0.8, 1.6");
          index_2 ("0.001, 0.004, 0.01, 0.02, 0.04, 0.08, 0.16");
          values ( \
            "0.0193728, 0.0366804, 0.0713278, 0.129105, 0.244705, 0.475927, 0.938392", \
            "0.0247246, 0.0385962, 0.0713078, 0.129108, 0.244707, 0.475929, 0.93838", \
            "0.034212, 0.0490668, 0.0767478, 0.129686, 0.244726, 0.475935, 0.938383", \
            "0.0480755, 0.0663438, 0.0970669, 0.142958, 0.247298, 0.475972, 0.938393", \
            "0.0706487, 0.093768, 0.130226, 0.182371, 0.274787, 0.48226, 0.938384", \
            "0.106864, 0.138451, 0.185215, 0.246901, 0.352027, 0.538277, 0.952209", \
            "0.16742, 0.211762, 0.275717, 0.355278, 0.480569, 0.692015, 1.06545" \
          );
        }
        cell_fall (delay_7x7_d1) {
          index_1 ("0.02, 0.05, 0.1, 0.2, 0.4, 0.8, 1.6");
          index_2 ("0.001, 0.004, 0.01, 0.02, 0.04, 0.08, 0.16");
          values ( \
            "0.0232603, 0.0338991, 0.0540067, 0.086492, 0.150638, 0.278251, 0.533284", \
            "0.0286232, 0.0412509, 0.0610087, 0.0934636, 0.157696, 0.285411, 0.540251", \
            "0.0316332, 0.0484191, 0.0734375, 0.106254, 0.170147, 0.29775, 0.552598", \
            "0.0327738, 0.0548501, 0.0878691, 0.130232, 0.196742, 0.32346, 0.577816", \
            "0.0288887, 0.0580285, 0.101561, 0.157103, 0.24362, 0.377739, 0.630132", \
            "0.0117875, 0.0506487, 0.108507, 0.18203, 0.295549, 0.47027, 0.739716", \
            "-0.035245, 0.0165185, 0.0938128, 0.191988, 0.3427, 0.572308, 0.923475" \
          );
        }
        fall_transition (delay_7x7_d1) {
          index_1 ("0.02, 0.05, 0.1, 0.2, 0.4, 0.8, 1.6");
          index_2 ("0.001, 0.004, 0.01, 0.02, 0.04, 0.08, 0.16");
          values ( \
            "0.0131922, 0.0258333, 0.0510899, 0.0933107, 0.177781, 0.346779, 0.684754", \
            "0.0198844, 0.0292356, 0.051628, 0.0933106, 0.177782, 0.346767, 0.684768", \
            "0.0290486, 0.0414487, 0.0608647, 0.0966394, 0.177811, 0.34677, 0.684772", \
            "0.0446195, 0.0605138, 0.0851471, 0.117909, 0.187257, 0.346887, 0.68477", \
            "0.0695818, 0.0915394, 0.123125, 0.164245, 0.231294, 0.368406, 0.685331", \
            "0.110495, 0.141992, 0.185753, 0.239241, 0.322589, 0.458132, 0.730761", \
            "0.179714, 0.22515, 0.287817, 0.362232, 0.471774, 0.639672, 0.911984" \
          );
        }
      }
      internal_power () {
        related_pin : "A";
        rise_power (energy_7x7_d1) {
          index_1 ("0.02, 0.05, 0.1, 0.2, 0.4, 0.8, 1.6");
          index_2 ("0.001, 0.004, 0.01, 0.02, 0.04, 0.08, 0.16");
          values ( \
            "0.0492828, 0.0511649, 0.0531416, 0.0544959, 0.0554448, 0.0558782, 0.0561873", \
            "0.0506328, 0.0509707, 0.052002, 0.0532614, 0.0545112, 0.0553495, 0.0556155", \
            "0.0559393, 0.0548431, 0.0541338, 0.0541101, 0.0546146, 0.0552855, 0.0556141", \
            "0.0683186, 0.0658834, 0.0628994, 0.0604261, 0.0584763, 0.0573542, 0.056821", \
            "0.0949275, 0.0908237, 0.0853904, 0.0797007, 0.0732497, 0.0673629, 0.0629509", \
            "0.149992, 0.144243, 0.135741, 0.125931, 0.113341, 0.0989582, 0.0851694", \
            "0.26194, 0.254534, 0.242864, 0.228066, 0.207218, 0.180717, 0.150392" \
          );
        }
        fall_power (energy_7x7_d1) {
          index_1 ("0.02, 0.05, 0.1, 0.2, 0.4, 0.8, 1.6");
          index_2 ("0.001, 0.004, 0.01, 0.02, 0.04, 0.08, 0.16");
          values ( \
            "-0.0171951, -0.015494, -0.0138556, -0.0128243, -0.0121287, -0.0116776, -0.0115643", \
            "-0.01628, -0.0156263, -0.0145443, -0.0135346, -0.0126711, -0.0120088, -0.0116396", \
            "-0.0115072, -0.0122091, -0.0125259, -0.0124108, -0.0121031, -0.0117885, -0.0115138", \
            "0.000632378, -0.0016539, -0.00421493, -0.00626401, -0.00795624, -0.0092058, -0.0100557", \
            "0.0271654, 0.0232881, 0.0179348, 0.0124086, 0.00644289, 0.000967274, -0.00345947", \
            "0.0822822, 0.0768692, 0.0686004, 0.058705, 0.0459719, 0.0320271, 0.0188939", \
            "0.194389, 0.187477, 0.176314, 0.161765, 0.140531, 0.113299, 0.0833221" \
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
    cell_leakage_power : 2.93948;
    leakage_power () {
      value : 2.84802;
      when : "!BL&BL_N&!Q&!WL";
    }
    leakage_power () {
      value : 3.28289;
      when : "!BL&BL_N&Q&!WL";
    }
    leakage_power () {
      value : 3.60419;
      when : "BL&!BL_N&!Q&!WL";
    }
    leakage_power () {
      value : 2.52689;
      when : "BL&!BL_N&Q&!WL";
    }
    leakage_power () {
      value : 2.84802;
      when : "!BL&BL_N&!Q&WL";
    }
    leakage_power () {
      value : 2.52689;
      when : "BL&!BL_N&Q&WL";
    }
    pin (WL) {
      direction : input;
      clock : true;
      capacitance : 0.00415846;
      rise_capacitance : 0.00415227;
      fall_capacitance : 0.00416465;
      max_transition : 1.6;
      timing () {
        related_pin : "WL";
        timing_type : min_pulse_width;
        rise_constraint (pulse_3) {
          index_1 ("0.02, 0.2, 1.6");
          values ("0.155743, 0.280289, 0.679118");
        }
      }
    }
    pin (BL) {
      direction : input;
      capacitance : 0.000953165;
      rise_capacitance : 0.000953492;
      fall_capacitance : 0.000952837;
      max_transition : 1.6;
      timing () {
        related_pin : "WL";
        timing_type : setup_falling;
        rise_constraint (constraint_3x3) {
          index_1 ("0.02, 0.2, 1.6");
          index_2 ("0.02, 0.2, 1.6");
          values ( \
            "0.155012, 0.225042, 0.576437", \
            "0.212022, 0.282249, 0.666785", \
            "0.503351, 0.61017, 1.42734" \
          );
        }
        fall_constraint (constraint_3x3) {
          index_1 ("0.02, 0.2, 1.6");
          index_2 ("0.02, 0.2, 1.6");
          values ( \
            "0.138327, 0.206236, 0.523965", \
            "0.193216, 0.26221, 0.614214", \
            "0.463996, 0.571752, 1.40196" \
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
            "-0.135575, -0.200318, -0.531672", \
            "-0.193938, -0.258181, -0.619892", \
            "-0.487586, -0.590163, -1.38268" \
          );
        }
        fall_constraint (constraint_3x3) {
          index_1 ("0.02, 0.2, 1.6");
          index_2 ("0.02, 0.2, 1.6");
          values ( \
            "-0.131063, -0.197482, -0.507792", \
            "-0.184721, -0.252203, -0.596109", \
            "-0.449011, -0.554488, -1.36402" \
          );
        }
      }
    }
    pin (BL_N) {
      direction : input;
      capacitance : 0.000824936;
      rise_capacitance : 0.000825264;
      fall_capacitance : 0.000824608;
      max_transition : 1.6;
      timing () {
        related_pin : "WL";
        timing_type : setup_falling;
        rise_constraint (constraint_3x3) {
          index_1 ("0.02, 0.2, 1.6");
          index_2 ("0.02, 0.2, 1.6");
          values ( \
            "0.138327, 0.206236, 0.523965", \
            "0.193216, 0.26221, 0.614214", \
            "0.463996, 0.571752, 1.40196" \
          );
        }
        fall_constraint (constraint_3x3) {
          index_1 ("0.02, 0.2, 1.6");
          index_2 ("0.02, 0.2, 1.6");
          values ( \
            "0.155012, 0.225042, 0.576437", \
            "0.212022, 0.282249, 0.666785", \
            "0.503351, 0.61017, 1.42734" \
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
            "-0.131063, -0.197482, -0.507792", \
            "-0.184721, -0.252203, -0.596109", \
            "-0.449011, -0.554488, -1.36402" \
          );
        }
        fall_constraint (constraint_3x3) {
          index_1 ("0.02, 0.2, 1.6");
          index_2 ("0.02, 0.2, 1.6");
          values ( \
            "-0.135575, -0.200318, -0.531672", \
            "-0.193938, -0.258181, -0.619892", \
            "-0.487586, -0.590163, -1.38268" \
          );
        }
      }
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
            "0.17721, 0.194768, 0.224271, 0.267801, 0.351244, 0.516031, 0.842791", \
            "0.185491, 0.203047, 0.232546, 0.276065, 0.359497, 0.524356, 0.85102", \
            "0.200828, 0.218398, 0.247906, 0.291395, 0.374776, 0.539684, 0.866567", \
            "0.235555, 0.253089, 0.282539, 0.32584, 0.408911, 0.57364, 0.900507", \
            "0.301198, 0.319244, 0.34919, 0.39248, 0.474682, 0.638563, 0.964876", \
            "0.390849, 0.410961, 0.443385, 0.488625, 0.570747, 0.733702, 1.05886", \
            "0.512733, 0.535929, 0.572379, 0.620989, 0.704195, 0.865394, 1.18859" \
          );
        }
        rise_transition (delay_7x7_d1) {
          index_1 ("0.02, 0.05, 0.1, 0.2, 0.4, 0.8, 1.6");
          index_2 ("0.001, 0.004, 0.01, 0.02, 0.04, 0.08, 0.16");
          values ( \
            "0.0501868, 0.0660348, 0.0962276, 0.14894, 0.261353, 0.491813, 0.954638", \
            "0.0502057, 0.0660518, 0.0962487, 0.148955, 0.26136, 0.491811, 0.95464", \
            "0.05051, 0.0662583, 0.0963971, 0.149061, 0.261394, 0.491823, 0.95463", \
            "0.0514477, 0.0670695, 0.0972292, 0.149666, 0.261606, 0.491864, 0.954656", \
            "0.0566756, 0.0720253, 0.10156, 0.15239, 0.262681, 0.492148, 0.954783", \
            "0.066957, 0.0828272, 0.112193, 0.160947, 0.267409, 0.493855, 0.955495", \
            "0.0826746, 0.0994972, 0.128919, 0.175252, 0.275875, 0.496923, 0.957002" \
          );
        }
        cell_fall (delay_7x7_d1) {
          index_1 ("0.02, 0.05, 0.1, 0.2, 0.4, 0.8, 1.6");
          index_2 ("0.001, 0.004, 0.01, 0.02, 0.04, 0.08, 0.16");
          values ( \
            "0.250574, 0.270838, 0.304638, 0.351912, 0.432102, 0.572326, 0.83393", \
            "0.259019, 0.279285, 0.313087, 0.360362, 0.440551, 0.58085, 0.842384", \
            "0.274868, 0.295151, 0.328963, 0.376242, 0.456428, 0.596785, 0.858509", \
            "0.310967, 0.331349, 0.365197, 0.412488, 0.492661, 0.633015, 0.894789", \
            "0.389114, 0.409299, 0.442925, 0.490046, 0.57005, 0.710294, 0.97204", \
            "0.522029, 0.543029, 0.577249, 0.624374, 0.704169, 0.844121, 1.10547", \
            "0.685194, 0.706022, 0.739948, 0.78679, 0.8663, 1.0058, 1.26653" \
          );
        }
        fall_transition (delay_7x7_d1) {
          index_1 ("0.02, 0.05, 0.1, 0.2, 0.4, 0.8, 1.6");
          index_2 ("0.001, 0.004, 0.01, 0.02, 0.04, 0.08, 0.16");
          values ( \
            "0.0610578, 0.0774894, 0.106003, 0.148417, 0.227576, 0.384754, 0.711178", \
            "0.0610471, 0.0774801, 0.105989, 0.148406, 0.227568, 0.384765, 0.711199", \
            "0.0611628, 0.0775969, 0.106049, 0.148444, 0.227589, 0.384742, 0.711189", \
            "0.0618331, 0.0780073, 0.106275, 0.148652, 0.227669, 0.384762, 0.711181", \
            "0.0612917, 0.0776798, 0.106176, 0.14854, 0.22772, 0.384782, 0.711173", \
            "0.0675764, 0.0835317, 0.111011, 0.152006, 0.229961, 0.386065, 0.711675", \
            "0.069218, 0.0850576, 0.112356, 0.153249, 0.230869, 0.38641, 0.711369" \
          );
        }
      }
      internal_power () {
        related_pin : "WL";
        rise_power (energy_7x7_d1) {
          index_1 ("0.02, 0.05, 0.1, 0.2, 0.4, 0.8, 1.6");
          index_2 ("0.001, 0.004, 0.01, 0.02, 0.04, 0.08, 0.16");
          values ( \
            "0.290813, 0.289145, 0.287466, 0.286493, 0.286086, 0.2861, 0.286377", \
            "0.292508, 0.290835, 0.289142, 0.288146, 0.287719, 0.287815, 0.288229", \
            "0.298278, 0.296584, 0.294852, 0.293788, 0.293295, 0.293377, 0.293871", \
            "0.31896, 0.317151, 0.315144, 0.313709, 0.312801, 0.312613, 0.313009", \
            "0.384585, 0.381972, 0.378952, 0.3762, 0.37371, 0.372123, 0.371573", \
            "0.531327, 0.527826, 0.52328, 0.518828, 0.514028, 0.509876, 0.50723", \
            "0.75218, 0.747095, 0.740564, 0.734037, 0.726383, 0.718388, 0.711753" \
          );
        }
        fall_power (energy_7x7_d1) {
          index_1 ("0.02, 0.05, 0.1, 0.2, 0.4, 0.8, 1.6");
          index_2 ("0.001, 0.004, 0.01, 0.02, 0.04, 0.08, 0.16");
          values ( \
            "0.29548, 0.292929, 0.289528, 0.286447, 0.283538, 0.281165, 0.279552", \
            "0.297272, 0.294724, 0.291329, 0.288251, 0.285344, 0.28307, 0.281567", \
            "0.303452, 0.300908, 0.297523, 0.294451, 0.291541, 0.289268, 0.287789", \
            "0.324242, 0.321717, 0.318364, 0.315314, 0.312411, 0.310151, 0.308725", \
            "0.387885, 0.385339, 0.381926, 0.378761, 0.375694, 0.3733, 0.371787", \
            "0.535376, 0.532083, 0.527686, 0.52337, 0.518945, 0.515206, 0.512664", \
            "0.738142, 0.734442, 0.729427, 0.724429, 0.719114, 0.714477, 0.711237" \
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
            "0.17635, 0.193911, 0.223413, 0.26695, 0.350404, 0.515245, 0.842017", \
            "0.184465, 0.202029, 0.231512, 0.27506, 0.358555, 0.523434, 0.850126", \
            "0.199945, 0.217509, 0.246954, 0.29048, 0.373985, 0.538941, 0.865776", \
            "0.235463, 0.252895, 0.282111, 0.325404, 0.408719, 0.573621, 0.900522", \
            "0.309707, 0.327346, 0.356207, 0.398784, 0.481116, 0.645195, 0.97166", \
            "0.418557, 0.438964, 0.473116, 0.523377, 0.615136, 0.781387, 1.10701", \
            "0.565437, 0.589959, 0.630737, 0.690424, 0.800005, 1.00037, 1.3536" \
          );
        }
        rise_transition (delay_7x7_d1) {
          index_1 ("0.02, 0.05, 0.1, 0.2, 0.4, 0.8, 1.6");
          index_2 ("0.001, 0.004, 0.01, 0.02, 0.04, 0.08, 0.16");
          values ( \
            "0.0501573, 0.066004, 0.0961924, 0.148911, 0.261339, 0.491811, 0.954639", \
            "0.0500899, 0.0658907, 0.0960529, 0.148802, 0.261303, 0.491795, 0.954633", \
            "0.0502323, 0.0659485, 0.0959773, 0.148723, 0.261273, 0.491777, 0.95461", \
            "0.050563, 0.0662491, 0.0960242, 0.148705, 0.261282, 0.491768, 0.954602", \
            "0.0547967, 0.0694313, 0.0983499, 0.149762, 0.261469, 0.491769, 0.954585", \
            "0.0663418, 0.0837849, 0.117872, 0.174075, 0.282113, 0.500553, 0.954796", \
            "0.0823116, 0.103637, 0.143562, 0.209503, 0.337913, 0.572276, 1.00164" \
          );
        }
        cell_fall (delay_7x7_d1) {
          index_1 ("0.02, 0.05, 0.1, 0.2, 0.4, 0.8, 1.6");
          index_2 ("0.001, 0.004, 0.01, 0.02, 0.04, 0.08, 0.16");
          values ( \
            "0.247791, 0.268043, 0.301821, 0.349078, 0.429259, 0.569562, 0.831189", \
            "0.254257, 0.274478, 0.308184, 0.355352, 0.435464, 0.575775, 0.837426", \
            "0.26773, 0.287898, 0.321477, 0.368472, 0.448403, 0.588621, 0.850297", \
            "0.298537, 0.318654, 0.352003, 0.398629, 0.4781, 0.617892, 0.879207", \
            "0.354969, 0.376101, 0.410191, 0.457016, 0.536184, 0.675247, 0.93566", \
            "0.431954, 0.455072, 0.492336, 0.542909, 0.626652, 0.769633, 1.03012", \
            "0.541552, 0.566942, 0.607253, 0.66085, 0.747513, 0.892397, 1.15498" \
          );
        }
        fall_transition (delay_7x7_d1) {
          index_1 ("0.02, 0.05, 0.1, 0.2, 0.4, 0.8, 1.6");
          index_2 ("0.001, 0.004, 0.01, 0.02, 0.04, 0.08, 0.16");
          values ( \
            "0.0610906, 0.0775501, 0.10606, 0.148474, 0.227626, 0.384792, 0.711211", \
            "0.0612289, 0.0777062, 0.106265, 0.148696, 0.227816, 0.384907, 0.711242", \
            "0.0614694, 0.0779913, 0.106629, 0.149078, 0.228169, 0.385122, 0.711339", \
            "0.062493, 0.0791308, 0.107777, 0.150157, 0.229135, 0.38575, 0.711559", \
            "0.0709513, 0.0871023, 0.11449, 0.155505, 0.23302, 0.388104, 0.712474", \
            "0.0840547, 0.101634, 0.130774, 0.173308, 0.251013, 0.401636, 0.718315", \
            "0.102485, 0.120527, 0.150217, 0.191936, 0.267725, 0.416592, 0.731739" \
          );
        }
      }
      internal_power () {
        related_pin : "BL";
        rise_power (energy_7x7_d1) {
          index_1 ("0.02, 0.05, 0.1, 0.2, 0.4, 0.8, 1.6");
          index_2 ("0.001, 0.004, 0.01, 0.02, 0.04, 0.08, 0.16");
          values ( \
            "0.290172, 0.288514, 0.286856, 0.285909, 0.285524, 0.285495, 0.285782", \
            "0.28624, 0.284607, 0.283, 0.282121, 0.281806, 0.281815, 0.281965", \
            "0.28319, 0.281585, 0.280019, 0.279178, 0.278916, 0.279082, 0.279307", \
            "0.28464, 0.283033, 0.281388, 0.280382, 0.279959, 0.28012, 0.28055", \
            "0.312472, 0.31009, 0.307459, 0.305213, 0.303366, 0.302414, 0.302243", \
            "0.381109, 0.377747, 0.373647, 0.369669, 0.365459, 0.362102, 0.360124", \
            "0.501985, 0.497653, 0.491753, 0.485531, 0.47834, 0.471306, 0.465825" \
          );
        }
        fall_power (energy_7x7_d1) {
          index_1 ("0.02, 0.05, 0.1, 0.2, 0.4, 0.8, 1.6");
          index_2 ("0.001, 0.004, 0.01, 0.02, 0.04, 0.08, 0.16");
          values ( \
            "0.2949, 0.292343, 0.28892, 0.285806, 0.282865, 0.280444, 0.278772", \
            "0.290385, 0.287776, 0.284237, 0.280957, 0.277837, 0.275313, 0.273521", \
            "0.287695, 0.285018, 0.281306, 0.277738, 0.274234, 0.271472, 0.269523", \
            "0.291849, 0.28901, 0.284921, 0.280717, 0.276247, 0.272522, 0.270027", \
            "0.318883, 0.315579, 0.310573, 0.305021, 0.298448, 0.292183, 0.287508", \
            "0.393575, 0.389687, 0.383464, 0.37612, 0.366723, 0.356474, 0.347588", \
            "0.527315, 0.522726, 0.515213, 0.505912, 0.493292, 0.477908, 0.462258" \
          );
        }
      }
    }
    latch (IQ, IQN) {
      enable : "WL";
      data_in : "BL";
    }
  }
  cell (vl_welatch_1) {
    area : 108.864;
    cell_leakage_power : 4.31804;
    leakage_power () {
      value : 3.62038;
      when : "!D&!Q&!WE";
    }
    leakage_power () {
      value : 4.38751;
      when : "!D&Q&!WE";
    }
    leakage_power () {
      value : 5.03172;
      when : "D&!Q&!WE";
    }
    leakage_power () {
      value : 4.30248;
      when : "D&Q&!WE";
    }
    leakage_power () {
      value : 3.94216;
      when : "!D&!Q&WE";
    }
    leakage_power () {
      value : 4.62399;
      when : "D&Q&WE";
    }
    pin (D) {
      direction : input;
      capacitance : 0.00659335;
      rise_capacitance : 0.00659115;
      fall_capacitance : 0.00659554;
      max_transition : 1.6;
      timing () {
        related_pin : "WE";
        timing_type : setup_falling;
        rise_constraint (constraint_3x3) {
          index_1 ("0.02, 0.2, 1.6");
          index_2 ("0.02, 0.2, 1.6");
          values ( \
            "0.367895, 0.348004, 0.432138", \
            "0.410208, 0.390285, 0.470654", \
            "0.578312, 0.555577, 0.619893" \
          );
        }
        fall_constraint (constraint_3x3) {
          index_1 ("0.02, 0.2, 1.6");
          index_2 ("0.02, 0.2, 1.6");
          values ( \
            "0.402416, 0.352344, 0.203507", \
            "0.462286, 0.411195, 0.257336", \
            "0.835053, 0.786082, 0.605616" \
          );
        }
      }
      timing () {
        related_pin : "WE";
        timing_type : hold_falling;
        rise_constraint (constraint_3x3) {
          index_1 ("0.02, 0.2, 1.6");
          index_2 ("0.02, 0.2, 1.6");
          values ( \
            "-0.150802, -0.186848, -0.2295", \
            "-0.194646, -0.228291, -0.267108", \
            "-0.309405, -0.329539, -0.415511" \
          );
        }
        fall_constraint (constraint_3x3) {
          index_1 ("0.02, 0.2, 1.6");
          index_2 ("0.02, 0.2, 1.6");
          values ( \
            "-0.153058, -0.1436, -0.0246836", \
            "-0.21308, -0.202671, -0.0773378", \
            "-0.53902, -0.518813, -0.371973" \
          );
        }
      }
    }
    pin (WE) {
      direction : input;
      clock : true;
      capacitance : 0.0114259;
      rise_capacitance : 0.011419;
      fall_capacitance : 0.0114329;
      max_transition : 1.6;
      timing () {
        related_pin : "WE";
        timing_type : min_pulse_width;
        rise_constraint (pulse_3) {
          index_1 ("0.02, 0.2, 1.6");
          values ("0.386879, 0.378848, 0.411567");
        }
      }
    }
    pin (Q) {
      direction : output;
      function : "IQ";
      max_capacitance : 0.16;
      timing () {
        related_pin : "WE";
        timing_sense : non_unate;
        timing_type : rising_edge;
        cell_rise (delay_7x7_d1) {
          index_1 ("0.02, 0.05, 0.1, 0.2, 0.4, 0.8, 1.6");
          index_2 ("0.001, 0.004, 0.01, 0.02, 0.04, 0.08, 0.16");
          values ( \
            "0.172984, 0.192055, 0.22499, 0.273256, 0.361745, 0.533575, 0.86877", \
            "0.179831, 0.198899, 0.231824, 0.28008, 0.368573, 0.540426, 0.875325", \
            "0.191354, 0.210446, 0.243352, 0.291567, 0.380041, 0.55195, 0.886946", \
            "0.214179, 0.233073, 0.265693, 0.31358, 0.401765, 0.573494, 0.908368", \
            "0.245887, 0.265591, 0.299009, 0.347632, 0.436004, 0.607262, 0.94176", \
            "0.275527, 0.296804, 0.331943, 0.38194, 0.471575, 0.644095, 0.978896", \
            "0.279747, 0.303889, 0.342867, 0.396778, 0.490451, 0.666629, 1.00444" \
          );
        }
        rise_transition (delay_7x7_d1) {
          index_1 ("0.02, 0.05, 0.1, 0.2, 0.4, 0.8, 1.6");
          index_2 ("0.001, 0.004, 0.01, 0.02, 0.04, 0.08, 0.16");
          values ( \
            "0.0546376, 0.0726364, 0.106315, 0.161136, 0.27432, 0.50735, 0.968772", \
            "0.0546437, 0.072626, 0.106315, 0.161141, 0.274329, 0.507344, 0.968747", \
            "0.0548493, 0.0728012, 0.106409, 0.161208, 0.274375, 0.507322, 0.968681", \
            "0.0558813, 0.0734767, 0.106965, 0.161682, 0.274602, 0.507354, 0.968563", \
            "0.0616179, 0.0791363, 0.112115, 0.165971, 0.277111, 0.508066, 0.968707", \
            "0.0701745, 0.0879335, 0.120884, 0.173897, 0.284001, 0.513101, 0.971092", \
            "0.08442, 0.103496, 0.137459, 0.190634, 0.29972, 0.52615, 0.98026" \
          );
        }
        cell_fall (delay_7x7_d1) {
          index_1 ("0.02, 0.05, 0.1, 0.2, 0.4, 0.8, 1.6");
          index_2 ("0.001, 0.004, 0.01, 0.02, 0.04, 0.08, 0.16");
          values ( \
            "0.186111, 0.206598, 0.240728, 0.288279, 0.369798, 0.516951, 0.791154", \
            "0.193688, 0.214188, 0.248332, 0.295885, 0.377406, 0.524607, 0.798472", \
            "0.206513, 0.227059, 0.261234, 0.308803, 0.390333, 0.537482, 0.811376", \
            "0.229284, 0.249812, 0.284018, 0.331597, 0.413125, 0.56029, 0.834249", \
            "0.268091, 0.288322, 0.321754, 0.368423, 0.449334, 0.596144, 0.86976", \
            "0.291937, 0.31204, 0.345367, 0.392091, 0.472709, 0.618726, 0.891503", \
            "0.292786, 0.313001, 0.346474, 0.393445, 0.474438, 0.621054, 0.894052" \
          );
        }
        fall_transition (delay_7x7_d1) {
          index_1 ("0.02, 0.05, 0.1, 0.2, 0.4, 0.8, 1.6");
          index_2 ("0.001, 0.004, 0.01, 0.02, 0.04, 0.08, 0.16");
          values ( \
            "0.0595771, 0.0761173, 0.104601, 0.147806, 0.231438, 0.401175, 0.728995", \
            "0.0595617, 0.0760942, 0.104592, 0.147796, 0.231428, 0.401163, 0.728976", \
            "0.0596474, 0.076129, 0.104611, 0.147791, 0.23142, 0.401123, 0.72894", \
            "0.0593188, 0.0761042, 0.104539, 0.147699, 0.231349, 0.401036, 0.728823", \
            "0.0615346, 0.0771474, 0.104591, 0.147321, 0.231178, 0.400969, 0.728704", \
            "0.0617634, 0.0776474, 0.105439, 0.148165, 0.231026, 0.399726, 0.727598", \
            "0.0631293, 0.0790783, 0.106863, 0.149535, 0.232654, 0.40129, 0.727583" \
          );
        }
      }
      internal_power () {
        related_pin : "WE";
        rise_power (energy_7x7_d1) {
          index_1 ("0.02, 0.05, 0.1, 0.2, 0.4, 0.8, 1.6");
          index_2 ("0.001, 0.004, 0.01, 0.02, 0.04, 0.08, 0.16");
          values ( \
            "0.53893, 0.537021, 0.535165, 0.534113, 0.532803, 0.531775, 0.531784", \
            "0.538691, 0.536771, 0.534901, 0.533834, 0.532519, 0.531912, 0.531235", \
            "0.5413, 0.53949, 0.537589, 0.536467, 0.535109, 0.534605, 0.53448", \
            "0.554025, 0.551901, 0.549655, 0.54809, 0.546272, 0.545549, 0.545569", \
            "0.597498, 0.594706, 0.591372, 0.588775, 0.585765, 0.584051, 0.583614", \
            "0.700804, 0.696959, 0.692351, 0.688156, 0.683183, 0.67951, 0.677677", \
            "0.913782, 0.908521, 0.901758, 0.895268, 0.887313, 0.880313, 0.8756" \
          );
        }
        fall_power (energy_7x7_d1) {
          index_1 ("0.02, 0.05, 0.1, 0.2, 0.4, 0.8, 1.6");
          index_2 ("0.001, 0.004, 0.01, 0.02, 0.04, 0.08, 0.16");
          values ( \
            "0.637773, 0.635647, 0.632629, 0.6296, 0.626561, 0.624382, 0.623029", \
            "0.637923, 0.635806, 0.632797, 0.629771, 0.626734, 0.62472, 0.622816", \
            "0.642835, 0.640772, 0.637795, 0.634788, 0.631768, 0.629735, 0.628177", \
            "0.655213, 0.653194, 0.650303, 0.647364, 0.644415, 0.642502, 0.641427", \
            "0.690694, 0.688055, 0.684605, 0.681116, 0.677599, 0.675279, 0.674087", \
            "0.762855, 0.760196, 0.756458, 0.752685, 0.748854, 0.746275, 0.744939", \
            "0.911609, 0.90883, 0.904876, 0.900848, 0.896709, 0.893806, 0.892241" \
          );
        }
      }
      timing () {
        related_pin : "D";
        timing_sense : positive_unate;
        timing_type : combinational;
        cell_rise (delay_7x7_d1) {
          index_1 ("0.02, 0.05, 0.1, 0.2, 0.4, 0.8, 1.6");
          index_2 ("0.001, 0.004, 0.01, 0.02, 0.04, 0.08, 0.16");
          values ( \
            "0.190089, 0.209109, 0.241931, 0.290064, 0.378487, 0.550345, 0.88531", \
            "0.197488, 0.216507, 0.249324, 0.297448, 0.385868, 0.557717, 0.892419", \
            "0.210272, 0.229299, 0.262108, 0.310198, 0.39859, 0.570481, 0.905331", \
            "0.234488, 0.253492, 0.286168, 0.334084, 0.42227, 0.594032, 0.928889", \
            "0.271343, 0.290658, 0.323634, 0.371638, 0.459606, 0.630943, 0.965525", \
            "0.315658, 0.335955, 0.370049, 0.41912, 0.507842, 0.679321, 1.01369", \
            "0.357474, 0.379931, 0.41672, 0.46861, 0.560037, 0.732894, 1.06833" \
          );
        }
        rise_transition (delay_7x7_d1) {
          index_1 ("0.02, 0.05, 0.1, 0.2, 0.4, 0.8, 1.6");
          index_2 ("0.001, 0.004, 0.01, 0.02, 0.04, 0.08, 0.16");
          values ( \
            "0.0546369, 0.0726463, 0.106351, 0.161203, 0.274409, 0.507308, 0.968602", \
            "0.0546347, 0.0726378, 0.106349, 0.161207, 0.274414, 0.507304, 0.968587", \
            "0.0548401, 0.0728107, 0.106446, 0.161273, 0.274453, 0.507297, 0.968558", \
            "0.0556088, 0.0736183, 0.10706, 0.161616, 0.274663, 0.507308, 0.9685", \
            "0.0588126, 0.0764989, 0.109584, 0.16368, 0.275761, 0.507647, 0.968588", \
            "0.0647464, 0.0826315, 0.11577, 0.169449, 0.280254, 0.510171, 0.969626", \
            "0.0755967, 0.09419, 0.128149, 0.181923, 0.291046, 0.517874, 0.974212" \
          );
        }
        cell_fall (delay_7x7_d1) {
          index_1 ("0.02, 0.05, 0.1, 0.2, 0.4, 0.8, 1.6");
          index_2 ("0.001, 0.004, 0.01, 0.02, 0.04, 0.08, 0.16");
          values ( \
            "0.200285, 0.220835, 0.255059, 0.302681, 0.384232, 0.5312, 0.805296", \
            "0.20994, 0.230479, 0.264697, 0.312314, 0.393866, 0.540879, 0.814613", \
            "0.226798, 0.247321, 0.281512, 0.329108, 0.41066, 0.557761, 0.831661", \
            "0.260656, 0.281108, 0.315161, 0.362679, 0.44416, 0.591237, 0.865169", \
            "0.321721, 0.342444, 0.376815, 0.424442, 0.505934, 0.652857, 0.926657", \
            "0.419304, 0.441173, 0.47704, 0.526323, 0.609682, 0.757828, 1.03211", \
            "0.577162, 0.601547, 0.640577, 0.693347, 0.780598, 0.931956, 1.2095" \
          );
        }
        fall_transition (delay_7x7_d1) {
          index_1 ("0.02, 0.05, 0.1, 0.2, 0.4, 0.8, 1.6");
          index_2 ("0.001, 0.004, 0.01, 0.02, 0.04, 0.08, 0.16");
          values ( \
            "0.0596216, 0.0761466, 0.104593, 0.147783, 0.231418, 0.401254, 0.729142", \
            "0.0596434, 0.0761519, 0.104596, 0.147782, 0.231422, 0.401247, 0.729129", \
            "0.0597666, 0.0762601, 0.104738, 0.147885, 0.231481, 0.401231, 0.72908", \
            "0.0604433, 0.0769642, 0.105398, 0.148488, 0.231859, 0.401363, 0.729047", \
            "0.0643688, 0.0809998, 0.109013, 0.151246, 0.233603, 0.40222, 0.72936", \
            "0.0721351, 0.0890863, 0.117534, 0.159784, 0.241062, 0.407144, 0.731507", \
            "0.0865527, 0.104911, 0.134435, 0.176694, 0.25638, 0.419693, 0.739755" \
          );
        }
      }
      internal_power () {
        related_pin : "D";
        rise_power (energy_7x7_d1) {
          index_1 ("0.02, 0.05, 0.1, 0.2, 0.4, 0.8, 1.6");
          index_2 ("0.001, 0.004, 0.01, 0.02, 0.04, 0.08, 0.16");
          values ( \
            "0.544458, 0.542478, 0.540505, 0.539289, 0.537819, 0.5371, 0.536921", \
            "0.544947, 0.542963, 0.540984, 0.539756, 0.538275, 0.53767, 0.537301", \
            "0.547049, 0.545058, 0.543058, 0.541786, 0.540258, 0.539674, 0.539359", \
            "0.554243, 0.552165, 0.549984, 0.548449, 0.546627, 0.54593, 0.545983", \
            "0.580138, 0.577549, 0.574671, 0.572413, 0.569718, 0.568296, 0.568098", \
            "0.644529, 0.641328, 0.637456, 0.633916, 0.629639, 0.626655, 0.625368", \
            "0.783927, 0.779678, 0.774252, 0.768937, 0.762282, 0.756514, 0.752842" \
          );
        }
        fall_power (energy_7x7_d1) {
          index_1 ("0.02, 0.05, 0.1, 0.2, 0.4, 0.8, 1.6");
          index_2 ("0.001, 0.004, 0.01, 0.02, 0.04, 0.08, 0.16");
          values ( \
            "0.710454, 0.708398, 0.705494, 0.702549, 0.699538, 0.697227, 0.695531", \
            "0.710558, 0.708493, 0.705576, 0.702622, 0.699611, 0.697388, 0.695642", \
            "0.712222, 0.710123, 0.707151, 0.704154, 0.701125, 0.698999, 0.697243", \
            "0.719026, 0.716789, 0.713583, 0.710349, 0.707118, 0.704939, 0.703597", \
            "0.745107, 0.742575, 0.738724, 0.734737, 0.730677, 0.727837, 0.726206", \
            "0.812772, 0.809656, 0.804801, 0.79952, 0.793909, 0.789627, 0.786938", \
            "0.957731, 0.954093, 0.947985, 0.940769, 0.932553, 0.9255, 0.920509" \
          );
        }
      }
    }
    latch (IQ, IQN) {
      enable : "WE";
      data_in : "D";
    }
  }
}
