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
    area : 112.493;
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
      capacitance : 0.00634769;
      rise_capacitance : 0.0063471;
      fall_capacitance : 0.00634829;
      max_transition : 1.6;
      timing () {
        related_pin : "WE";
        timing_type : setup_falling;
        rise_constraint (constraint_3x3) {
          index_1 ("0.02, 0.2, 1.6");
          index_2 ("0.02, 0.2, 1.6");
          values ( \
            "0.562366, 0.53751, 0.679509", \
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
            "-0.218478, -0.257037, -0.397577", \
            "-0.26909, -0.307713, -0.441518", \
            "-0.478401, -0.502958, -0.642531" \
          );
        }
        fall_constraint (constraint_3x3) {
          index_1 ("0.02, 0.2, 1.6");
          index_2 ("0.02, 0.2, 1.6");
          values ( \
            "-0.243856, -0.231514, -0.149594", \
            "-0.301703, -0.288071, -0.201704", \
            "-0.632702, -0.608, -0.488593" \
          );
        }
      }
    }
    pin (WE) {
      direction : input;
      clock : true;
      capacitance : 0.0110851;
      rise_capacitance : 0.0110765;
      fall_capacitance : 0.0110937;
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
            "0.254895, 0.284963, 0.336665, 0.411957, 0.549655, 0.816734, 1.33858", \
            "0.262757, 0.292821, 0.344517, 0.419809, 0.557519, 0.824684, 1.34627", \
            "0.276254, 0.306405, 0.358086, 0.433357, 0.571072, 0.83831, 1.35994", \
            "0.303002, 0.333066, 0.384658, 0.459809, 0.597468, 0.864759, 1.38646", \
            "0.353167, 0.383192, 0.434442, 0.509153, 0.646379, 0.913366, 1.43472", \
            "0.416579, 0.448362, 0.501738, 0.57843, 0.717466, 0.984401, 1.50542", \
            "0.479782, 0.514821, 0.572428, 0.653079, 0.795153, 1.06533, 1.58894" \
          );
        }
        rise_transition (delay_7x7_d1) {
          index_1 ("0.02, 0.05, 0.1, 0.2, 0.4, 0.8, 1.6");
          index_2 ("0.001, 0.004, 0.01, 0.02, 0.04, 0.08, 0.16");
          values ( \
            "0.0836864, 0.112088, 0.164875, 0.250819, 0.428384, 0.794568, 1.52012", \
            "0.0836979, 0.112098, 0.164889, 0.250827, 0.42839, 0.794562, 1.5201", \
            "0.0838662, 0.112218, 0.164957, 0.250875, 0.428418, 0.794552, 1.52005", \
            "0.0844466, 0.112692, 0.165241, 0.251097, 0.428559, 0.794526, 1.51991", \
            "0.0878381, 0.115411, 0.167266, 0.252477, 0.4293, 0.794674, 1.51976", \
            "0.0981019, 0.125768, 0.177644, 0.261999, 0.435815, 0.79735, 1.52019", \
            "0.114663, 0.143573, 0.195873, 0.278811, 0.449827, 0.808368, 1.52665" \
          );
        }
        cell_fall (delay_7x7_d1) {
          index_1 ("0.02, 0.05, 0.1, 0.2, 0.4, 0.8, 1.6");
          index_2 ("0.001, 0.004, 0.01, 0.02, 0.04, 0.08, 0.16");
          values ( \
            "0.292544, 0.323883, 0.375262, 0.445966, 0.565967, 0.780988, 1.18002", \
            "0.301153, 0.332503, 0.383887, 0.454593, 0.574595, 0.789696, 1.18851", \
            "0.316431, 0.34782, 0.399217, 0.469927, 0.589929, 0.805044, 1.20369", \
            "0.344856, 0.376301, 0.427791, 0.498533, 0.618552, 0.833696, 1.2325", \
            "0.396265, 0.427481, 0.47869, 0.549239, 0.669138, 0.884298, 1.28294", \
            "0.462583, 0.492934, 0.542927, 0.61231, 0.73085, 0.945299, 1.34341", \
            "0.510508, 0.541012, 0.591243, 0.660975, 0.780012, 0.994016, 1.39036" \
          );
        }
        fall_transition (delay_7x7_d1) {
          index_1 ("0.02, 0.05, 0.1, 0.2, 0.4, 0.8, 1.6");
          index_2 ("0.001, 0.004, 0.01, 0.02, 0.04, 0.08, 0.16");
          values ( \
            "0.0922183, 0.11678, 0.158834, 0.222537, 0.346342, 0.597876, 1.07552", \
            "0.0922169, 0.116762, 0.158824, 0.22253, 0.346339, 0.597871, 1.07551", \
            "0.0922679, 0.11684, 0.158847, 0.222546, 0.346349, 0.597853, 1.07549", \
            "0.0927339, 0.116992, 0.15905, 0.222665, 0.346405, 0.597832, 1.07541", \
            "0.0910581, 0.115962, 0.158377, 0.222234, 0.346169, 0.597593, 1.07516", \
            "0.092167, 0.115834, 0.157304, 0.220656, 0.344725, 0.596538, 1.0746", \
            "0.0930854, 0.117145, 0.158917, 0.222491, 0.345834, 0.595488, 1.07222" \
          );
        }
      }
      internal_power () {
        related_pin : "WE";
        rise_power (energy_7x7_d1) {
          index_1 ("0.02, 0.05, 0.1, 0.2, 0.4, 0.8, 1.6");
          index_2 ("0.001, 0.004, 0.01, 0.02, 0.04, 0.08, 0.16");
          values ( \
            "0.436592, 0.435655, 0.434838, 0.434526, 0.433999, 0.433704, 0.431757", \
            "0.435451, 0.434486, 0.433643, 0.433318, 0.432791, 0.432562, 0.430613", \
            "0.435184, 0.434536, 0.433648, 0.43329, 0.432752, 0.432553, 0.430745", \
            "0.438266, 0.437181, 0.436171, 0.435697, 0.435082, 0.434933, 0.433488", \
            "0.452351, 0.450864, 0.449295, 0.448255, 0.44711, 0.446686, 0.445387", \
            "0.495807, 0.493575, 0.491009, 0.488924, 0.486696, 0.485438, 0.484056", \
            "0.596322, 0.593171, 0.58928, 0.585762, 0.581791, 0.578846, 0.576843" \
          );
        }
        fall_power (energy_7x7_d1) {
          index_1 ("0.02, 0.05, 0.1, 0.2, 0.4, 0.8, 1.6");
          index_2 ("0.001, 0.004, 0.01, 0.02, 0.04, 0.08, 0.16");
          values ( \
            "0.512451, 0.511213, 0.509337, 0.507273, 0.505192, 0.503818, 0.503174", \
            "0.511313, 0.510069, 0.508184, 0.506114, 0.50403, 0.502684, 0.501951", \
            "0.512422, 0.511305, 0.509409, 0.507327, 0.505238, 0.50384, 0.502946", \
            "0.517874, 0.516625, 0.51473, 0.512648, 0.510565, 0.509206, 0.508591", \
            "0.530684, 0.529384, 0.52742, 0.525294, 0.523198, 0.52188, 0.521369", \
            "0.562466, 0.560858, 0.558499, 0.556015, 0.553595, 0.552062, 0.551459", \
            "0.630364, 0.628657, 0.626134, 0.623472, 0.620843, 0.619129, 0.618421" \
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
            "0.276594, 0.306581, 0.358119, 0.433251, 0.570909, 0.838118, 1.35969", \
            "0.284816, 0.314803, 0.366338, 0.441466, 0.579126, 0.846343, 1.36764", \
            "0.299335, 0.329327, 0.380852, 0.455959, 0.593607, 0.860899, 1.38236", \
            "0.328029, 0.358033, 0.409512, 0.484534, 0.622111, 0.889409, 1.41097", \
            "0.379883, 0.409717, 0.460851, 0.535496, 0.672723, 0.939793, 1.46118", \
            "0.453375, 0.484274, 0.536703, 0.61248, 0.750331, 1.01704, 1.53818", \
            "0.544847, 0.57786, 0.633087, 0.711701, 0.851903, 1.11983, 1.64169" \
          );
        }
        rise_transition (delay_7x7_d1) {
          index_1 ("0.02, 0.05, 0.1, 0.2, 0.4, 0.8, 1.6");
          index_2 ("0.001, 0.004, 0.01, 0.02, 0.04, 0.08, 0.16");
          values ( \
            "0.0837356, 0.112166, 0.164986, 0.250948, 0.428537, 0.794514, 1.51984", \
            "0.0837348, 0.112166, 0.164987, 0.25095, 0.428538, 0.794511, 1.51984", \
            "0.083843, 0.112232, 0.165055, 0.250991, 0.428566, 0.79451, 1.51982", \
            "0.0844952, 0.112757, 0.165316, 0.251203, 0.428674, 0.794498, 1.51974", \
            "0.0857488, 0.113865, 0.166192, 0.251817, 0.429067, 0.794568, 1.51965", \
            "0.0922113, 0.120559, 0.172894, 0.257669, 0.432617, 0.795813, 1.51994", \
            "0.10359, 0.132563, 0.185669, 0.269918, 0.442436, 0.802078, 1.52294" \
          );
        }
        cell_fall (delay_7x7_d1) {
          index_1 ("0.02, 0.05, 0.1, 0.2, 0.4, 0.8, 1.6");
          index_2 ("0.001, 0.004, 0.01, 0.02, 0.04, 0.08, 0.16");
          values ( \
            "0.317796, 0.349214, 0.40071, 0.4715, 0.59154, 0.806494, 1.20544", \
            "0.326727, 0.358146, 0.409639, 0.48043, 0.600473, 0.815463, 1.21404", \
            "0.342755, 0.374167, 0.425649, 0.496436, 0.616483, 0.831559, 1.2303", \
            "0.375299, 0.406697, 0.458127, 0.528892, 0.648932, 0.864049, 1.26289", \
            "0.438271, 0.469389, 0.520511, 0.591043, 0.710953, 0.926026, 1.3247", \
            "0.540755, 0.572938, 0.625385, 0.697118, 0.817892, 1.03313, 1.43189", \
            "0.700283, 0.7345, 0.789615, 0.864074, 0.988206, 1.2066, 1.60808" \
          );
        }
        fall_transition (delay_7x7_d1) {
          index_1 ("0.02, 0.05, 0.1, 0.2, 0.4, 0.8, 1.6");
          index_2 ("0.001, 0.004, 0.01, 0.02, 0.04, 0.08, 0.16");
          values ( \
            "0.0922766, 0.116818, 0.158822, 0.222503, 0.34631, 0.597967, 1.07572", \
            "0.0922861, 0.116813, 0.158824, 0.222503, 0.346312, 0.597966, 1.07571", \
            "0.0923983, 0.116898, 0.1589, 0.222566, 0.346352, 0.597952, 1.07568", \
            "0.0928806, 0.117357, 0.159274, 0.222834, 0.346539, 0.597956, 1.07557", \
            "0.0936704, 0.118348, 0.160303, 0.223707, 0.347149, 0.598198, 1.07552", \
            "0.101176, 0.12589, 0.167761, 0.230442, 0.351792, 0.600533, 1.0765", \
            "0.113989, 0.139726, 0.182111, 0.244557, 0.364747, 0.611309, 1.0828" \
          );
        }
      }
      internal_power () {
        related_pin : "D";
        rise_power (energy_7x7_d1) {
          index_1 ("0.02, 0.05, 0.1, 0.2, 0.4, 0.8, 1.6");
          index_2 ("0.001, 0.004, 0.01, 0.02, 0.04, 0.08, 0.16");
          values ( \
            "0.439593, 0.43861, 0.437717, 0.437308, 0.436689, 0.436341, 0.434321", \
            "0.439317, 0.438313, 0.437398, 0.436975, 0.436352, 0.436084, 0.434162", \
            "0.439937, 0.4389, 0.437945, 0.437489, 0.436849, 0.43664, 0.434909", \
            "0.441959, 0.440852, 0.439798, 0.439246, 0.438534, 0.438353, 0.436834", \
            "0.450218, 0.448855, 0.447433, 0.446495, 0.445416, 0.445058, 0.443781", \
            "0.477095, 0.475218, 0.473063, 0.471336, 0.469452, 0.468488, 0.467271", \
            "0.539657, 0.537089, 0.533901, 0.531015, 0.527723, 0.525422, 0.523865" \
          );
        }
        fall_power (energy_7x7_d1) {
          index_1 ("0.02, 0.05, 0.1, 0.2, 0.4, 0.8, 1.6");
          index_2 ("0.001, 0.004, 0.01, 0.02, 0.04, 0.08, 0.16");
          values ( \
            "0.570627, 0.569465, 0.567695, 0.565704, 0.56365, 0.562243, 0.561325", \
            "0.570195, 0.56902, 0.567236, 0.565237, 0.563182, 0.561735, 0.560868", \
            "0.570513, 0.569312, 0.567493, 0.565473, 0.563411, 0.561994, 0.561145", \
            "0.572063, 0.570794, 0.568877, 0.566783, 0.564684, 0.563288, 0.562581", \
            "0.579415, 0.577924, 0.575675, 0.573266, 0.570901, 0.569353, 0.568658", \
            "0.60576, 0.603908, 0.601034, 0.597935, 0.594816, 0.592647, 0.591545", \
            "0.668152, 0.665842, 0.662131, 0.6579, 0.653401, 0.649937, 0.647894" \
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
