/* vigillatch_ss_3p00V_125C: written by vigillatch.characterise from build/extracted */
library (vigillatch_ss_3p00V_125C) {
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
  operating_conditions (vigillatch_ss_3p00V_125C) {
    process : 1;
    temperature : 125;
    voltage : 3;
  }
  default_operating_conditions : vigillatch_ss_3p00V_125C;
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
      capacitance : 0.00585606;
      rise_capacitance : 0.00585545;
      fall_capacitance : 0.00585667;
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
            "0.0389987, 0.0603293, 0.100147, 0.16444, 0.291565, 0.54469, 1.05067", \
            "0.0480803, 0.0684608, 0.108216, 0.172899, 0.300479, 0.553978, 1.05979", \
            "0.0609763, 0.0852708, 0.123961, 0.188264, 0.315872, 0.569654, 1.07578", \
            "0.0791224, 0.110141, 0.157875, 0.22168, 0.348377, 0.601757, 1.10796", \
            "0.108032, 0.147848, 0.208583, 0.288514, 0.417151, 0.668644, 1.1736", \
            "0.154087, 0.206692, 0.285333, 0.387351, 0.549746, 0.808045, 1.30916", \
            "0.228695, 0.299126, 0.403679, 0.53681, 0.744678, 1.07216, 1.58978" \
          );
        }
        rise_transition (delay_7x7_d1) {
          index_1 ("0.02, 0.05, 0.1, 0.2, 0.4, 0.8, 1.6");
          index_2 ("0.001, 0.004, 0.01, 0.02, 0.04, 0.08, 0.16");
          values ( \
            "0.0309167, 0.0580288, 0.112461, 0.20322, 0.384777, 0.747919, 1.4742", \
            "0.032974, 0.0579725, 0.112459, 0.20322, 0.384778, 0.747918, 1.4742", \
            "0.0455897, 0.0654208, 0.113548, 0.203243, 0.384788, 0.747917, 1.4742", \
            "0.0608771, 0.0875381, 0.129718, 0.208616, 0.384836, 0.747926, 1.4742", \
            "0.0853134, 0.117326, 0.17017, 0.242591, 0.398621, 0.747953, 1.4742", \
            "0.126371, 0.167724, 0.231323, 0.319828, 0.468031, 0.778633, 1.47419", \
            "0.194236, 0.250631, 0.333506, 0.440879, 0.619716, 0.918779, 1.53872" \
          );
        }
        cell_fall (delay_7x7_d1) {
          index_1 ("0.02, 0.05, 0.1, 0.2, 0.4, 0.8, 1.6");
          index_2 ("0.001, 0.004, 0.01, 0.02, 0.04, 0.08, 0.16");
          values ( \
            "0.0321194, 0.0472167, 0.0756445, 0.121703, 0.21289, 0.394449, 0.757622", \
            "0.0403196, 0.0551326, 0.0836126, 0.129918, 0.221365, 0.403199, 0.766045", \
            "0.0480736, 0.0683879, 0.0983337, 0.144432, 0.235861, 0.417843, 0.780945", \
            "0.0559057, 0.0834419, 0.124226, 0.175284, 0.266087, 0.447689, 0.81075", \
            "0.062918, 0.0997296, 0.154446, 0.223751, 0.329137, 0.509444, 0.871416", \
            "0.0643474, 0.113922, 0.187414, 0.280277, 0.422314, 0.636332, 0.99615", \
            "0.0499319, 0.116735, 0.215832, 0.340893, 0.531495, 0.819204, 1.25057" \
          );
        }
        fall_transition (delay_7x7_d1) {
          index_1 ("0.02, 0.05, 0.1, 0.2, 0.4, 0.8, 1.6");
          index_2 ("0.001, 0.004, 0.01, 0.02, 0.04, 0.08, 0.16");
          values ( \
            "0.0198576, 0.0381674, 0.0750026, 0.136529, 0.259626, 0.505849, 0.998319", \
            "0.0228771, 0.0387143, 0.0750107, 0.136534, 0.259623, 0.505855, 0.998325", \
            "0.0342827, 0.048947, 0.0787996, 0.136544, 0.259646, 0.505849, 0.998318", \
            "0.0512542, 0.071426, 0.101445, 0.149205, 0.261183, 0.505897, 0.99832", \
            "0.0785403, 0.105344, 0.144942, 0.196654, 0.290295, 0.510661, 0.998318", \
            "0.122403, 0.160125, 0.213651, 0.280551, 0.386198, 0.572932, 1.00996", \
            "0.195068, 0.249569, 0.324919, 0.415532, 0.552135, 0.765718, 1.13845" \
          );
        }
      }
      internal_power () {
        related_pin : "A";
        rise_power (energy_7x7_d1) {
          index_1 ("0.02, 0.05, 0.1, 0.2, 0.4, 0.8, 1.6");
          index_2 ("0.001, 0.004, 0.01, 0.02, 0.04, 0.08, 0.16");
          values ( \
            "0.0405303, 0.0422127, 0.0435574, 0.0443211, 0.0448012, 0.0449815, 0.0438029", \
            "0.0399597, 0.0409456, 0.0422728, 0.0433506, 0.0441882, 0.0446371, 0.0435798", \
            "0.0416055, 0.0416012, 0.0421018, 0.0428741, 0.0437273, 0.0443483, 0.0435056", \
            "0.0466449, 0.0455563, 0.0445682, 0.0441667, 0.0442096, 0.0444702, 0.0436586", \
            "0.0582573, 0.0559421, 0.0531988, 0.0506919, 0.0484854, 0.0469526, 0.0451342", \
            "0.0831513, 0.0794644, 0.0744571, 0.0691809, 0.0630758, 0.057185, 0.0517574", \
            "0.134576, 0.129466, 0.121852, 0.112909, 0.101312, 0.0879054, 0.0741594" \
          );
        }
        fall_power (energy_7x7_d1) {
          index_1 ("0.02, 0.05, 0.1, 0.2, 0.4, 0.8, 1.6");
          index_2 ("0.001, 0.004, 0.01, 0.02, 0.04, 0.08, 0.16");
          values ( \
            "-0.0123537, -0.010946, -0.00977722, -0.00910878, -0.00869179, -0.00844314, -0.00825883", \
            "-0.0130682, -0.0120108, -0.0107784, -0.00986184, -0.00917933, -0.00870074, -0.00847469", \
            "-0.0117673, -0.0115062, -0.0108358, -0.0101008, -0.0094107, -0.00890362, -0.00855076", \
            "-0.00696554, -0.00779797, -0.00841945, -0.00861674, -0.00857742, -0.00845998, -0.00835847", \
            "0.00466427, 0.00260292, 0.000102055, -0.00206766, -0.0040049, -0.00550317, -0.00657952", \
            "0.0297128, 0.0264455, 0.0217702, 0.016693, 0.0109127, 0.00535882, 0.000701822", \
            "0.0813973, 0.076957, 0.0700496, 0.0615464, 0.0501426, 0.0370464, 0.0241789" \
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
      value : 527.421;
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
      capacitance : 0.00405744;
      rise_capacitance : 0.00405008;
      fall_capacitance : 0.00406481;
      max_transition : 1.6;
      timing () {
        related_pin : "WL";
        timing_type : min_pulse_width;
        rise_constraint (pulse_3) {
          index_1 ("0.02, 0.2, 1.6");
          values ("0.213781, 0.349937, 0.961131");
        }
      }
    }
    pin (BL) {
      direction : input;
      capacitance : 0.000983317;
      rise_capacitance : 0.000983737;
      fall_capacitance : 0.000982896;
      max_transition : 1.6;
      timing () {
        related_pin : "WL";
        timing_type : setup_falling;
        rise_constraint (constraint_3x3) {
          index_1 ("0.02, 0.2, 1.6");
          index_2 ("0.02, 0.2, 1.6");
          values ( \
            "0.211973, 0.285076, 0.752596", \
            "0.275673, 0.348464, 0.836631", \
            "0.705745, 0.806301, 1.5606" \
          );
        }
        fall_constraint (constraint_3x3) {
          index_1 ("0.02, 0.2, 1.6");
          index_2 ("0.02, 0.2, 1.6");
          values ( \
            "0.190109, 0.261207, 0.694501", \
            "0.251081, 0.322326, 0.777994", \
            "0.655146, 0.757774, 1.52887" \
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
            "-0.181256, -0.251365, -0.674951", \
            "-0.24073, -0.311129, -0.756646", \
            "-0.636376, -0.736826, -1.48841" \
          );
        }
      }
    }
    pin (BL_N) {
      direction : input;
      capacitance : 0.000855106;
      rise_capacitance : 0.00085553;
      fall_capacitance : 0.000854682;
      max_transition : 1.6;
      timing () {
        related_pin : "WL";
        timing_type : setup_falling;
        rise_constraint (constraint_3x3) {
          index_1 ("0.02, 0.2, 1.6");
          index_2 ("0.02, 0.2, 1.6");
          values ( \
            "0.190109, 0.261207, 0.694501", \
            "0.251081, 0.322326, 0.777994", \
            "0.655146, 0.757774, 1.52887" \
          );
        }
        fall_constraint (constraint_3x3) {
          index_1 ("0.02, 0.2, 1.6");
          index_2 ("0.02, 0.2, 1.6");
          values ( \
            "0.211973, 0.285076, 0.752596", \
            "0.275673, 0.348464, 0.836631", \
            "0.705745, 0.806301, 1.5606" \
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
            "-0.181256, -0.251365, -0.674951", \
            "-0.24073, -0.311129, -0.756646", \
            "-0.636376, -0.736826, -1.48841" \
          );
        }
        fall_constraint (constraint_3x3) {
          index_1 ("0.02, 0.2, 1.6");
          index_2 ("0.02, 0.2, 1.6");
          values ( \
            "-0.183512, -0.250656, -0.68781", \
            "-0.247111, -0.314545, -0.772501", \
            "-0.680462, -0.776465, -1.50085" \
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
            "0.246216, 0.273639, 0.320226, 0.388823, 0.519423, 0.776472, 1.28584", \
            "0.25558, 0.283, 0.329582, 0.398173, 0.52877, 0.785941, 1.29509", \
            "0.2721, 0.299526, 0.346097, 0.414661, 0.545237, 0.802495, 1.3119", \
            "0.308252, 0.335711, 0.382246, 0.450719, 0.581167, 0.838418, 1.348", \
            "0.386067, 0.413267, 0.45934, 0.527308, 0.657095, 0.913939, 1.42336", \
            "0.51229, 0.541832, 0.590319, 0.659789, 0.789003, 1.04477, 1.55344", \
            "0.691624, 0.725075, 0.778813, 0.852333, 0.9827, 1.23742, 1.74455" \
          );
        }
        rise_transition (delay_7x7_d1) {
          index_1 ("0.02, 0.05, 0.1, 0.2, 0.4, 0.8, 1.6");
          index_2 ("0.001, 0.004, 0.01, 0.02, 0.04, 0.08, 0.16");
          values ( \
            "0.0761678, 0.101752, 0.1501, 0.233779, 0.410577, 0.772651, 1.49968", \
            "0.076178, 0.101769, 0.150122, 0.233793, 0.410584, 0.772657, 1.49968", \
            "0.0763757, 0.101927, 0.15025, 0.233858, 0.410609, 0.77266, 1.49968", \
            "0.0770552, 0.102518, 0.15073, 0.234134, 0.410715, 0.77269, 1.49969", \
            "0.0794218, 0.104477, 0.152199, 0.23521, 0.41112, 0.77283, 1.49974", \
            "0.0920059, 0.116869, 0.163562, 0.243082, 0.414687, 0.773748, 1.50018", \
            "0.110392, 0.137135, 0.184208, 0.260128, 0.424433, 0.777489, 1.50169" \
          );
        }
        cell_fall (delay_7x7_d1) {
          index_1 ("0.02, 0.05, 0.1, 0.2, 0.4, 0.8, 1.6");
          index_2 ("0.001, 0.004, 0.01, 0.02, 0.04, 0.08, 0.16");
          values ( \
            "0.384007, 0.41568, 0.467589, 0.53875, 0.657541, 0.862052, 1.23822", \
            "0.393479, 0.425155, 0.477064, 0.548226, 0.667016, 0.871647, 1.24762", \
            "0.410355, 0.442025, 0.493947, 0.565108, 0.683893, 0.888608, 1.26481", \
            "0.447674, 0.479406, 0.531325, 0.602495, 0.721275, 0.925993, 1.30234", \
            "0.529774, 0.561493, 0.613447, 0.684609, 0.803361, 1.00807, 1.38445", \
            "0.698028, 0.729484, 0.781075, 0.85189, 0.970347, 1.17488, 1.55115", \
            "0.949787, 0.9815, 1.03288, 1.1033, 1.22121, 1.42503, 1.80079" \
          );
        }
        fall_transition (delay_7x7_d1) {
          index_1 ("0.02, 0.05, 0.1, 0.2, 0.4, 0.8, 1.6");
          index_2 ("0.001, 0.004, 0.01, 0.02, 0.04, 0.08, 0.16");
          values ( \
            "0.0958013, 0.120777, 0.163151, 0.225489, 0.341339, 0.569993, 1.04294", \
            "0.0958024, 0.120759, 0.163145, 0.225477, 0.341335, 0.569986, 1.04294", \
            "0.0958826, 0.120843, 0.163177, 0.225507, 0.341353, 0.569973, 1.04294", \
            "0.0963735, 0.121143, 0.163423, 0.225677, 0.341457, 0.57001, 1.04293", \
            "0.0963975, 0.121144, 0.163251, 0.225578, 0.341399, 0.569976, 1.04288", \
            "0.0961472, 0.12102, 0.163584, 0.226029, 0.341866, 0.570277, 1.04304", \
            "0.102036, 0.126341, 0.167438, 0.228679, 0.343543, 0.571123, 1.04333" \
          );
        }
      }
      internal_power () {
        related_pin : "WL";
        rise_power (energy_7x7_d1) {
          index_1 ("0.02, 0.05, 0.1, 0.2, 0.4, 0.8, 1.6");
          index_2 ("0.001, 0.004, 0.01, 0.02, 0.04, 0.08, 0.16");
          values ( \
            "0.235894, 0.234888, 0.234054, 0.233798, 0.233947, 0.234162, 0.232778", \
            "0.236394, 0.235383, 0.23454, 0.234275, 0.234419, 0.234696, 0.233326", \
            "0.238339, 0.237282, 0.236416, 0.236123, 0.236249, 0.236548, 0.235252", \
            "0.245606, 0.244548, 0.243593, 0.24319, 0.243231, 0.243528, 0.242356", \
            "0.271231, 0.26985, 0.268364, 0.267373, 0.266842, 0.266793, 0.265619", \
            "0.345179, 0.343174, 0.340643, 0.338431, 0.336517, 0.335285, 0.333644", \
            "0.47818, 0.475101, 0.471196, 0.467514, 0.463683, 0.460346, 0.457474" \
          );
        }
        fall_power (energy_7x7_d1) {
          index_1 ("0.02, 0.05, 0.1, 0.2, 0.4, 0.8, 1.6");
          index_2 ("0.001, 0.004, 0.01, 0.02, 0.04, 0.08, 0.16");
          values ( \
            "0.241744, 0.239839, 0.237416, 0.23528, 0.233331, 0.231772, 0.230751", \
            "0.242247, 0.240341, 0.237918, 0.235782, 0.233833, 0.232337, 0.23132", \
            "0.244308, 0.242391, 0.239968, 0.237832, 0.235881, 0.234401, 0.233398", \
            "0.252042, 0.250138, 0.24772, 0.245585, 0.243628, 0.24215, 0.241175", \
            "0.277177, 0.275292, 0.272901, 0.270782, 0.268833, 0.267375, 0.266445", \
            "0.350812, 0.348796, 0.34617, 0.343758, 0.341469, 0.339727, 0.338634", \
            "0.480422, 0.477902, 0.474596, 0.471433, 0.468254, 0.465676, 0.463982" \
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
            "0.244962, 0.272384, 0.318972, 0.38757, 0.518172, 0.775268, 1.28471", \
            "0.254483, 0.281912, 0.328516, 0.397135, 0.52777, 0.784934, 1.29403", \
            "0.271671, 0.299123, 0.345731, 0.414351, 0.54502, 0.802271, 1.31159", \
            "0.309664, 0.337185, 0.383742, 0.452261, 0.58291, 0.840211, 1.34969", \
            "0.393809, 0.420834, 0.466461, 0.534222, 0.664347, 0.921443, 1.43092", \
            "0.546451, 0.57614, 0.625044, 0.694767, 0.824093, 1.07992, 1.58868", \
            "0.772265, 0.806676, 0.864016, 0.947347, 1.09868, 1.37035, 1.87895" \
          );
        }
        rise_transition (delay_7x7_d1) {
          index_1 ("0.02, 0.05, 0.1, 0.2, 0.4, 0.8, 1.6");
          index_2 ("0.001, 0.004, 0.01, 0.02, 0.04, 0.08, 0.16");
          values ( \
            "0.0761467, 0.101732, 0.150088, 0.233767, 0.410574, 0.77265, 1.49968", \
            "0.0760066, 0.101586, 0.149939, 0.233653, 0.410526, 0.772639, 1.49966", \
            "0.0760253, 0.101559, 0.149876, 0.233558, 0.410484, 0.772619, 1.49966", \
            "0.076354, 0.10176, 0.149894, 0.233541, 0.41046, 0.772598, 1.49965", \
            "0.076839, 0.101928, 0.149713, 0.233309, 0.410312, 0.772559, 1.49961", \
            "0.091166, 0.116394, 0.162823, 0.241985, 0.413332, 0.772708, 1.4996", \
            "0.111276, 0.140265, 0.195626, 0.286982, 0.463762, 0.803334, 1.50468" \
          );
        }
        cell_fall (delay_7x7_d1) {
          index_1 ("0.02, 0.05, 0.1, 0.2, 0.4, 0.8, 1.6");
          index_2 ("0.001, 0.004, 0.01, 0.02, 0.04, 0.08, 0.16");
          values ( \
            "0.38048, 0.412153, 0.464055, 0.535214, 0.654004, 0.858605, 1.23484", \
            "0.388164, 0.419798, 0.471635, 0.542729, 0.661486, 0.86616, 1.24223", \
            "0.403221, 0.434811, 0.486544, 0.55752, 0.676197, 0.880911, 1.2572", \
            "0.438045, 0.469524, 0.521071, 0.591773, 0.710193, 0.914767, 1.29108", \
            "0.512128, 0.543406, 0.59456, 0.664767, 0.78255, 0.986569, 1.36247", \
            "0.63934, 0.67311, 0.727318, 0.799606, 0.918344, 1.12215, 1.49707", \
            "0.822466, 0.859191, 0.917607, 0.995046, 1.12043, 1.3313, 1.71005" \
          );
        }
        fall_transition (delay_7x7_d1) {
          index_1 ("0.02, 0.05, 0.1, 0.2, 0.4, 0.8, 1.6");
          index_2 ("0.001, 0.004, 0.01, 0.02, 0.04, 0.08, 0.16");
          values ( \
            "0.0958172, 0.120779, 0.163166, 0.2255, 0.34135, 0.569994, 1.04294", \
            "0.0959297, 0.120928, 0.163352, 0.225705, 0.341518, 0.570086, 1.04298", \
            "0.0961215, 0.121189, 0.163638, 0.226013, 0.341795, 0.570248, 1.04304", \
            "0.096681, 0.121801, 0.164244, 0.22671, 0.342368, 0.570622, 1.04318", \
            "0.0978386, 0.123045, 0.165759, 0.228287, 0.343833, 0.571652, 1.04361", \
            "0.112405, 0.138483, 0.180734, 0.240964, 0.352813, 0.576808, 1.04572", \
            "0.132033, 0.159505, 0.203375, 0.265494, 0.378435, 0.59992, 1.05913" \
          );
        }
      }
      internal_power () {
        related_pin : "BL";
        rise_power (energy_7x7_d1) {
          index_1 ("0.02, 0.05, 0.1, 0.2, 0.4, 0.8, 1.6");
          index_2 ("0.001, 0.004, 0.01, 0.02, 0.04, 0.08, 0.16");
          values ( \
            "0.236318, 0.235316, 0.234486, 0.234235, 0.234386, 0.234558, 0.233119", \
            "0.233821, 0.23284, 0.232051, 0.231848, 0.232036, 0.232236, 0.230593", \
            "0.231208, 0.230247, 0.229493, 0.22933, 0.229561, 0.229863, 0.228386", \
            "0.229517, 0.228575, 0.227828, 0.22766, 0.22792, 0.228305, 0.227063", \
            "0.23406, 0.232927, 0.231848, 0.231304, 0.231244, 0.231534, 0.230457", \
            "0.259411, 0.257513, 0.255334, 0.253612, 0.252238, 0.251509, 0.250105", \
            "0.318058, 0.315246, 0.311859, 0.308635, 0.305301, 0.302595, 0.300116" \
          );
        }
        fall_power (energy_7x7_d1) {
          index_1 ("0.02, 0.05, 0.1, 0.2, 0.4, 0.8, 1.6");
          index_2 ("0.001, 0.004, 0.01, 0.02, 0.04, 0.08, 0.16");
          values ( \
            "0.242316, 0.240411, 0.237986, 0.235847, 0.233895, 0.232308, 0.231228", \
            "0.239257, 0.237324, 0.234838, 0.232621, 0.230597, 0.228995, 0.227749", \
            "0.23617, 0.234201, 0.231632, 0.229295, 0.227141, 0.225535, 0.224379", \
            "0.234733, 0.232701, 0.229983, 0.227401, 0.224923, 0.223075, 0.221909", \
            "0.240693, 0.238486, 0.235411, 0.232281, 0.228982, 0.22629, 0.224562", \
            "0.266775, 0.264155, 0.260283, 0.256052, 0.251069, 0.246277, 0.242658", \
            "0.328258, 0.325117, 0.320278, 0.314706, 0.307659, 0.299941, 0.293126" \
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
