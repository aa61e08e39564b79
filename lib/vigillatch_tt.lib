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
    cell_leakage_power : 2.93961;
    leakage_power () {
      value : 2.84837;
      when : "!BL&BL_N&!Q&!WL";
    }
    leakage_power () {
      value : 3.28289;
      when : "!BL&BL_N&Q&!WL";
    }
    leakage_power () {
      value : 3.60428;
      when : "BL&!BL_N&!Q&!WL";
    }
    leakage_power () {
      value : 2.52688;
      when : "BL&!BL_N&Q&!WL";
    }
    leakage_power () {
      value : 2.84837;
      when : "!BL&BL_N&!Q&WL";
    }
    leakage_power () {
      value : 2.52688;
      when : "BL&!BL_N&Q&WL";
    }
    pin (WL) {
      direction : input;
      clock : true;
      capacitance : 0.00390073;
      rise_capacitance : 0.00389455;
      fall_capacitance : 0.0039069;
      max_transition : 1.6;
      timing () {
        related_pin : "WL";
        timing_type : min_pulse_width;
        rise_constraint (pulse_3) {
          index_1 ("0.02, 0.2, 1.6");
          values ("0.154854, 0.279064, 0.676322");
        }
      }
    }
    pin (BL) {
      direction : input;
      capacitance : 0.000757714;
      rise_capacitance : 0.000758042;
      fall_capacitance : 0.000757387;
      max_transition : 1.6;
      timing () {
        related_pin : "WL";
        timing_type : setup_falling;
        rise_constraint (constraint_3x3) {
          index_1 ("0.02, 0.2, 1.6");
          index_2 ("0.02, 0.2, 1.6");
          values ( \
            "0.155033, 0.224622, 0.575944", \
            "0.21185, 0.282701, 0.664399", \
            "0.502857, 0.607809, 1.42431" \
          );
        }
        fall_constraint (constraint_3x3) {
          index_1 ("0.02, 0.2, 1.6");
          index_2 ("0.02, 0.2, 1.6");
          values ( \
            "0.138204, 0.206071, 0.524754", \
            "0.193602, 0.262576, 0.613782", \
            "0.461728, 0.571025, 1.40094" \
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
            "-0.13622, -0.200713, -0.532735", \
            "-0.194155, -0.258431, -0.620472", \
            "-0.488649, -0.590888, -1.38496" \
          );
        }
        fall_constraint (constraint_3x3) {
          index_1 ("0.02, 0.2, 1.6");
          index_2 ("0.02, 0.2, 1.6");
          values ( \
            "-0.131245, -0.197732, -0.510112", \
            "-0.18551, -0.253081, -0.59736", \
            "-0.448334, -0.555449, -1.36879" \
          );
        }
      }
    }
    pin (BL_N) {
      direction : input;
      capacitance : 0.000772995;
      rise_capacitance : 0.000773323;
      fall_capacitance : 0.000772667;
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
            "0.175649, 0.193167, 0.222621, 0.266125, 0.349581, 0.514517, 0.841418", \
            "0.183891, 0.201413, 0.230871, 0.274364, 0.357804, 0.522738, 0.849645", \
            "0.199273, 0.216807, 0.246279, 0.289735, 0.373123, 0.538046, 0.864968", \
            "0.234046, 0.251551, 0.280971, 0.324245, 0.407314, 0.572042, 0.898904", \
            "0.299454, 0.317524, 0.347435, 0.390707, 0.472916, 0.636798, 0.963117", \
            "0.388819, 0.40889, 0.441249, 0.486436, 0.56852, 0.731488, 1.05666", \
            "0.510141, 0.533363, 0.56971, 0.61826, 0.701407, 0.862621, 1.18581" \
          );
        }
        rise_transition (delay_7x7_d1) {
          index_1 ("0.02, 0.05, 0.1, 0.2, 0.4, 0.8, 1.6");
          index_2 ("0.001, 0.004, 0.01, 0.02, 0.04, 0.08, 0.16");
          values ( \
            "0.0499017, 0.0657572, 0.0960008, 0.148789, 0.261287, 0.491763, 0.954557", \
            "0.0500011, 0.06583, 0.0960611, 0.148825, 0.261298, 0.491767, 0.95456", \
            "0.0502649, 0.0661259, 0.0962702, 0.148952, 0.261344, 0.491783, 0.954566", \
            "0.0514885, 0.0671002, 0.0971511, 0.149553, 0.261536, 0.491852, 0.954608", \
            "0.0568313, 0.0720483, 0.101416, 0.15235, 0.26261, 0.492139, 0.954755", \
            "0.0665724, 0.082796, 0.112163, 0.160662, 0.267291, 0.493822, 0.955466", \
            "0.0824115, 0.0994769, 0.128833, 0.175058, 0.275695, 0.49681, 0.956921" \
          );
        }
        cell_fall (delay_7x7_d1) {
          index_1 ("0.02, 0.05, 0.1, 0.2, 0.4, 0.8, 1.6");
          index_2 ("0.001, 0.004, 0.01, 0.02, 0.04, 0.08, 0.16");
          values ( \
            "0.249638, 0.269843, 0.303551, 0.350702, 0.430705, 0.570857, 0.832505", \
            "0.258013, 0.278226, 0.311937, 0.359089, 0.43909, 0.579242, 0.84089", \
            "0.273869, 0.294102, 0.327821, 0.374973, 0.45497, 0.595118, 0.856766", \
            "0.309986, 0.330348, 0.364097, 0.411246, 0.491236, 0.631376, 0.893027", \
            "0.38821, 0.408338, 0.44185, 0.488845, 0.568651, 0.708677, 0.970285", \
            "0.520709, 0.541638, 0.575733, 0.622764, 0.702398, 0.842149, 1.10336", \
            "0.683207, 0.70394, 0.737713, 0.784455, 0.863784, 1.0031, 1.26375" \
          );
        }
        fall_transition (delay_7x7_d1) {
          index_1 ("0.02, 0.05, 0.1, 0.2, 0.4, 0.8, 1.6");
          index_2 ("0.001, 0.004, 0.01, 0.02, 0.04, 0.08, 0.16");
          values ( \
            "0.0606729, 0.0770963, 0.105563, 0.147916, 0.227023, 0.384232, 0.710848", \
            "0.060733, 0.0771325, 0.105584, 0.147928, 0.227025, 0.384233, 0.710849", \
            "0.060926, 0.0772724, 0.105673, 0.147977, 0.227055, 0.384241, 0.710853", \
            "0.0615827, 0.0776639, 0.105898, 0.148133, 0.227163, 0.384259, 0.710857", \
            "0.0610677, 0.0773941, 0.105762, 0.148003, 0.227174, 0.384296, 0.710866", \
            "0.0670941, 0.0833014, 0.110711, 0.151513, 0.229487, 0.385602, 0.71137", \
            "0.0685512, 0.0847358, 0.111947, 0.152688, 0.230362, 0.385937, 0.711179" \
          );
        }
      }
      internal_power () {
        related_pin : "WL";
        rise_power (energy_7x7_d1) {
          index_1 ("0.02, 0.05, 0.1, 0.2, 0.4, 0.8, 1.6");
          index_2 ("0.001, 0.004, 0.01, 0.02, 0.04, 0.08, 0.16");
          values ( \
            "0.290482, 0.288879, 0.287289, 0.286403, 0.286076, 0.286203, 0.286619", \
            "0.292218, 0.29061, 0.289007, 0.288098, 0.287751, 0.287874, 0.288297", \
            "0.29808, 0.296457, 0.294813, 0.293834, 0.29342, 0.293527, 0.293973", \
            "0.31898, 0.317228, 0.315297, 0.313931, 0.313097, 0.312936, 0.313296", \
            "0.384954, 0.382378, 0.379423, 0.376749, 0.374332, 0.372774, 0.372247", \
            "0.531453, 0.528, 0.523523, 0.519145, 0.514425, 0.510321, 0.507697", \
            "0.751702, 0.74665, 0.740182, 0.733729, 0.726161, 0.718235, 0.711633" \
          );
        }
        fall_power (energy_7x7_d1) {
          index_1 ("0.02, 0.05, 0.1, 0.2, 0.4, 0.8, 1.6");
          index_2 ("0.001, 0.004, 0.01, 0.02, 0.04, 0.08, 0.16");
          values ( \
            "0.293439, 0.290952, 0.287644, 0.284654, 0.281823, 0.279566, 0.278136", \
            "0.295217, 0.292733, 0.28943, 0.286443, 0.283612, 0.281356, 0.279928", \
            "0.301418, 0.298938, 0.295644, 0.292662, 0.289828, 0.287572, 0.286151", \
            "0.322273, 0.319811, 0.31655, 0.313588, 0.310761, 0.30852, 0.307132", \
            "0.386111, 0.383623, 0.380295, 0.377212, 0.374215, 0.371835, 0.370396", \
            "0.533367, 0.530127, 0.525812, 0.521577, 0.517226, 0.513508, 0.511043", \
            "0.735565, 0.731914, 0.72698, 0.722071, 0.71685, 0.712261, 0.709112" \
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
            "0.175661, 0.193182, 0.222635, 0.266148, 0.349617, 0.514556, 0.841452", \
            "0.183703, 0.201235, 0.230678, 0.274205, 0.357709, 0.522659, 0.849544", \
            "0.199164, 0.216702, 0.246115, 0.289615, 0.37313, 0.538101, 0.864989", \
            "0.234701, 0.252103, 0.281285, 0.324552, 0.407874, 0.572784, 0.899678", \
            "0.308764, 0.326411, 0.355268, 0.397823, 0.480154, 0.644244, 0.970705", \
            "0.417189, 0.437629, 0.471805, 0.522105, 0.613964, 0.780299, 1.10592", \
            "0.563625, 0.588113, 0.628918, 0.688655, 0.798324, 0.998827, 1.35227" \
          );
        }
        rise_transition (delay_7x7_d1) {
          index_1 ("0.02, 0.05, 0.1, 0.2, 0.4, 0.8, 1.6");
          index_2 ("0.001, 0.004, 0.01, 0.02, 0.04, 0.08, 0.16");
          values ( \
            "0.0498707, 0.0657203, 0.0959599, 0.148756, 0.261276, 0.491759, 0.954555", \
            "0.0498675, 0.065672, 0.095866, 0.148675, 0.261243, 0.491747, 0.954551", \
            "0.0500001, 0.0657768, 0.0958346, 0.148616, 0.261222, 0.49174, 0.954545", \
            "0.0503792, 0.065984, 0.0958913, 0.14865, 0.261234, 0.491726, 0.954542", \
            "0.0548163, 0.0692923, 0.09833, 0.149679, 0.261449, 0.491737, 0.954547", \
            "0.0663459, 0.0838619, 0.117825, 0.174114, 0.282245, 0.500649, 0.954771", \
            "0.0824405, 0.103489, 0.14359, 0.209554, 0.33807, 0.57257, 1.00188" \
          );
        }
        cell_fall (delay_7x7_d1) {
          index_1 ("0.02, 0.05, 0.1, 0.2, 0.4, 0.8, 1.6");
          index_2 ("0.001, 0.004, 0.01, 0.02, 0.04, 0.08, 0.16");
          values ( \
            "0.247385, 0.267581, 0.301269, 0.348398, 0.428387, 0.568538, 0.830185", \
            "0.253848, 0.274016, 0.307628, 0.35467, 0.434594, 0.574719, 0.836359", \
            "0.26734, 0.287459, 0.320949, 0.367819, 0.447563, 0.587566, 0.849127", \
            "0.298193, 0.318238, 0.3515, 0.398015, 0.477285, 0.616866, 0.878087", \
            "0.354539, 0.375627, 0.409655, 0.456351, 0.535338, 0.674186, 0.934457", \
            "0.431226, 0.45428, 0.491482, 0.541948, 0.625525, 0.768334, 1.02869", \
            "0.540398, 0.565799, 0.606025, 0.659484, 0.745962, 0.89059, 1.15301" \
          );
        }
        fall_transition (delay_7x7_d1) {
          index_1 ("0.02, 0.05, 0.1, 0.2, 0.4, 0.8, 1.6");
          index_2 ("0.001, 0.004, 0.01, 0.02, 0.04, 0.08, 0.16");
          values ( \
            "0.0607204, 0.0771519, 0.105627, 0.147981, 0.227077, 0.384262, 0.710859", \
            "0.0609179, 0.0773537, 0.105858, 0.148216, 0.227275, 0.38438, 0.710902", \
            "0.0611876, 0.0776631, 0.106216, 0.14861, 0.227631, 0.384606, 0.710991", \
            "0.0622172, 0.0788122, 0.107382, 0.149721, 0.228567, 0.38522, 0.711239", \
            "0.070723, 0.0868255, 0.114106, 0.15507, 0.232459, 0.387596, 0.712162", \
            "0.0837903, 0.101381, 0.13048, 0.172852, 0.250499, 0.401163, 0.718012", \
            "0.102257, 0.120051, 0.14982, 0.191415, 0.267103, 0.415969, 0.731375" \
          );
        }
      }
      internal_power () {
        related_pin : "BL";
        rise_power (energy_7x7_d1) {
          index_1 ("0.02, 0.05, 0.1, 0.2, 0.4, 0.8, 1.6");
          index_2 ("0.001, 0.004, 0.01, 0.02, 0.04, 0.08, 0.16");
          values ( \
            "0.289558, 0.287962, 0.286388, 0.285522, 0.285207, 0.285316, 0.285674", \
            "0.285523, 0.283953, 0.282432, 0.281634, 0.281388, 0.281528, 0.281877", \
            "0.282451, 0.28091, 0.279429, 0.278668, 0.278475, 0.278666, 0.279034", \
            "0.283902, 0.282355, 0.280793, 0.279865, 0.279508, 0.279673, 0.280084", \
            "0.311672, 0.309329, 0.306766, 0.304587, 0.302797, 0.301843, 0.301646", \
            "0.380366, 0.377047, 0.37301, 0.369097, 0.364945, 0.361591, 0.359586", \
            "0.501249, 0.496963, 0.491126, 0.484965, 0.477833, 0.47082, 0.465297" \
          );
        }
        fall_power (energy_7x7_d1) {
          index_1 ("0.02, 0.05, 0.1, 0.2, 0.4, 0.8, 1.6");
          index_2 ("0.001, 0.004, 0.01, 0.02, 0.04, 0.08, 0.16");
          values ( \
            "0.292391, 0.289889, 0.286546, 0.283508, 0.280625, 0.278311, 0.276787", \
            "0.287776, 0.285228, 0.281774, 0.278577, 0.275519, 0.273094, 0.271526", \
            "0.285056, 0.28244, 0.278817, 0.275333, 0.271895, 0.269149, 0.267392", \
            "0.289205, 0.286426, 0.282424, 0.2783, 0.273898, 0.270165, 0.267692", \
            "0.316281, 0.313031, 0.308103, 0.302629, 0.296118, 0.289844, 0.285158", \
            "0.390964, 0.387127, 0.380977, 0.373709, 0.364384, 0.354152, 0.345236", \
            "0.524605, 0.520065, 0.512622, 0.5034, 0.490864, 0.47555, 0.459902" \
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
