/* vigillatch_tt: written by vigillatch.characterise from build/extracted */
library (vigillatch_tt) {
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
  operating_conditions (vigillatch_tt) {
    process : 1;
    temperature : 25;
    voltage : 3.3;
  }
  default_operating_conditions : vigillatch_tt;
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
      capacitance : 0.0060183;
      rise_capacitance : 0.00601621;
      fall_capacitance : 0.00602038;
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
            "0.0264419, 0.0400432, 0.0658392, 0.107405, 0.189261, 0.35201, 0.676912", \
            "0.0361102, 0.049701, 0.0748058, 0.116276, 0.198313, 0.361293, 0.686365", \
            "0.0472346, 0.0652073, 0.0923207, 0.132957, 0.214491, 0.377309, 0.702371", \
            "0.0655999, 0.0884918, 0.123372, 0.169149, 0.249248, 0.410896, 0.735264", \
            "0.0961382, 0.126326, 0.17107, 0.229287, 0.322332, 0.481838, 0.803763", \
            "0.147612, 0.188198, 0.247648, 0.322913, 0.441057, 0.628472, 0.946989", \
            "0.236673, 0.291507, 0.37179, 0.472484, 0.626369, 0.86455, 1.24075" \
          );
        }
        rise_transition (delay_7x7_d1) {
          index_1 ("0.02, 0.05, 0.1, 0.2, 0.4, 0.8, 1.6");
          index_2 ("0.001, 0.004, 0.01, 0.02, 0.04, 0.08, 0.16");
          values ( \
            "0.0189521, 0.036299, 0.0709657, 0.128761, 0.244367, 0.475584, 0.938021", \
            "0.0244459, 0.0383061, 0.0709586, 0.128771, 0.244373, 0.475586, 0.938022", \
            "0.0338659, 0.0487895, 0.0764761, 0.129373, 0.244395, 0.475593, 0.938026", \
            "0.0475155, 0.0660962, 0.0968102, 0.142695, 0.246987, 0.475639, 0.93805", \
            "0.0701839, 0.0933836, 0.129945, 0.182058, 0.274505, 0.48196, 0.938058", \
            "0.106209, 0.137955, 0.184854, 0.246574, 0.351734, 0.537999, 0.951911", \
            "0.166472, 0.211085, 0.275218, 0.35487, 0.48024, 0.691711, 1.06517" \
          );
        }
        cell_fall (delay_7x7_d1) {
          index_1 ("0.02, 0.05, 0.1, 0.2, 0.4, 0.8, 1.6");
          index_2 ("0.001, 0.004, 0.01, 0.02, 0.04, 0.08, 0.16");
          values ( \
            "0.0228714, 0.033523, 0.0536316, 0.0861167, 0.150261, 0.277965, 0.533023", \
            "0.0281815, 0.0408403, 0.0606207, 0.0930575, 0.157275, 0.28507, 0.540194", \
            "0.0311034, 0.0479703, 0.0730331, 0.105866, 0.169735, 0.297336, 0.55236", \
            "0.0321442, 0.0543434, 0.0874253, 0.129826, 0.19635, 0.323049, 0.577419", \
            "0.0280747, 0.0573917, 0.10103, 0.15665, 0.243212, 0.37735, 0.62972", \
            "0.0107976, 0.0498767, 0.107874, 0.181505, 0.295093, 0.46986, 0.739326", \
            "-0.0365171, 0.0155202, 0.0930367, 0.191345, 0.342171, 0.571854, 0.923064" \
          );
        }
        fall_transition (delay_7x7_d1) {
          index_1 ("0.02, 0.05, 0.1, 0.2, 0.4, 0.8, 1.6");
          index_2 ("0.001, 0.004, 0.01, 0.02, 0.04, 0.08, 0.16");
          values ( \
            "0.012773, 0.0254929, 0.050815, 0.0930465, 0.177528, 0.346503, 0.684461", \
            "0.0195714, 0.0290041, 0.0514033, 0.0930651, 0.177537, 0.346509, 0.684464", \
            "0.0286853, 0.0412633, 0.0607099, 0.096417, 0.177567, 0.346522, 0.68447", \
            "0.0442977, 0.0602495, 0.0849446, 0.117748, 0.187056, 0.346659, 0.684506", \
            "0.0690924, 0.0911532, 0.122864, 0.164042, 0.231105, 0.36821, 0.685093", \
            "0.109759, 0.141523, 0.185425, 0.238972, 0.322383, 0.457953, 0.730562", \
            "0.17872, 0.224445, 0.287309, 0.361874, 0.471511, 0.639465, 0.911805" \
          );
        }
      }
      internal_power () {
        related_pin : "A";
        rise_power (energy_7x7_d1) {
          index_1 ("0.02, 0.05, 0.1, 0.2, 0.4, 0.8, 1.6");
          index_2 ("0.001, 0.004, 0.01, 0.02, 0.04, 0.08, 0.16");
          values ( \
            "0.0483941, 0.0502398, 0.0521903, 0.053529, 0.0544681, 0.0550297, 0.0553367", \
            "0.0498803, 0.0501759, 0.0511574, 0.052371, 0.0535786, 0.0544741, 0.0550264", \
            "0.055219, 0.0540913, 0.0533407, 0.0532731, 0.0537261, 0.054367, 0.0548954", \
            "0.0676328, 0.0651633, 0.0621489, 0.0596384, 0.0576421, 0.0564667, 0.0559319", \
            "0.0942764, 0.0901389, 0.0846711, 0.0789531, 0.0724648, 0.0665301, 0.0620666", \
            "0.149374, 0.143592, 0.135057, 0.125217, 0.112594, 0.0981746, 0.0843391", \
            "0.261355, 0.253917, 0.242213, 0.227386, 0.206505, 0.179972, 0.14961" \
          );
        }
        fall_power (energy_7x7_d1) {
          index_1 ("0.02, 0.05, 0.1, 0.2, 0.4, 0.8, 1.6");
          index_2 ("0.001, 0.004, 0.01, 0.02, 0.04, 0.08, 0.16");
          values ( \
            "-0.0172319, -0.0155547, -0.0139705, -0.0129681, -0.0122996, -0.0119118, -0.0117032", \
            "-0.0161967, -0.0155896, -0.0145412, -0.0135628, -0.0127284, -0.0121624, -0.0118294", \
            "-0.0113722, -0.0121077, -0.0124646, -0.012388, -0.0121189, -0.0118498, -0.0116657", \
            "0.000804675, -0.0015125, -0.00411016, -0.00619623, -0.00793112, -0.0092212, -0.0101189", \
            "0.0273707, 0.0234648, 0.018079, 0.0125201, 0.00651411, 0.000993557, -0.0034747", \
            "0.0825184, 0.0770778, 0.0687794, 0.0588551, 0.0460869, 0.0321001, 0.0189208", \
            "0.194655, 0.187715, 0.176524, 0.161949, 0.140684, 0.113416, 0.0833961" \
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
    cell_leakage_power : 2.93927;
    leakage_power () {
      value : 2.84784;
      when : "!BL&BL_N&!Q&!WL";
    }
    leakage_power () {
      value : 3.28282;
      when : "!BL&BL_N&Q&!WL";
    }
    leakage_power () {
      value : 3.60421;
      when : "BL&!BL_N&!Q&!WL";
    }
    leakage_power () {
      value : 2.52645;
      when : "BL&!BL_N&Q&!WL";
    }
    leakage_power () {
      value : 2.84784;
      when : "!BL&BL_N&!Q&WL";
    }
    leakage_power () {
      value : 2.52645;
      when : "BL&!BL_N&Q&WL";
    }
    pin (WL) {
      direction : input;
      clock : true;
      capacitance : 0.00347097;
      rise_capacitance : 0.00346492;
      fall_capacitance : 0.00347702;
      max_transition : 1.6;
      timing () {
        related_pin : "WL";
        timing_type : min_pulse_width;
        rise_constraint (pulse_3) {
          index_1 ("0.02, 0.2, 1.6");
          values ("0.153351, 0.277913, 0.674884");
        }
      }
    }
    pin (BL) {
      direction : input;
      capacitance : 0.000813615;
      rise_capacitance : 0.000813943;
      fall_capacitance : 0.000813287;
      max_transition : 1.6;
      timing () {
        related_pin : "WL";
        timing_type : setup_falling;
        rise_constraint (constraint_3x3) {
          index_1 ("0.02, 0.2, 1.6");
          index_2 ("0.02, 0.2, 1.6");
          values ( \
            "0.153163, 0.22371, 0.575057", \
            "0.210329, 0.281677, 0.663456", \
            "0.499011, 0.605923, 1.42386" \
          );
        }
        fall_constraint (constraint_3x3) {
          index_1 ("0.02, 0.2, 1.6");
          index_2 ("0.02, 0.2, 1.6");
          values ( \
            "0.138738, 0.206375, 0.523866", \
            "0.194211, 0.262917, 0.612839", \
            "0.463503, 0.571025, 1.4014" \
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
            "-0.136743, -0.200713, -0.532445", \
            "-0.194751, -0.258431, -0.620164", \
            "-0.484879, -0.589347, -1.38451" \
          );
        }
        fall_constraint (constraint_3x3) {
          index_1 ("0.02, 0.2, 1.6");
          index_2 ("0.02, 0.2, 1.6");
          values ( \
            "-0.131768, -0.19803, -0.509242", \
            "-0.186106, -0.253416, -0.596435", \
            "-0.450074, -0.555449, -1.36924" \
          );
        }
      }
    }
    pin (BL_N) {
      direction : input;
      capacitance : 0.000796525;
      rise_capacitance : 0.000796853;
      fall_capacitance : 0.000796197;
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
            "0.175968, 0.193369, 0.22272, 0.266184, 0.349649, 0.514587, 0.84148", \
            "0.184229, 0.201632, 0.230988, 0.27444, 0.35789, 0.522825, 0.849723", \
            "0.199634, 0.21705, 0.24642, 0.289836, 0.373233, 0.538157, 0.865068", \
            "0.23442, 0.251807, 0.28113, 0.324366, 0.407445, 0.572174, 0.899024", \
            "0.299772, 0.31771, 0.34752, 0.39076, 0.472988, 0.636883, 0.963191", \
            "0.38914, 0.409062, 0.441297, 0.48641, 0.568486, 0.731464, 1.05663", \
            "0.510528, 0.533537, 0.56972, 0.618159, 0.701266, 0.862509, 1.18566" \
          );
        }
        rise_transition (delay_7x7_d1) {
          index_1 ("0.02, 0.05, 0.1, 0.2, 0.4, 0.8, 1.6");
          index_2 ("0.001, 0.004, 0.01, 0.02, 0.04, 0.08, 0.16");
          values ( \
            "0.0504945, 0.0662901, 0.096546, 0.149402, 0.26195, 0.49241, 0.95518", \
            "0.050589, 0.066368, 0.096605, 0.149438, 0.261962, 0.492415, 0.955182", \
            "0.0508878, 0.0666617, 0.0968107, 0.149563, 0.262007, 0.492431, 0.95519", \
            "0.0520844, 0.0676541, 0.0977246, 0.150176, 0.262208, 0.492501, 0.955231", \
            "0.0574108, 0.0725972, 0.101993, 0.152974, 0.263289, 0.492793, 0.955379", \
            "0.0672944, 0.0833284, 0.112675, 0.161228, 0.267913, 0.49447, 0.956099", \
            "0.083105, 0.100058, 0.129345, 0.175583, 0.276295, 0.497453, 0.957522" \
          );
        }
        cell_fall (delay_7x7_d1) {
          index_1 ("0.02, 0.05, 0.1, 0.2, 0.4, 0.8, 1.6");
          index_2 ("0.001, 0.004, 0.01, 0.02, 0.04, 0.08, 0.16");
          values ( \
            "0.248423, 0.268481, 0.302049, 0.349081, 0.428962, 0.569015, 0.830615", \
            "0.256883, 0.276943, 0.310515, 0.357548, 0.437427, 0.57748, 0.83908", \
            "0.272873, 0.292937, 0.32652, 0.373554, 0.453428, 0.593477, 0.855078", \
            "0.309196, 0.329339, 0.362962, 0.410014, 0.489873, 0.629917, 0.891521", \
            "0.387557, 0.407527, 0.440914, 0.487769, 0.567447, 0.707375, 0.968934", \
            "0.519672, 0.540425, 0.574334, 0.621267, 0.700796, 0.840459, 1.10162", \
            "0.681304, 0.701878, 0.735441, 0.782079, 0.861291, 1.00054, 1.2612" \
          );
        }
        fall_transition (delay_7x7_d1) {
          index_1 ("0.02, 0.05, 0.1, 0.2, 0.4, 0.8, 1.6");
          index_2 ("0.001, 0.004, 0.01, 0.02, 0.04, 0.08, 0.16");
          values ( \
            "0.0611386, 0.0774666, 0.105851, 0.148155, 0.227249, 0.384509, 0.71122", \
            "0.0611865, 0.077505, 0.10587, 0.148168, 0.227256, 0.384511, 0.71122", \
            "0.0613922, 0.0776196, 0.105939, 0.14821, 0.227285, 0.384525, 0.711222", \
            "0.0619111, 0.0779759, 0.106204, 0.148417, 0.227351, 0.38454, 0.711232", \
            "0.0615021, 0.0777574, 0.10601, 0.148219, 0.227381, 0.384586, 0.71123", \
            "0.0675974, 0.0837855, 0.111088, 0.151738, 0.229769, 0.385937, 0.711742", \
            "0.0691782, 0.0850652, 0.112168, 0.152939, 0.230598, 0.386306, 0.711651" \
          );
        }
      }
      internal_power () {
        related_pin : "WL";
        rise_power (energy_7x7_d1) {
          index_1 ("0.02, 0.05, 0.1, 0.2, 0.4, 0.8, 1.6");
          index_2 ("0.001, 0.004, 0.01, 0.02, 0.04, 0.08, 0.16");
          values ( \
            "0.289797, 0.288221, 0.286653, 0.285774, 0.285446, 0.285574, 0.285995", \
            "0.291562, 0.289982, 0.288401, 0.2875, 0.287151, 0.287276, 0.287703", \
            "0.297498, 0.295903, 0.294279, 0.293308, 0.292892, 0.292998, 0.293446", \
            "0.318556, 0.316827, 0.314914, 0.313554, 0.312719, 0.312555, 0.312912", \
            "0.38479, 0.382258, 0.379327, 0.376669, 0.37426, 0.372705, 0.372177", \
            "0.531493, 0.528083, 0.523642, 0.51929, 0.514587, 0.510493, 0.507873", \
            "0.751604, 0.746611, 0.740196, 0.733781, 0.726239, 0.718331, 0.711738" \
          );
        }
        fall_power (energy_7x7_d1) {
          index_1 ("0.02, 0.05, 0.1, 0.2, 0.4, 0.8, 1.6");
          index_2 ("0.001, 0.004, 0.01, 0.02, 0.04, 0.08, 0.16");
          values ( \
            "0.295447, 0.293002, 0.28976, 0.286831, 0.284056, 0.281838, 0.280426", \
            "0.297384, 0.294941, 0.291702, 0.288776, 0.286, 0.283783, 0.282375", \
            "0.303808, 0.301371, 0.298141, 0.295219, 0.292441, 0.290224, 0.288824", \
            "0.325061, 0.322641, 0.319443, 0.31654, 0.313768, 0.311569, 0.310205", \
            "0.38951, 0.387057, 0.383781, 0.380745, 0.377792, 0.375448, 0.37403", \
            "0.536704, 0.533503, 0.529239, 0.525046, 0.520736, 0.517051, 0.514606", \
            "0.738286, 0.734685, 0.729809, 0.724951, 0.719779, 0.715234, 0.712113" \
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
            "0.176138, 0.193542, 0.222892, 0.266369, 0.349855, 0.514797, 0.841683", \
            "0.184181, 0.201593, 0.230936, 0.274428, 0.357948, 0.522901, 0.849775", \
            "0.19964, 0.217058, 0.246372, 0.289839, 0.37337, 0.538344, 0.865222", \
            "0.235172, 0.252452, 0.281538, 0.324772, 0.408112, 0.573026, 0.89991", \
            "0.309268, 0.326743, 0.355494, 0.398013, 0.480366, 0.64446, 0.970913", \
            "0.417666, 0.437954, 0.472021, 0.522282, 0.614133, 0.780453, 1.10607", \
            "0.564091, 0.588412, 0.629084, 0.688765, 0.798406, 0.998869, 1.35229" \
          );
        }
        rise_transition (delay_7x7_d1) {
          index_1 ("0.02, 0.05, 0.1, 0.2, 0.4, 0.8, 1.6");
          index_2 ("0.001, 0.004, 0.01, 0.02, 0.04, 0.08, 0.16");
          values ( \
            "0.0504482, 0.0662346, 0.0964852, 0.149354, 0.261932, 0.492404, 0.955177", \
            "0.050448, 0.0661863, 0.0963975, 0.149276, 0.261902, 0.492394, 0.955172", \
            "0.0506192, 0.0662984, 0.0963599, 0.149215, 0.26188, 0.492385, 0.955168", \
            "0.050997, 0.0665228, 0.0964063, 0.149253, 0.261889, 0.492375, 0.955162", \
            "0.0552084, 0.0698965, 0.0987992, 0.150261, 0.26209, 0.492384, 0.955171", \
            "0.0669176, 0.0844234, 0.118468, 0.174761, 0.282901, 0.501287, 0.955396", \
            "0.0831502, 0.104209, 0.144286, 0.210288, 0.338785, 0.573221, 1.00253" \
          );
        }
        cell_fall (delay_7x7_d1) {
          index_1 ("0.02, 0.05, 0.1, 0.2, 0.4, 0.8, 1.6");
          index_2 ("0.001, 0.004, 0.01, 0.02, 0.04, 0.08, 0.16");
          values ( \
            "0.247519, 0.267562, 0.301102, 0.348106, 0.42797, 0.568021, 0.829622", \
            "0.253982, 0.273998, 0.307462, 0.354379, 0.434179, 0.574207, 0.835801", \
            "0.26748, 0.287443, 0.320785, 0.36753, 0.447152, 0.58706, 0.848576", \
            "0.298309, 0.318212, 0.351316, 0.397696, 0.476853, 0.616339, 0.877515", \
            "0.354589, 0.375502, 0.40938, 0.455946, 0.534818, 0.673576, 0.933806", \
            "0.431015, 0.453876, 0.490915, 0.541251, 0.624717, 0.767467, 1.0278", \
            "0.539888, 0.565099, 0.605125, 0.658424, 0.744778, 0.889304, 1.1517" \
          );
        }
        fall_transition (delay_7x7_d1) {
          index_1 ("0.02, 0.05, 0.1, 0.2, 0.4, 0.8, 1.6");
          index_2 ("0.001, 0.004, 0.01, 0.02, 0.04, 0.08, 0.16");
          values ( \
            "0.0612023, 0.0775406, 0.105937, 0.148242, 0.227321, 0.384549, 0.711234", \
            "0.06139, 0.0777363, 0.106163, 0.148472, 0.227517, 0.384664, 0.711276", \
            "0.0616459, 0.0780492, 0.10652, 0.148867, 0.227865, 0.384887, 0.711364", \
            "0.0626789, 0.0791605, 0.10767, 0.149937, 0.228816, 0.385513, 0.711613", \
            "0.0712522, 0.0872621, 0.114448, 0.155352, 0.232725, 0.387882, 0.712531", \
            "0.0843416, 0.101861, 0.130894, 0.173167, 0.250785, 0.401516, 0.718418", \
            "0.102849, 0.120569, 0.150172, 0.191758, 0.267385, 0.416249, 0.731772" \
          );
        }
      }
      internal_power () {
        related_pin : "BL";
        rise_power (energy_7x7_d1) {
          index_1 ("0.02, 0.05, 0.1, 0.2, 0.4, 0.8, 1.6");
          index_2 ("0.001, 0.004, 0.01, 0.02, 0.04, 0.08, 0.16");
          values ( \
            "0.287904, 0.286341, 0.284799, 0.283953, 0.283649, 0.283763, 0.284123", \
            "0.283893, 0.282356, 0.280866, 0.280087, 0.279851, 0.279996, 0.280347", \
            "0.280842, 0.279332, 0.277882, 0.277139, 0.276955, 0.277151, 0.277521", \
            "0.282314, 0.280791, 0.279258, 0.278348, 0.278003, 0.278173, 0.278587", \
            "0.310107, 0.30781, 0.305275, 0.303114, 0.301336, 0.30039, 0.300195", \
            "0.37877, 0.375502, 0.37151, 0.367623, 0.363493, 0.360153, 0.358156", \
            "0.499592, 0.495362, 0.489576, 0.483451, 0.476348, 0.469357, 0.46385" \
          );
        }
        fall_power (energy_7x7_d1) {
          index_1 ("0.02, 0.05, 0.1, 0.2, 0.4, 0.8, 1.6");
          index_2 ("0.001, 0.004, 0.01, 0.02, 0.04, 0.08, 0.16");
          values ( \
            "0.293145, 0.290679, 0.28739, 0.284399, 0.281557, 0.279276, 0.277774", \
            "0.288486, 0.285975, 0.282576, 0.279427, 0.276413, 0.274024, 0.272483", \
            "0.285721, 0.283142, 0.279572, 0.276139, 0.272749, 0.270044, 0.268317", \
            "0.289829, 0.287083, 0.283131, 0.279061, 0.274708, 0.27102, 0.26858", \
            "0.316774, 0.313554, 0.308671, 0.303241, 0.296778, 0.29055, 0.2859", \
            "0.391329, 0.38752, 0.381412, 0.37419, 0.364917, 0.354739, 0.345872", \
            "0.524854, 0.520346, 0.512944, 0.503771, 0.491288, 0.476034, 0.460448" \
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
