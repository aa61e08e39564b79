/* vigillatch_ff: written by vigillatch.characterise from build/extracted */
library (vigillatch_ff) {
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
  nom_temperature : -40;
  nom_voltage : 3.6;
  operating_conditions (vigillatch_ff) {
    process : 1;
    temperature : -40;
    voltage : 3.6;
  }
  default_operating_conditions : vigillatch_ff;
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
    cell_leakage_power : 1.97965;
    leakage_power () {
      value : 0.0345068;
      when : "!A";
    }
    leakage_power () {
      value : 3.92478;
      when : "A";
    }
    pin (A) {
      direction : input;
      capacitance : 0.00631038;
      rise_capacitance : 0.00630851;
      fall_capacitance : 0.00631224;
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
            "0.0202442, 0.0293009, 0.0469677, 0.0756148, 0.131949, 0.243758, 0.466785", \
            "0.0289903, 0.0398937, 0.0567854, 0.0849092, 0.141057, 0.252885, 0.475985", \
            "0.0399583, 0.0536318, 0.074611, 0.10264, 0.157853, 0.269053, 0.491822", \
            "0.0579156, 0.0760909, 0.10281, 0.137761, 0.194282, 0.303687, 0.525014", \
            "0.0883702, 0.113014, 0.148593, 0.193393, 0.264032, 0.377528, 0.595409", \
            "0.141097, 0.174461, 0.222854, 0.283037, 0.374431, 0.516562, 0.743991", \
            "0.235078, 0.28032, 0.34622, 0.428206, 0.551573, 0.736407, 1.02161" \
          );
        }
        rise_transition (delay_7x7_d1) {
          index_1 ("0.02, 0.05, 0.1, 0.2, 0.4, 0.8, 1.6");
          index_2 ("0.001, 0.004, 0.01, 0.02, 0.04, 0.08, 0.16");
          values ( \
            "0.0132516, 0.0245845, 0.0482613, 0.0876747, 0.166505, 0.324168, 0.639497", \
            "0.0202988, 0.02883, 0.0493087, 0.0876869, 0.166512, 0.324172, 0.639498", \
            "0.027867, 0.0391563, 0.057628, 0.0912854, 0.166531, 0.324187, 0.639508", \
            "0.0415668, 0.0551053, 0.0773064, 0.108689, 0.175152, 0.324341, 0.639527", \
            "0.0627018, 0.0813832, 0.108809, 0.145799, 0.209822, 0.342583, 0.640105", \
            "0.0966739, 0.122998, 0.160828, 0.207717, 0.282795, 0.411966, 0.677329", \
            "0.154486, 0.191316, 0.244768, 0.309722, 0.406124, 0.557402, 0.816531" \
          );
        }
        cell_fall (delay_7x7_d1) {
          index_1 ("0.02, 0.05, 0.1, 0.2, 0.4, 0.8, 1.6");
          index_2 ("0.001, 0.004, 0.01, 0.02, 0.04, 0.08, 0.16");
          values ( \
            "0.018342, 0.0264553, 0.0421222, 0.0675075, 0.117575, 0.217156, 0.415965", \
            "0.0210357, 0.0320149, 0.0483975, 0.0734259, 0.123324, 0.222846, 0.421638", \
            "0.0216637, 0.0357614, 0.0571782, 0.0849697, 0.134123, 0.233094, 0.431527", \
            "0.019266, 0.0377145, 0.0652082, 0.101022, 0.157727, 0.255477, 0.452595", \
            "0.00962891, 0.0338406, 0.0699483, 0.116232, 0.188818, 0.303132, 0.498208", \
            "-0.0168989, 0.0151174, 0.0628426, 0.123768, 0.218224, 0.364417, 0.593882", \
            "-0.0796589, -0.0374784, 0.025744, 0.106504, 0.231116, 0.421974, 0.715589" \
          );
        }
        fall_transition (delay_7x7_d1) {
          index_1 ("0.02, 0.05, 0.1, 0.2, 0.4, 0.8, 1.6");
          index_2 ("0.001, 0.004, 0.01, 0.02, 0.04, 0.08, 0.16");
          values ( \
            "0.0103319, 0.0192476, 0.0387321, 0.0711327, 0.135941, 0.265568, 0.524827", \
            "0.0174258, 0.0256413, 0.0411009, 0.0712296, 0.135953, 0.265574, 0.52483", \
            "0.026103, 0.0367205, 0.053433, 0.0785768, 0.137164, 0.265598, 0.524842", \
            "0.0410966, 0.0551368, 0.0757425, 0.10351, 0.153603, 0.269118, 0.524889", \
            "0.0657305, 0.0850784, 0.112554, 0.146889, 0.202973, 0.303179, 0.532947", \
            "0.106521, 0.134543, 0.173194, 0.219567, 0.289313, 0.401842, 0.602403", \
            "0.177239, 0.217586, 0.273082, 0.338779, 0.433895, 0.574737, 0.800108" \
          );
        }
      }
      internal_power () {
        related_pin : "A";
        rise_power (energy_7x7_d1) {
          index_1 ("0.02, 0.05, 0.1, 0.2, 0.4, 0.8, 1.6");
          index_2 ("0.001, 0.004, 0.01, 0.02, 0.04, 0.08, 0.16");
          values ( \
            "0.0596209, 0.061127, 0.063336, 0.0652241, 0.0667422, 0.0677296, 0.0682948", \
            "0.0655769, 0.0647177, 0.0645317, 0.065113, 0.0661706, 0.0672095, 0.0679523", \
            "0.0782391, 0.0757119, 0.0728118, 0.0707325, 0.0693515, 0.0687882, 0.0686851", \
            "0.105516, 0.101158, 0.0955565, 0.0894599, 0.0832411, 0.0778456, 0.0739986", \
            "0.162006, 0.155747, 0.146615, 0.136317, 0.123018, 0.108438, 0.0949875", \
            "0.276899, 0.268828, 0.256116, 0.240143, 0.218017, 0.190086, 0.158836", \
            "0.508613, 0.498711, 0.482488, 0.460701, 0.427409, 0.381641, 0.324212" \
          );
        }
        fall_power (energy_7x7_d1) {
          index_1 ("0.02, 0.05, 0.1, 0.2, 0.4, 0.8, 1.6");
          index_2 ("0.001, 0.004, 0.01, 0.02, 0.04, 0.08, 0.16");
          values ( \
            "-0.0224471, -0.0208156, -0.0189342, -0.0175633, -0.0165674, -0.015959, -0.0156222", \
            "-0.0174578, -0.01783, -0.017617, -0.0170729, -0.0164374, -0.0159323, -0.01561", \
            "-0.00547394, -0.00780884, -0.0101734, -0.0118329, -0.0130792, -0.0139259, -0.0144748", \
            "0.0214023, 0.0170192, 0.0112644, 0.00565833, -6.69198e-05, -0.00507596, -0.00894204", \
            "0.0776332, 0.0712957, 0.0618341, 0.0508993, 0.037468, 0.0234446, 0.0108336", \
            "0.192402, 0.184174, 0.171057, 0.154269, 0.130486, 0.101282, 0.0705706", \
            "0.424102, 0.414017, 0.397297, 0.374635, 0.339443, 0.28988, 0.229071" \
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
    cell_leakage_power : 10.4974;
    leakage_power () {
      value : 12.4111;
      when : "!BL&BL_N&!Q&!WL";
    }
    leakage_power () {
      value : 8.60635;
      when : "!BL&BL_N&Q&!WL";
    }
    leakage_power () {
      value : 12.477;
      when : "BL&!BL_N&!Q&!WL";
    }
    leakage_power () {
      value : 8.53956;
      when : "BL&!BL_N&Q&!WL";
    }
    leakage_power () {
      value : 12.4111;
      when : "!BL&BL_N&!Q&WL";
    }
    leakage_power () {
      value : 8.53956;
      when : "BL&!BL_N&Q&WL";
    }
    pin (WL) {
      direction : input;
      clock : true;
      capacitance : 0.00359327;
      rise_capacitance : 0.00358773;
      fall_capacitance : 0.00359882;
      max_transition : 1.6;
      timing () {
        related_pin : "WL";
        timing_type : min_pulse_width;
        rise_constraint (pulse_3) {
          index_1 ("0.02, 0.2, 1.6");
          values ("0.125789, 0.235355, 0.51727");
        }
      }
    }
    pin (BL) {
      direction : input;
      capacitance : 0.000788171;
      rise_capacitance : 0.000788435;
      fall_capacitance : 0.000787907;
      max_transition : 1.6;
      timing () {
        related_pin : "WL";
        timing_type : setup_falling;
        rise_constraint (constraint_3x3) {
          index_1 ("0.02, 0.2, 1.6");
          index_2 ("0.02, 0.2, 1.6");
          values ( \
            "0.125649, 0.193298, 0.474451", \
            "0.176876, 0.246885, 0.564737", \
            "0.36704, 0.473878, 1.33954" \
          );
        }
        fall_constraint (constraint_3x3) {
          index_1 ("0.02, 0.2, 1.6");
          index_2 ("0.02, 0.2, 1.6");
          values ( \
            "0.113628, 0.177788, 0.42622", \
            "0.163191, 0.230512, 0.517578", \
            "0.338634, 0.445897, 1.32213" \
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
            "-0.112392, -0.174183, -0.442533", \
            "-0.165836, -0.228005, -0.531412", \
            "-0.355521, -0.459917, -1.30636" \
          );
        }
        fall_constraint (constraint_3x3) {
          index_1 ("0.02, 0.2, 1.6");
          index_2 ("0.02, 0.2, 1.6");
          values ( \
            "-0.107155, -0.170009, -0.413529", \
            "-0.155701, -0.221652, -0.503061", \
            "-0.327678, -0.432799, -1.29154" \
          );
        }
      }
    }
    pin (BL_N) {
      direction : input;
      capacitance : 0.000771081;
      rise_capacitance : 0.000771345;
      fall_capacitance : 0.000770817;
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
            "0.141619, 0.153443, 0.173239, 0.20268, 0.259442, 0.372179, 0.596191", \
            "0.148981, 0.160819, 0.180628, 0.21006, 0.2668, 0.379527, 0.603541", \
            "0.163589, 0.175477, 0.195325, 0.224725, 0.281372, 0.394044, 0.618047", \
            "0.196941, 0.208865, 0.228694, 0.257852, 0.313995, 0.426172, 0.649857", \
            "0.24962, 0.262721, 0.283808, 0.313634, 0.369207, 0.480393, 0.703161", \
            "0.318619, 0.333462, 0.356881, 0.388349, 0.443862, 0.553801, 0.775035", \
            "0.410102, 0.427449, 0.453936, 0.488061, 0.544513, 0.652579, 0.871028" \
          );
        }
        rise_transition (delay_7x7_d1) {
          index_1 ("0.02, 0.05, 0.1, 0.2, 0.4, 0.8, 1.6");
          index_2 ("0.001, 0.004, 0.01, 0.02, 0.04, 0.08, 0.16");
          values ( \
            "0.0366844, 0.0468804, 0.0668946, 0.102525, 0.178856, 0.335746, 0.651237", \
            "0.0368233, 0.0469949, 0.0669823, 0.102571, 0.178871, 0.335752, 0.65124", \
            "0.0371068, 0.0473631, 0.0673197, 0.102757, 0.178935, 0.335776, 0.651252", \
            "0.0383439, 0.0486177, 0.0686961, 0.103707, 0.179311, 0.335866, 0.651318", \
            "0.0450844, 0.0552627, 0.0748409, 0.107895, 0.18126, 0.336465, 0.651584", \
            "0.0547644, 0.0654311, 0.0844207, 0.115668, 0.185649, 0.338138, 0.652406", \
            "0.0682828, 0.0794619, 0.0989186, 0.128134, 0.193294, 0.340684, 0.653334" \
          );
        }
        cell_fall (delay_7x7_d1) {
          index_1 ("0.02, 0.05, 0.1, 0.2, 0.4, 0.8, 1.6");
          index_2 ("0.001, 0.004, 0.01, 0.02, 0.04, 0.08, 0.16");
          values ( \
            "0.186238, 0.20026, 0.224012, 0.258095, 0.317376, 0.423641, 0.625661", \
            "0.193856, 0.207886, 0.231646, 0.265732, 0.325012, 0.431276, 0.633297", \
            "0.209189, 0.22325, 0.247032, 0.281125, 0.340402, 0.446666, 0.648693", \
            "0.24457, 0.258722, 0.282586, 0.316666, 0.375907, 0.482137, 0.684153", \
            "0.315846, 0.330247, 0.353885, 0.387899, 0.44693, 0.5529, 0.754639", \
            "0.413441, 0.428483, 0.453016, 0.487226, 0.546155, 0.651675, 0.852824", \
            "0.528574, 0.543487, 0.567772, 0.601755, 0.660388, 0.765625, 0.96641" \
          );
        }
        fall_transition (delay_7x7_d1) {
          index_1 ("0.02, 0.05, 0.1, 0.2, 0.4, 0.8, 1.6");
          index_2 ("0.001, 0.004, 0.01, 0.02, 0.04, 0.08, 0.16");
          values ( \
            "0.0438113, 0.0555858, 0.0765409, 0.108446, 0.16896, 0.29021, 0.542616", \
            "0.0438969, 0.0556391, 0.0765837, 0.108469, 0.168972, 0.290214, 0.542618", \
            "0.0441571, 0.0558307, 0.0766977, 0.108541, 0.169004, 0.290223, 0.542621", \
            "0.0445444, 0.0564235, 0.077044, 0.108798, 0.169103, 0.290254, 0.542623", \
            "0.0457318, 0.0576146, 0.0782604, 0.109732, 0.170015, 0.290816, 0.542824", \
            "0.0516372, 0.0632699, 0.0829893, 0.113347, 0.172141, 0.29178, 0.543091", \
            "0.0524329, 0.0639496, 0.0836417, 0.114018, 0.172647, 0.292218, 0.543123" \
          );
        }
      }
      internal_power () {
        related_pin : "WL";
        rise_power (energy_7x7_d1) {
          index_1 ("0.02, 0.05, 0.1, 0.2, 0.4, 0.8, 1.6");
          index_2 ("0.001, 0.004, 0.01, 0.02, 0.04, 0.08, 0.16");
          values ( \
            "0.37288, 0.370171, 0.367046, 0.36458, 0.362698, 0.36165, 0.361362", \
            "0.377315, 0.374603, 0.371463, 0.368961, 0.367032, 0.365961, 0.365681", \
            "0.391578, 0.388843, 0.38563, 0.382984, 0.380859, 0.379659, 0.379353", \
            "0.440976, 0.43799, 0.434211, 0.430665, 0.427271, 0.424861, 0.423783", \
            "0.579042, 0.57518, 0.569905, 0.564233, 0.558228, 0.552781, 0.54917", \
            "0.82432, 0.818561, 0.811145, 0.803433, 0.794083, 0.784036, 0.7756", \
            "1.19908, 1.1913, 1.18102, 1.17045, 1.15706, 1.141, 1.12484" \
          );
        }
        fall_power (energy_7x7_d1) {
          index_1 ("0.02, 0.05, 0.1, 0.2, 0.4, 0.8, 1.6");
          index_2 ("0.001, 0.004, 0.01, 0.02, 0.04, 0.08, 0.16");
          values ( \
            "0.377415, 0.374025, 0.369211, 0.364566, 0.359914, 0.356022, 0.353416", \
            "0.382242, 0.378854, 0.374045, 0.369405, 0.364752, 0.360862, 0.358263", \
            "0.397215, 0.393834, 0.389044, 0.384418, 0.379774, 0.375897, 0.373327", \
            "0.444635, 0.441318, 0.436578, 0.431971, 0.427299, 0.4234, 0.420856", \
            "0.579627, 0.576312, 0.571136, 0.565778, 0.560034, 0.555018, 0.551621", \
            "0.81458, 0.809802, 0.803213, 0.796396, 0.78879, 0.781722, 0.776556", \
            "1.14596, 1.14082, 1.13364, 1.12609, 1.11748, 1.10929, 1.10311" \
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
            "0.141612, 0.153424, 0.173213, 0.202664, 0.259452, 0.372203, 0.596216", \
            "0.148281, 0.160081, 0.179857, 0.209312, 0.266127, 0.378899, 0.602916", \
            "0.162245, 0.174048, 0.193801, 0.223222, 0.280012, 0.392787, 0.616819", \
            "0.196322, 0.207819, 0.227254, 0.256321, 0.312642, 0.425079, 0.64895", \
            "0.255211, 0.267919, 0.289004, 0.319819, 0.376406, 0.487852, 0.71094", \
            "0.330415, 0.345847, 0.371465, 0.408883, 0.477897, 0.603764, 0.82935", \
            "0.424261, 0.443639, 0.475564, 0.521409, 0.603619, 0.753292, 1.02515" \
          );
        }
        rise_transition (delay_7x7_d1) {
          index_1 ("0.02, 0.05, 0.1, 0.2, 0.4, 0.8, 1.6");
          index_2 ("0.001, 0.004, 0.01, 0.02, 0.04, 0.08, 0.16");
          values ( \
            "0.036624, 0.0468012, 0.06682, 0.102475, 0.178836, 0.335739, 0.651234", \
            "0.0366247, 0.0467524, 0.0667517, 0.102416, 0.178811, 0.335729, 0.65123", \
            "0.0369375, 0.0469162, 0.0667971, 0.10242, 0.178797, 0.335721, 0.651226", \
            "0.0370028, 0.0472262, 0.0670664, 0.10266, 0.178905, 0.335751, 0.651241", \
            "0.0432324, 0.0538111, 0.0743653, 0.108847, 0.182212, 0.336137, 0.651264", \
            "0.0537674, 0.0665528, 0.0916377, 0.133366, 0.214857, 0.363477, 0.661265", \
            "0.0703939, 0.0869469, 0.117446, 0.166172, 0.259493, 0.435731, 0.745636" \
          );
        }
        cell_fall (delay_7x7_d1) {
          index_1 ("0.02, 0.05, 0.1, 0.2, 0.4, 0.8, 1.6");
          index_2 ("0.001, 0.004, 0.01, 0.02, 0.04, 0.08, 0.16");
          values ( \
            "0.185171, 0.199181, 0.2229, 0.256937, 0.316174, 0.42241, 0.624409", \
            "0.190328, 0.204313, 0.227954, 0.261855, 0.320931, 0.427029, 0.628923", \
            "0.201987, 0.215943, 0.239471, 0.273124, 0.331848, 0.437592, 0.63918", \
            "0.227961, 0.2421, 0.265445, 0.298724, 0.356789, 0.461684, 0.662403", \
            "0.266875, 0.282338, 0.307354, 0.342296, 0.401724, 0.50634, 0.705514", \
            "0.316059, 0.332749, 0.359591, 0.396077, 0.457471, 0.564262, 0.764436", \
            "0.377941, 0.396786, 0.426581, 0.466256, 0.531017, 0.63952, 0.836901" \
          );
        }
        fall_transition (delay_7x7_d1) {
          index_1 ("0.02, 0.05, 0.1, 0.2, 0.4, 0.8, 1.6");
          index_2 ("0.001, 0.004, 0.01, 0.02, 0.04, 0.08, 0.16");
          values ( \
            "0.0438787, 0.0556641, 0.0766343, 0.108543, 0.169046, 0.290261, 0.542634", \
            "0.0440537, 0.055853, 0.0768565, 0.10879, 0.16928, 0.290412, 0.542689", \
            "0.0444671, 0.0562917, 0.0773079, 0.109277, 0.169747, 0.290735, 0.542808", \
            "0.0473309, 0.0588795, 0.0797713, 0.111295, 0.171368, 0.291769, 0.543184", \
            "0.0570549, 0.0691913, 0.0902316, 0.121654, 0.179868, 0.296739, 0.544837", \
            "0.0704131, 0.082547, 0.102956, 0.134103, 0.192525, 0.3092, 0.552834", \
            "0.0891927, 0.102303, 0.123832, 0.154746, 0.211419, 0.323011, 0.561077" \
          );
        }
      }
      internal_power () {
        related_pin : "BL";
        rise_power (energy_7x7_d1) {
          index_1 ("0.02, 0.05, 0.1, 0.2, 0.4, 0.8, 1.6");
          index_2 ("0.001, 0.004, 0.01, 0.02, 0.04, 0.08, 0.16");
          values ( \
            "0.368908, 0.366213, 0.363124, 0.360717, 0.358906, 0.357899, 0.357613", \
            "0.363665, 0.360985, 0.357939, 0.355602, 0.353882, 0.352944, 0.352676", \
            "0.364086, 0.361412, 0.358375, 0.356026, 0.354301, 0.353412, 0.353198", \
            "0.389929, 0.387139, 0.383696, 0.380664, 0.378048, 0.376476, 0.375923", \
            "0.466728, 0.463023, 0.457992, 0.452964, 0.447868, 0.443612, 0.44102", \
            "0.607704, 0.602638, 0.595657, 0.58832, 0.579729, 0.571084, 0.564309", \
            "0.873515, 0.867592, 0.858531, 0.847423, 0.832837, 0.816992, 0.802267" \
          );
        }
        fall_power (energy_7x7_d1) {
          index_1 ("0.02, 0.05, 0.1, 0.2, 0.4, 0.8, 1.6");
          index_2 ("0.001, 0.004, 0.01, 0.02, 0.04, 0.08, 0.16");
          values ( \
            "0.372909, 0.369489, 0.364596, 0.359827, 0.355023, 0.351006, 0.348296", \
            "0.367598, 0.364118, 0.359047, 0.353946, 0.34866, 0.344184, 0.341154", \
            "0.368819, 0.365239, 0.359867, 0.354166, 0.347879, 0.342295, 0.338386", \
            "0.396969, 0.392932, 0.386667, 0.379555, 0.370962, 0.362554, 0.356148", \
            "0.485116, 0.480369, 0.472441, 0.463064, 0.45071, 0.437024, 0.425088", \
            "0.644944, 0.6393, 0.629989, 0.618112, 0.601566, 0.581084, 0.560367", \
            "0.941523, 0.934888, 0.9238, 0.909075, 0.887765, 0.859215, 0.825744" \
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
