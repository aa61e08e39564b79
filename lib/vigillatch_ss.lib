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
            "0.0382477, 0.0595477, 0.0993249, 0.163595, 0.2907, 0.543814, 1.04979", \
            "0.0474147, 0.0677478, 0.107455, 0.172097, 0.299641, 0.553116, 1.05891", \
            "0.0601273, 0.0846113, 0.123248, 0.187511, 0.315069, 0.568817, 1.07492", \
            "0.0781604, 0.109326, 0.157141, 0.220968, 0.347622, 0.600956, 1.10712", \
            "0.106907, 0.146928, 0.207783, 0.28778, 0.41645, 0.667891, 1.1728", \
            "0.152685, 0.205573, 0.284422, 0.386545, 0.549014, 0.807341, 1.30841", \
            "0.226889, 0.297726, 0.402585, 0.535886, 0.743875, 1.07143, 1.58908" \
          );
        }
        rise_transition (delay_7x7_d1) {
          index_1 ("0.02, 0.05, 0.1, 0.2, 0.4, 0.8, 1.6");
          index_2 ("0.001, 0.004, 0.01, 0.02, 0.04, 0.08, 0.16");
          values ( \
            "0.0304112, 0.0575252, 0.111933, 0.202703, 0.38426, 0.747399, 1.47368", \
            "0.0326191, 0.0574616, 0.111937, 0.202704, 0.384258, 0.747399, 1.47368", \
            "0.0453537, 0.0650181, 0.113121, 0.202727, 0.384265, 0.747394, 1.47367", \
            "0.0602275, 0.087069, 0.1293, 0.20813, 0.384324, 0.747413, 1.47368", \
            "0.0846671, 0.116783, 0.169707, 0.242146, 0.398186, 0.747438, 1.47368", \
            "0.125535, 0.167006, 0.230786, 0.319345, 0.467601, 0.778177, 1.47368", \
            "0.192971, 0.249665, 0.332821, 0.440328, 0.619222, 0.918333, 1.53826" \
          );
        }
        cell_fall (delay_7x7_d1) {
          index_1 ("0.02, 0.05, 0.1, 0.2, 0.4, 0.8, 1.6");
          index_2 ("0.001, 0.004, 0.01, 0.02, 0.04, 0.08, 0.16");
          values ( \
            "0.0315629, 0.0466358, 0.075036, 0.121082, 0.212257, 0.39381, 0.756981", \
            "0.039707, 0.0545923, 0.0830369, 0.12932, 0.220747, 0.402569, 0.765407", \
            "0.0473551, 0.0677779, 0.0977875, 0.143858, 0.235262, 0.417224, 0.780314", \
            "0.0550797, 0.0827398, 0.123622, 0.174742, 0.265514, 0.447089, 0.810132", \
            "0.0619074, 0.0988767, 0.153753, 0.223139, 0.328581, 0.508871, 0.870816", \
            "0.063018, 0.112881, 0.186568, 0.279571, 0.421693, 0.635774, 0.995578", \
            "0.0482013, 0.115414, 0.214796, 0.34003, 0.530774, 0.818579, 1.25001" \
          );
        }
        fall_transition (delay_7x7_d1) {
          index_1 ("0.02, 0.05, 0.1, 0.2, 0.4, 0.8, 1.6");
          index_2 ("0.001, 0.004, 0.01, 0.02, 0.04, 0.08, 0.16");
          values ( \
            "0.0194814, 0.0378077, 0.0746631, 0.136183, 0.259272, 0.505499, 0.99797", \
            "0.0226281, 0.0384113, 0.0746631, 0.136183, 0.259273, 0.505504, 0.997972", \
            "0.0340267, 0.048743, 0.0785221, 0.13621, 0.259291, 0.505499, 0.997962", \
            "0.0509667, 0.07112, 0.101262, 0.148952, 0.26086, 0.505545, 0.99797", \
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
            "0.0398104, 0.041458, 0.042771, 0.0435147, 0.0439817, 0.0441546, 0.0429771", \
            "0.0392972, 0.0402478, 0.0415341, 0.0425789, 0.0433901, 0.0438223, 0.04276", \
            "0.040979, 0.0409437, 0.0414065, 0.0421412, 0.0429576, 0.0435512, 0.0426956", \
            "0.0460453, 0.0449326, 0.0439118, 0.0434766, 0.0434789, 0.0437016, 0.0428662", \
            "0.057688, 0.0553449, 0.0525744, 0.0500402, 0.0477979, 0.0462232, 0.0443699", \
            "0.0826114, 0.0788966, 0.0738609, 0.0685601, 0.0624264, 0.056499, 0.0510317", \
            "0.134066, 0.128928, 0.121285, 0.112317, 0.100693, 0.0872573, 0.0734761" \
          );
        }
        fall_power (energy_7x7_d1) {
          index_1 ("0.02, 0.05, 0.1, 0.2, 0.4, 0.8, 1.6");
          index_2 ("0.001, 0.004, 0.01, 0.02, 0.04, 0.08, 0.16");
          values ( \
            "-0.0123514, -0.0109622, -0.00981642, -0.00916342, -0.0087566, -0.00851367, -0.0083324", \
            "-0.0130148, -0.0119848, -0.0107841, -0.00989258, -0.00922949, -0.00876313, -0.0085439", \
            "-0.0116771, -0.0114435, -0.0108068, -0.0101026, -0.00944044, -0.00895355, -0.00861312", \
            "-0.00684228, -0.00770055, -0.00835325, -0.00858271, -0.00857769, -0.00848949, -0.00840841", \
            "0.00481562, 0.00273134, 0.000203013, -0.00199554, -0.00396818, -0.00550272, -0.00660896", \
            "0.0298895, 0.0266007, 0.0219012, 0.0167995, 0.0109881, 0.00539696, 0.000702636", \
            "0.0815978, 0.0771366, 0.0702069, 0.0616821, 0.050252, 0.0371235, 0.0242177" \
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
          values ("0.211745, 0.348623, 0.957515");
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
            "0.211973, 0.285076, 0.748848", \
            "0.275673, 0.348464, 0.832587", \
            "0.703871, 0.804279, 1.5606" \
          );
        }
        fall_constraint (constraint_3x3) {
          index_1 ("0.02, 0.2, 1.6");
          index_2 ("0.02, 0.2, 1.6");
          values ( \
            "0.189534, 0.260484, 0.694501", \
            "0.250357, 0.322326, 0.777994", \
            "0.653272, 0.757774, 1.52887" \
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
            "-0.183512, -0.250656, -0.68781", \
            "-0.247111, -0.314545, -0.772501", \
            "-0.680462, -0.776465, -1.50085" \
          );
        }
        fall_constraint (constraint_3x3) {
          index_1 ("0.02, 0.2, 1.6");
          index_2 ("0.02, 0.2, 1.6");
          values ( \
            "-0.180692, -0.250656, -0.674951", \
            "-0.24073, -0.311129, -0.756646", \
            "-0.634539, -0.736826, -1.48841" \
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
            "0.243885, 0.271254, 0.317766, 0.386317, 0.516918, 0.773974, 1.28334", \
            "0.253281, 0.280647, 0.327154, 0.395698, 0.526296, 0.783473, 1.29261", \
            "0.26986, 0.297226, 0.343721, 0.412242, 0.542814, 0.800078, 1.30948", \
            "0.306111, 0.333506, 0.379955, 0.448381, 0.578823, 0.836086, 1.34566", \
            "0.3839, 0.411065, 0.457059, 0.524989, 0.654764, 0.911604, 1.42101", \
            "0.509679, 0.539173, 0.587575, 0.656985, 0.786191, 1.04197, 1.55063", \
            "0.688293, 0.72179, 0.775422, 0.848842, 0.979156, 1.23387, 1.74099" \
          );
        }
        rise_transition (delay_7x7_d1) {
          index_1 ("0.02, 0.05, 0.1, 0.2, 0.4, 0.8, 1.6");
          index_2 ("0.001, 0.004, 0.01, 0.02, 0.04, 0.08, 0.16");
          values ( \
            "0.0758924, 0.101455, 0.149818, 0.233584, 0.410488, 0.772603, 1.49961", \
            "0.0758987, 0.101471, 0.149843, 0.2336, 0.410495, 0.772601, 1.49962", \
            "0.0760663, 0.10162, 0.149939, 0.233676, 0.410521, 0.772608, 1.49961", \
            "0.0769404, 0.102348, 0.150526, 0.233993, 0.410629, 0.772646, 1.49962", \
            "0.0792615, 0.104207, 0.152054, 0.235029, 0.411039, 0.772777, 1.49968", \
            "0.0917477, 0.116653, 0.163344, 0.24294, 0.414634, 0.77369, 1.50012", \
            "0.110356, 0.136908, 0.183873, 0.259691, 0.424229, 0.777412, 1.50161" \
          );
        }
        cell_fall (delay_7x7_d1) {
          index_1 ("0.02, 0.05, 0.1, 0.2, 0.4, 0.8, 1.6");
          index_2 ("0.001, 0.004, 0.01, 0.02, 0.04, 0.08, 0.16");
          values ( \
            "0.38233, 0.413906, 0.465652, 0.536597, 0.655071, 0.859215, 1.23511", \
            "0.391793, 0.423374, 0.475123, 0.546067, 0.664539, 0.868805, 1.24451", \
            "0.408664, 0.440251, 0.492002, 0.562949, 0.681419, 0.885767, 1.26171", \
            "0.446044, 0.477633, 0.52942, 0.600358, 0.718822, 0.923176, 1.29925", \
            "0.528201, 0.559813, 0.611589, 0.682528, 0.800962, 1.00531, 1.38142", \
            "0.696393, 0.727749, 0.779177, 0.849785, 0.967933, 1.1721, 1.54811", \
            "0.947116, 0.978711, 1.02997, 1.1002, 1.21783, 1.42137, 1.7969" \
          );
        }
        fall_transition (delay_7x7_d1) {
          index_1 ("0.02, 0.05, 0.1, 0.2, 0.4, 0.8, 1.6");
          index_2 ("0.001, 0.004, 0.01, 0.02, 0.04, 0.08, 0.16");
          values ( \
            "0.0953368, 0.120212, 0.162477, 0.224697, 0.340449, 0.569143, 1.04238", \
            "0.0953187, 0.120211, 0.162476, 0.224681, 0.340444, 0.569147, 1.0424", \
            "0.0954441, 0.12025, 0.162524, 0.224712, 0.340459, 0.569144, 1.04238", \
            "0.0958388, 0.120612, 0.162712, 0.224885, 0.340531, 0.569166, 1.04238", \
            "0.0958536, 0.120609, 0.162655, 0.224757, 0.340473, 0.569141, 1.04235", \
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
            "0.235568, 0.234573, 0.233753, 0.233511, 0.233671, 0.233894, 0.232514", \
            "0.236102, 0.235101, 0.234272, 0.234021, 0.234176, 0.234462, 0.233097", \
            "0.238146, 0.237056, 0.236204, 0.235924, 0.236061, 0.236368, 0.235082", \
            "0.245486, 0.244436, 0.243493, 0.2431, 0.243151, 0.243456, 0.242294", \
            "0.271327, 0.269947, 0.268467, 0.267481, 0.266956, 0.26691, 0.265741", \
            "0.34549, 0.343486, 0.340963, 0.338756, 0.33685, 0.335626, 0.333995", \
            "0.478082, 0.475001, 0.471098, 0.467423, 0.463605, 0.460281, 0.457424" \
          );
        }
        fall_power (energy_7x7_d1) {
          index_1 ("0.02, 0.05, 0.1, 0.2, 0.4, 0.8, 1.6");
          index_2 ("0.001, 0.004, 0.01, 0.02, 0.04, 0.08, 0.16");
          values ( \
            "0.239983, 0.238084, 0.235679, 0.233566, 0.231646, 0.230114, 0.229111", \
            "0.240484, 0.238585, 0.236179, 0.234067, 0.232146, 0.230678, 0.229681", \
            "0.242601, 0.240639, 0.238234, 0.236121, 0.234198, 0.232746, 0.231766", \
            "0.250308, 0.24841, 0.246011, 0.243899, 0.241971, 0.24052, 0.239568", \
            "0.275517, 0.27364, 0.271268, 0.269172, 0.267252, 0.265822, 0.264916", \
            "0.349308, 0.347296, 0.344681, 0.342285, 0.340016, 0.338296, 0.337223", \
            "0.4785, 0.475987, 0.472697, 0.469555, 0.466405, 0.463859, 0.462193" \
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
            "0.243903, 0.271272, 0.317787, 0.38634, 0.516943, 0.774046, 1.28348", \
            "0.2534, 0.280775, 0.327306, 0.395881, 0.526519, 0.783689, 1.29278", \
            "0.270562, 0.297959, 0.344497, 0.413077, 0.543746, 0.801004, 1.31032", \
            "0.308543, 0.336003, 0.382494, 0.450974, 0.581622, 0.838931, 1.34841", \
            "0.392671, 0.419644, 0.465206, 0.532916, 0.66304, 0.920136, 1.42961", \
            "0.544832, 0.574535, 0.623456, 0.69322, 0.822568, 1.07842, 1.58718", \
            "0.769932, 0.804379, 0.861726, 0.945107, 1.09658, 1.36846, 1.8771" \
          );
        }
        rise_transition (delay_7x7_d1) {
          index_1 ("0.02, 0.05, 0.1, 0.2, 0.4, 0.8, 1.6");
          index_2 ("0.001, 0.004, 0.01, 0.02, 0.04, 0.08, 0.16");
          values ( \
            "0.0758779, 0.10144, 0.149806, 0.233573, 0.410484, 0.772599, 1.49962", \
            "0.0757187, 0.101293, 0.149668, 0.233464, 0.410441, 0.772583, 1.49961", \
            "0.0757427, 0.101245, 0.149582, 0.233382, 0.4104, 0.772565, 1.4996", \
            "0.076, 0.101446, 0.149669, 0.23332, 0.410365, 0.772547, 1.49958", \
            "0.0766296, 0.101603, 0.149558, 0.233116, 0.410264, 0.772502, 1.49955", \
            "0.0912735, 0.116283, 0.162789, 0.241927, 0.413321, 0.772669, 1.49954", \
            "0.111414, 0.140368, 0.195559, 0.287038, 0.464025, 0.803543, 1.50473" \
          );
        }
        cell_fall (delay_7x7_d1) {
          index_1 ("0.02, 0.05, 0.1, 0.2, 0.4, 0.8, 1.6");
          index_2 ("0.001, 0.004, 0.01, 0.02, 0.04, 0.08, 0.16");
          values ( \
            "0.379637, 0.411207, 0.462947, 0.533884, 0.652355, 0.856591, 1.23256", \
            "0.387341, 0.41888, 0.470554, 0.541426, 0.659865, 0.864174, 1.23999", \
            "0.40243, 0.433913, 0.48549, 0.556246, 0.674602, 0.878955, 1.25498", \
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
            "0.0953496, 0.12024, 0.162505, 0.224716, 0.34047, 0.569153, 1.04239", \
            "0.0954469, 0.120384, 0.16269, 0.224913, 0.340632, 0.569254, 1.04242", \
            "0.0956335, 0.120633, 0.162972, 0.225235, 0.340892, 0.569395, 1.04249", \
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
            "0.235708, 0.234716, 0.233901, 0.233665, 0.233829, 0.234015, 0.232582", \
            "0.233203, 0.232231, 0.231458, 0.23127, 0.23147, 0.231677, 0.230034", \
            "0.23057, 0.22962, 0.22888, 0.228733, 0.228976, 0.229286, 0.227813", \
            "0.228869, 0.227938, 0.227205, 0.227051, 0.227323, 0.227717, 0.22648", \
            "0.233459, 0.232331, 0.231259, 0.230722, 0.23067, 0.230966, 0.229895", \
            "0.258798, 0.256901, 0.254726, 0.253011, 0.251646, 0.250924, 0.249527", \
            "0.317438, 0.314624, 0.311238, 0.308019, 0.304692, 0.301995, 0.299525" \
          );
        }
        fall_power (energy_7x7_d1) {
          index_1 ("0.02, 0.05, 0.1, 0.2, 0.4, 0.8, 1.6");
          index_2 ("0.001, 0.004, 0.01, 0.02, 0.04, 0.08, 0.16");
          values ( \
            "0.24013, 0.238231, 0.23582, 0.2337, 0.231773, 0.230211, 0.229153", \
            "0.237064, 0.235136, 0.232665, 0.230469, 0.228471, 0.226895, 0.225673", \
            "0.233957, 0.231994, 0.229442, 0.227126, 0.225001, 0.223425, 0.222295", \
            "0.232484, 0.23046, 0.22776, 0.225202, 0.222754, 0.220938, 0.219801", \
            "0.238435, 0.236234, 0.233175, 0.230067, 0.226799, 0.224139, 0.222442", \
            "0.264566, 0.26195, 0.258088, 0.253873, 0.248914, 0.244152, 0.240562", \
            "0.325983, 0.322844, 0.318013, 0.312457, 0.305435, 0.29775, 0.290972" \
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
    cell_leakage_power : 654.543;
    leakage_power () {
      value : 527.865;
      when : "!D&!Q&!WE";
    }
    leakage_power () {
      value : 645.864;
      when : "!D&Q&!WE";
    }
    leakage_power () {
      value : 738.831;
      when : "D&!Q&!WE";
    }
    leakage_power () {
      value : 662.957;
      when : "D&Q&!WE";
    }
    leakage_power () {
      value : 608.324;
      when : "!D&!Q&WE";
    }
    leakage_power () {
      value : 743.416;
      when : "D&Q&WE";
    }
    pin (D) {
      direction : input;
      capacitance : 0.00634719;
      rise_capacitance : 0.00634662;
      fall_capacitance : 0.00634776;
      max_transition : 1.6;
      timing () {
        related_pin : "WE";
        timing_type : setup_falling;
        rise_constraint (constraint_3x3) {
          index_1 ("0.02, 0.2, 1.6");
          index_2 ("0.02, 0.2, 1.6");
          values ( \
            "0.562366, 0.53751, 0.681383", \
            "0.612734, 0.587188, 0.727444", \
            "0.865037, 0.840675, 0.948267" \
          );
        }
        fall_constraint (constraint_3x3) {
          index_1 ("0.02, 0.2, 1.6");
          index_2 ("0.02, 0.2, 1.6");
          values ( \
            "0.636012, 0.580909, 0.435886", \
            "0.693745, 0.637721, 0.488852", \
            "1.05619, 1.00243, 0.824532" \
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
            "-0.219042, -0.257746, -0.397577", \
            "-0.269799, -0.307713, -0.441518", \
            "-0.480238, -0.502958, -0.645641" \
          );
        }
        fall_constraint (constraint_3x3) {
          index_1 ("0.02, 0.2, 1.6");
          index_2 ("0.02, 0.2, 1.6");
          values ( \
            "-0.244984, -0.232223, -0.151431", \
            "-0.301703, -0.288925, -0.202695", \
            "-0.634539, -0.609982, -0.490148" \
          );
        }
      }
    }
    pin (WE) {
      direction : input;
      clock : true;
      capacitance : 0.0110741;
      rise_capacitance : 0.0110655;
      fall_capacitance : 0.0110827;
      max_transition : 1.6;
      timing () {
        related_pin : "WE";
        timing_type : min_pulse_width;
        rise_constraint (pulse_3) {
          index_1 ("0.02, 0.2, 1.6");
          values ("0.607832, 0.604876, 0.776738");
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
            "0.255427, 0.28546, 0.337138, 0.412425, 0.550137, 0.817242, 1.33892", \
            "0.263292, 0.29332, 0.344991, 0.420279, 0.558002, 0.825194, 1.34662", \
            "0.276788, 0.3069, 0.358557, 0.433824, 0.571552, 0.838816, 1.36028", \
            "0.30351, 0.333532, 0.3851, 0.460247, 0.597921, 0.865238, 1.38677", \
            "0.35364, 0.383624, 0.434848, 0.509557, 0.646795, 0.913809, 1.43499", \
            "0.417076, 0.448802, 0.502148, 0.578833, 0.717879, 0.984839, 1.50569", \
            "0.480351, 0.51532, 0.572886, 0.653524, 0.795608, 1.06581, 1.58926" \
          );
        }
        rise_transition (delay_7x7_d1) {
          index_1 ("0.02, 0.05, 0.1, 0.2, 0.4, 0.8, 1.6");
          index_2 ("0.001, 0.004, 0.01, 0.02, 0.04, 0.08, 0.16");
          values ( \
            "0.0840549, 0.112434, 0.165221, 0.251168, 0.428743, 0.794798, 1.52025", \
            "0.0840656, 0.112449, 0.165227, 0.251176, 0.428749, 0.794791, 1.52023", \
            "0.0842231, 0.112566, 0.165301, 0.251218, 0.428775, 0.794785, 1.52018", \
            "0.084766, 0.113054, 0.165569, 0.251433, 0.428911, 0.79476, 1.52004", \
            "0.0881567, 0.115782, 0.167619, 0.252821, 0.429653, 0.794905, 1.51988", \
            "0.0984732, 0.126159, 0.177998, 0.262348, 0.436172, 0.797586, 1.52032", \
            "0.115008, 0.143901, 0.196208, 0.27917, 0.450187, 0.808615, 1.52679" \
          );
        }
        cell_fall (delay_7x7_d1) {
          index_1 ("0.02, 0.05, 0.1, 0.2, 0.4, 0.8, 1.6");
          index_2 ("0.001, 0.004, 0.01, 0.02, 0.04, 0.08, 0.16");
          values ( \
            "0.293036, 0.324332, 0.375677, 0.446373, 0.566392, 0.781447, 1.1803", \
            "0.301648, 0.332954, 0.384304, 0.455002, 0.575021, 0.790157, 1.18879", \
            "0.316917, 0.348258, 0.399624, 0.470326, 0.590345, 0.805495, 1.20396", \
            "0.345298, 0.37669, 0.428148, 0.498879, 0.618916, 0.834094, 1.23272", \
            "0.396635, 0.427804, 0.478973, 0.549515, 0.669432, 0.884625, 1.28308", \
            "0.46282, 0.493127, 0.54309, 0.612466, 0.731024, 0.945506, 1.34343", \
            "0.510564, 0.541022, 0.591223, 0.660948, 0.780003, 0.994041, 1.39021" \
          );
        }
        fall_transition (delay_7x7_d1) {
          index_1 ("0.02, 0.05, 0.1, 0.2, 0.4, 0.8, 1.6");
          index_2 ("0.001, 0.004, 0.01, 0.02, 0.04, 0.08, 0.16");
          values ( \
            "0.0925801, 0.117096, 0.159138, 0.222844, 0.346665, 0.598057, 1.07548", \
            "0.0925721, 0.117082, 0.159125, 0.222835, 0.346661, 0.598054, 1.07548", \
            "0.0926372, 0.11716, 0.15915, 0.222858, 0.346677, 0.598034, 1.07546", \
            "0.0930596, 0.117286, 0.159345, 0.222978, 0.346724, 0.598015, 1.07538", \
            "0.091379, 0.116301, 0.15868, 0.222528, 0.34649, 0.597776, 1.07513", \
            "0.0925113, 0.116141, 0.157596, 0.220954, 0.345046, 0.596713, 1.07456", \
            "0.0934209, 0.117467, 0.159218, 0.222791, 0.346156, 0.595668, 1.07219" \
          );
        }
      }
      internal_power () {
        related_pin : "WE";
        rise_power (energy_7x7_d1) {
          index_1 ("0.02, 0.05, 0.1, 0.2, 0.4, 0.8, 1.6");
          index_2 ("0.001, 0.004, 0.01, 0.02, 0.04, 0.08, 0.16");
          values ( \
            "0.437093, 0.436155, 0.435336, 0.435019, 0.434491, 0.434198, 0.432247", \
            "0.435952, 0.434988, 0.434142, 0.433812, 0.433284, 0.433057, 0.431103", \
            "0.43569, 0.435043, 0.434152, 0.43379, 0.433251, 0.433055, 0.431241", \
            "0.438782, 0.437699, 0.436687, 0.436209, 0.435593, 0.435448, 0.433998", \
            "0.45288, 0.451397, 0.449828, 0.448785, 0.447641, 0.44722, 0.445917", \
            "0.496349, 0.494124, 0.491561, 0.489475, 0.487248, 0.485993, 0.484606", \
            "0.596855, 0.593713, 0.589827, 0.58631, 0.582342, 0.579401, 0.577395" \
          );
        }
        fall_power (energy_7x7_d1) {
          index_1 ("0.02, 0.05, 0.1, 0.2, 0.4, 0.8, 1.6");
          index_2 ("0.001, 0.004, 0.01, 0.02, 0.04, 0.08, 0.16");
          values ( \
            "0.512515, 0.511276, 0.509397, 0.507331, 0.505254, 0.503883, 0.503242", \
            "0.511379, 0.510134, 0.508246, 0.506174, 0.504094, 0.502752, 0.502019", \
            "0.512496, 0.511377, 0.509479, 0.507396, 0.505309, 0.503916, 0.50302", \
            "0.517954, 0.516705, 0.514808, 0.512725, 0.510645, 0.50929, 0.508676", \
            "0.53077, 0.52947, 0.527503, 0.525376, 0.523283, 0.52197, 0.521459", \
            "0.562557, 0.56095, 0.55859, 0.556105, 0.553689, 0.55216, 0.551557", \
            "0.630453, 0.628746, 0.626223, 0.623561, 0.620936, 0.619227, 0.618519" \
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
            "0.277461, 0.307412, 0.358926, 0.434053, 0.571726, 0.838962, 1.36037", \
            "0.285674, 0.315625, 0.367135, 0.44226, 0.579933, 0.847177, 1.36831", \
            "0.300185, 0.330142, 0.381643, 0.456747, 0.594409, 0.861728, 1.38302", \
            "0.328889, 0.358849, 0.410305, 0.485322, 0.622917, 0.890241, 1.41163", \
            "0.380766, 0.410565, 0.461677, 0.536316, 0.67356, 0.940658, 1.46187", \
            "0.454346, 0.485205, 0.537606, 0.613378, 0.751241, 1.01798, 1.53895", \
            "0.545949, 0.578921, 0.634107, 0.712715, 0.852931, 1.12088, 1.64259" \
          );
        }
        rise_transition (delay_7x7_d1) {
          index_1 ("0.02, 0.05, 0.1, 0.2, 0.4, 0.8, 1.6");
          index_2 ("0.001, 0.004, 0.01, 0.02, 0.04, 0.08, 0.16");
          values ( \
            "0.0841096, 0.112524, 0.165324, 0.251301, 0.428898, 0.794745, 1.51997", \
            "0.0841092, 0.112524, 0.165326, 0.251303, 0.4289, 0.794744, 1.51996", \
            "0.0842528, 0.112619, 0.165393, 0.251349, 0.428926, 0.794738, 1.51994", \
            "0.0847778, 0.113118, 0.165645, 0.25153, 0.429023, 0.794731, 1.51987", \
            "0.0861332, 0.114159, 0.166508, 0.252191, 0.429431, 0.794793, 1.51978", \
            "0.0924569, 0.120902, 0.173225, 0.258006, 0.432959, 0.796047, 1.52007", \
            "0.104007, 0.132827, 0.186001, 0.270283, 0.442806, 0.802338, 1.52308" \
          );
        }
        cell_fall (delay_7x7_d1) {
          index_1 ("0.02, 0.05, 0.1, 0.2, 0.4, 0.8, 1.6");
          index_2 ("0.001, 0.004, 0.01, 0.02, 0.04, 0.08, 0.16");
          values ( \
            "0.318766, 0.350136, 0.401597, 0.472379, 0.592436, 0.807425, 1.20619", \
            "0.327686, 0.359052, 0.410512, 0.481294, 0.601354, 0.816379, 1.21478", \
            "0.343708, 0.375063, 0.426514, 0.49729, 0.617354, 0.832465, 1.23103", \
            "0.376244, 0.407586, 0.458987, 0.529742, 0.6498, 0.864952, 1.26362", \
            "0.439217, 0.470296, 0.521392, 0.591918, 0.711847, 0.926953, 1.32545", \
            "0.54178, 0.573925, 0.626344, 0.698062, 0.818849, 1.03412, 1.43271", \
            "0.701456, 0.735574, 0.790662, 0.865092, 0.989241, 1.20768, 1.609" \
          );
        }
        fall_transition (delay_7x7_d1) {
          index_1 ("0.02, 0.05, 0.1, 0.2, 0.4, 0.8, 1.6");
          index_2 ("0.001, 0.004, 0.01, 0.02, 0.04, 0.08, 0.16");
          values ( \
            "0.0926463, 0.117141, 0.159126, 0.222817, 0.346634, 0.598152, 1.07569", \
            "0.0926358, 0.117145, 0.159131, 0.222818, 0.346636, 0.598148, 1.07568", \
            "0.0927576, 0.117201, 0.159217, 0.222877, 0.346675, 0.598139, 1.07566", \
            "0.0932532, 0.117655, 0.1596, 0.223131, 0.346858, 0.598141, 1.07554", \
            "0.0940627, 0.118662, 0.160581, 0.224035, 0.347464, 0.598385, 1.07549", \
            "0.101511, 0.126256, 0.168094, 0.230734, 0.352126, 0.600713, 1.07647", \
            "0.114363, 0.140098, 0.182364, 0.244867, 0.365078, 0.611521, 1.08279" \
          );
        }
      }
      internal_power () {
        related_pin : "D";
        rise_power (energy_7x7_d1) {
          index_1 ("0.02, 0.05, 0.1, 0.2, 0.4, 0.8, 1.6");
          index_2 ("0.001, 0.004, 0.01, 0.02, 0.04, 0.08, 0.16");
          values ( \
            "0.440034, 0.439052, 0.438158, 0.437744, 0.437125, 0.43678, 0.434754", \
            "0.439748, 0.438745, 0.437828, 0.437401, 0.436778, 0.436513, 0.434584", \
            "0.44036, 0.439324, 0.438367, 0.437907, 0.437267, 0.437061, 0.435326", \
            "0.442374, 0.441269, 0.440214, 0.43966, 0.438948, 0.43877, 0.437245", \
            "0.450621, 0.449264, 0.447843, 0.446902, 0.445825, 0.445469, 0.444187", \
            "0.477493, 0.47562, 0.473468, 0.471741, 0.46986, 0.468899, 0.467679", \
            "0.540038, 0.537479, 0.534296, 0.531412, 0.528124, 0.525827, 0.524267" \
          );
        }
        fall_power (energy_7x7_d1) {
          index_1 ("0.02, 0.05, 0.1, 0.2, 0.4, 0.8, 1.6");
          index_2 ("0.001, 0.004, 0.01, 0.02, 0.04, 0.08, 0.16");
          values ( \
            "0.570949, 0.569786, 0.568012, 0.566018, 0.563967, 0.562563, 0.561643", \
            "0.570505, 0.569329, 0.567541, 0.565539, 0.563487, 0.562044, 0.561176", \
            "0.570813, 0.56961, 0.567788, 0.565765, 0.563706, 0.562293, 0.561444", \
            "0.572352, 0.571081, 0.569162, 0.567065, 0.564969, 0.563577, 0.56287", \
            "0.579687, 0.578196, 0.575945, 0.573535, 0.571172, 0.569628, 0.568934", \
            "0.606024, 0.604172, 0.601298, 0.598198, 0.595082, 0.592917, 0.591816", \
            "0.668398, 0.666089, 0.662378, 0.658148, 0.653653, 0.650193, 0.64815" \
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
