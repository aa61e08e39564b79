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
            "0.0202245, 0.0292854, 0.046931, 0.0755601, 0.13188, 0.24359, 0.466619", \
            "0.0289825, 0.0398967, 0.0567887, 0.0849006, 0.141049, 0.252772, 0.475662", \
            "0.0399583, 0.0536318, 0.074611, 0.10264, 0.157853, 0.269038, 0.491596", \
            "0.0579156, 0.0760909, 0.10281, 0.137761, 0.194282, 0.303687, 0.52498", \
            "0.0883702, 0.113014, 0.148593, 0.193393, 0.264032, 0.377528, 0.595409", \
            "0.141097, 0.174461, 0.222854, 0.283037, 0.374431, 0.516562, 0.743991", \
            "0.235078, 0.28032, 0.34622, 0.428206, 0.551573, 0.736407, 1.02161" \
          );
        }
        rise_transition (delay_7x7_d1) {
          index_1 ("0.02, 0.05, 0.1, 0.2, 0.4, 0.8, 1.6");
          index_2 ("0.001, 0.004, 0.01, 0.02, 0.04, 0.08, 0.16");
          values ( \
            "0.0133932, 0.0246316, 0.0483109, 0.0876975, 0.166514, 0.32419, 0.639561", \
            "0.020317, 0.0288898, 0.0493345, 0.0876845, 0.166513, 0.324196, 0.63954", \
            "0.027867, 0.0391563, 0.057628, 0.0912854, 0.166531, 0.324199, 0.639556", \
            "0.0415668, 0.0551053, 0.0773064, 0.108689, 0.175152, 0.324341, 0.639561", \
            "0.0627018, 0.0813832, 0.108809, 0.145799, 0.209822, 0.342583, 0.640105", \
            "0.0966739, 0.122998, 0.160828, 0.207717, 0.282795, 0.411966, 0.677329", \
            "0.154486, 0.191316, 0.244768, 0.309722, 0.406124, 0.557402, 0.816531" \
          );
        }
        cell_fall (delay_7x7_d1) {
          index_1 ("0.02, 0.05, 0.1, 0.2, 0.4, 0.8, 1.6");
          index_2 ("0.001, 0.004, 0.01, 0.02, 0.04, 0.08, 0.16");
          values ( \
            "0.0183341, 0.0264494, 0.0421003, 0.0674684, 0.117523, 0.217073, 0.415874", \
            "0.0210219, 0.0320105, 0.0483976, 0.0734237, 0.123319, 0.222764, 0.421424", \
            "0.0216637, 0.0357614, 0.0571782, 0.0849697, 0.134123, 0.233083, 0.431363", \
            "0.019266, 0.0377145, 0.0652082, 0.101022, 0.157727, 0.255477, 0.45257", \
            "0.00962891, 0.0338406, 0.0699483, 0.116232, 0.188818, 0.303132, 0.498208", \
            "-0.0168989, 0.0151174, 0.0628426, 0.123768, 0.218224, 0.364417, 0.593882", \
            "-0.0796589, -0.0374784, 0.025744, 0.106504, 0.231116, 0.421974, 0.715589" \
          );
        }
        fall_transition (delay_7x7_d1) {
          index_1 ("0.02, 0.05, 0.1, 0.2, 0.4, 0.8, 1.6");
          index_2 ("0.001, 0.004, 0.01, 0.02, 0.04, 0.08, 0.16");
          values ( \
            "0.0104937, 0.0193662, 0.0387768, 0.0711588, 0.135955, 0.265605, 0.524913", \
            "0.0174376, 0.0256861, 0.0411317, 0.0712477, 0.13596, 0.265612, 0.524908", \
            "0.026103, 0.0367205, 0.053433, 0.0785768, 0.137164, 0.265601, 0.524917", \
            "0.0410966, 0.0551368, 0.0757425, 0.10351, 0.153603, 0.269118, 0.524903", \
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
            "0.0596104, 0.0611736, 0.0633566, 0.06521, 0.0667019, 0.0674746, 0.0680005", \
            "0.0655855, 0.0647103, 0.0645062, 0.065094, 0.0661552, 0.067047, 0.0673955", \
            "0.0782391, 0.0757119, 0.0728118, 0.0707325, 0.0693515, 0.0687617, 0.0682886", \
            "0.105516, 0.101158, 0.0955565, 0.0894599, 0.0832411, 0.0778456, 0.0739346", \
            "0.162006, 0.155747, 0.146615, 0.136317, 0.123018, 0.108438, 0.0949876", \
            "0.276899, 0.268828, 0.256116, 0.240143, 0.218017, 0.190086, 0.158836", \
            "0.508613, 0.498711, 0.482488, 0.460701, 0.427409, 0.381641, 0.324212" \
          );
        }
        fall_power (energy_7x7_d1) {
          index_1 ("0.02, 0.05, 0.1, 0.2, 0.4, 0.8, 1.6");
          index_2 ("0.001, 0.004, 0.01, 0.02, 0.04, 0.08, 0.16");
          values ( \
            "-0.0223994, -0.0206921, -0.0188018, -0.0174318, -0.0164391, -0.0158201, -0.015401", \
            "-0.0174415, -0.0178035, -0.0175972, -0.0170547, -0.0164211, -0.0158221, -0.0155019", \
            "-0.00547394, -0.00780884, -0.0101734, -0.0118329, -0.0130792, -0.0139042, -0.01434", \
            "0.0214023, 0.0170192, 0.0112644, 0.00565833, -6.69252e-05, -0.00507597, -0.00891143", \
            "0.0776332, 0.0712957, 0.0618341, 0.0508992, 0.037468, 0.0234446, 0.0108336", \
            "0.192402, 0.184174, 0.171057, 0.154269, 0.130486, 0.101282, 0.0705705", \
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
    cell_leakage_power : 10.4972;
    leakage_power () {
      value : 12.4103;
      when : "!BL&BL_N&!Q&!WL";
    }
    leakage_power () {
      value : 8.60635;
      when : "!BL&BL_N&Q&!WL";
    }
    leakage_power () {
      value : 12.4767;
      when : "BL&!BL_N&!Q&!WL";
    }
    leakage_power () {
      value : 8.53959;
      when : "BL&!BL_N&Q&!WL";
    }
    leakage_power () {
      value : 12.4103;
      when : "!BL&BL_N&!Q&WL";
    }
    leakage_power () {
      value : 8.53959;
      when : "BL&!BL_N&Q&WL";
    }
    pin (WL) {
      direction : input;
      clock : true;
      capacitance : 0.00402305;
      rise_capacitance : 0.0040174;
      fall_capacitance : 0.00402871;
      max_transition : 1.6;
      timing () {
        related_pin : "WL";
        timing_type : min_pulse_width;
        rise_constraint (pulse_3) {
          index_1 ("0.02, 0.2, 1.6");
          values ("0.126724, 0.235609, 0.518226");
        }
      }
    }
    pin (BL) {
      direction : input;
      capacitance : 0.000732271;
      rise_capacitance : 0.000732534;
      fall_capacitance : 0.000732007;
      max_transition : 1.6;
      timing () {
        related_pin : "WL";
        timing_type : setup_falling;
        rise_constraint (constraint_3x3) {
          index_1 ("0.02, 0.2, 1.6");
          index_2 ("0.02, 0.2, 1.6");
          values ( \
            "0.12682, 0.193939, 0.47524", \
            "0.178027, 0.247398, 0.565687", \
            "0.369358, 0.474698, 1.34485" \
          );
        }
        fall_constraint (constraint_3x3) {
          index_1 ("0.02, 0.2, 1.6");
          index_2 ("0.02, 0.2, 1.6");
          values ( \
            "0.113011, 0.177303, 0.426516", \
            "0.162114, 0.229973, 0.519181", \
            "0.336562, 0.44639, 1.32582" \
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
            "-0.111325, -0.174086, -0.439826", \
            "-0.164869, -0.228291, -0.530705", \
            "-0.357165, -0.459355, -1.30182" \
          );
        }
        fall_constraint (constraint_3x3) {
          index_1 ("0.02, 0.2, 1.6");
          index_2 ("0.02, 0.2, 1.6");
          values ( \
            "-0.106249, -0.169123, -0.412272", \
            "-0.154234, -0.220605, -0.502958", \
            "-0.325019, -0.431608, -1.28938" \
          );
        }
      }
    }
    pin (BL_N) {
      direction : input;
      capacitance : 0.000747551;
      rise_capacitance : 0.000747815;
      fall_capacitance : 0.000747287;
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
            "0.14129, 0.15322, 0.173104, 0.202576, 0.259324, 0.372003, 0.595877", \
            "0.148707, 0.160646, 0.180528, 0.209986, 0.266721, 0.379405, 0.603356", \
            "0.163314, 0.175293, 0.195208, 0.224635, 0.281277, 0.393955, 0.617949", \
            "0.196716, 0.208709, 0.228583, 0.257751, 0.313884, 0.42607, 0.649719", \
            "0.249378, 0.262607, 0.283787, 0.313642, 0.369217, 0.480388, 0.70316", \
            "0.31837, 0.333337, 0.356865, 0.388395, 0.443923, 0.553849, 0.775097", \
            "0.409801, 0.427324, 0.453957, 0.488178, 0.544675, 0.652714, 0.871179" \
          );
        }
        rise_transition (delay_7x7_d1) {
          index_1 ("0.02, 0.05, 0.1, 0.2, 0.4, 0.8, 1.6");
          index_2 ("0.001, 0.004, 0.01, 0.02, 0.04, 0.08, 0.16");
          values ( \
            "0.0364729, 0.0466597, 0.0666343, 0.102167, 0.178421, 0.33533, 0.650861", \
            "0.0365036, 0.046702, 0.0666441, 0.102181, 0.178431, 0.335333, 0.65086", \
            "0.0367534, 0.0469819, 0.0669509, 0.102348, 0.178481, 0.335342, 0.650856", \
            "0.0379801, 0.048365, 0.0683345, 0.103293, 0.178867, 0.335444, 0.650913", \
            "0.0448919, 0.0550867, 0.0744144, 0.107506, 0.180838, 0.336008, 0.651152", \
            "0.0543119, 0.0650526, 0.0840998, 0.115322, 0.185236, 0.337711, 0.651997", \
            "0.0678269, 0.0790975, 0.0986053, 0.127816, 0.19291, 0.340247, 0.652925" \
          );
        }
        cell_fall (delay_7x7_d1) {
          index_1 ("0.02, 0.05, 0.1, 0.2, 0.4, 0.8, 1.6");
          index_2 ("0.001, 0.004, 0.01, 0.02, 0.04, 0.08, 0.16");
          values ( \
            "0.187092, 0.201228, 0.225071, 0.259224, 0.318572, 0.424827, 0.626719", \
            "0.194707, 0.208837, 0.23269, 0.266841, 0.32619, 0.43247, 0.634361", \
            "0.209951, 0.2241, 0.24798, 0.282135, 0.341483, 0.447803, 0.649819", \
            "0.245253, 0.259432, 0.283382, 0.317548, 0.376864, 0.483145, 0.685115", \
            "0.316521, 0.330944, 0.35468, 0.388762, 0.447863, 0.553881, 0.755639", \
            "0.414573, 0.429696, 0.454376, 0.488641, 0.547638, 0.653188, 0.85434", \
            "0.530407, 0.54532, 0.569786, 0.603806, 0.662526, 0.767799, 0.96857" \
          );
        }
        fall_transition (delay_7x7_d1) {
          index_1 ("0.02, 0.05, 0.1, 0.2, 0.4, 0.8, 1.6");
          index_2 ("0.001, 0.004, 0.01, 0.02, 0.04, 0.08, 0.16");
          values ( \
            "0.0436069, 0.0554301, 0.0763965, 0.108296, 0.168792, 0.290029, 0.542379", \
            "0.0436044, 0.0554004, 0.0763834, 0.108284, 0.168789, 0.290026, 0.542378", \
            "0.0438346, 0.0555595, 0.0764688, 0.108361, 0.168815, 0.290014, 0.542373", \
            "0.0442989, 0.0560816, 0.0768978, 0.108573, 0.16894, 0.290052, 0.542342", \
            "0.0451803, 0.0569485, 0.0780873, 0.109541, 0.169819, 0.29057, 0.542519", \
            "0.0511519, 0.0629136, 0.0828369, 0.113198, 0.171932, 0.29154, 0.542763", \
            "0.0518159, 0.0635404, 0.0834431, 0.113799, 0.1725, 0.291965, 0.542767" \
          );
        }
      }
      internal_power () {
        related_pin : "WL";
        rise_power (energy_7x7_d1) {
          index_1 ("0.02, 0.05, 0.1, 0.2, 0.4, 0.8, 1.6");
          index_2 ("0.001, 0.004, 0.01, 0.02, 0.04, 0.08, 0.16");
          values ( \
            "0.373566, 0.370775, 0.367567, 0.365037, 0.363109, 0.361993, 0.361431", \
            "0.37797, 0.375175, 0.371951, 0.369385, 0.367411, 0.366377, 0.366247", \
            "0.392091, 0.389275, 0.38598, 0.383273, 0.381106, 0.37994, 0.379817", \
            "0.441304, 0.438225, 0.434309, 0.430663, 0.427218, 0.424846, 0.423726", \
            "0.579051, 0.575105, 0.569701, 0.563946, 0.557898, 0.55246, 0.548867", \
            "0.824265, 0.8184, 0.81088, 0.803083, 0.793662, 0.783589, 0.775181", \
            "1.19929, 1.19141, 1.18101, 1.17034, 1.15686, 1.14076, 1.12461" \
          );
        }
        fall_power (energy_7x7_d1) {
          index_1 ("0.02, 0.05, 0.1, 0.2, 0.4, 0.8, 1.6");
          index_2 ("0.001, 0.004, 0.01, 0.02, 0.04, 0.08, 0.16");
          values ( \
            "0.374941, 0.371463, 0.366516, 0.361737, 0.356965, 0.352971, 0.349979", \
            "0.379583, 0.376107, 0.371167, 0.366395, 0.361626, 0.357732, 0.354878", \
            "0.394263, 0.390792, 0.38587, 0.381114, 0.376353, 0.372481, 0.369823", \
            "0.441162, 0.437724, 0.432858, 0.428128, 0.423345, 0.419423, 0.416752", \
            "0.575439, 0.572041, 0.566749, 0.56129, 0.555459, 0.550444, 0.547001", \
            "0.811113, 0.80624, 0.799537, 0.792611, 0.784906, 0.777814, 0.772586", \
            "1.1433, 1.13806, 1.13078, 1.12311, 1.1144, 1.10617, 1.09991" \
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
            "0.141239, 0.153165, 0.173039, 0.202518, 0.259287, 0.371988, 0.595875", \
            "0.147966, 0.159861, 0.179709, 0.209191, 0.26599, 0.378731, 0.602708", \
            "0.161942, 0.173834, 0.193653, 0.223095, 0.279875, 0.39265, 0.616701", \
            "0.19604, 0.207614, 0.227111, 0.256202, 0.312509, 0.424943, 0.648824", \
            "0.25489, 0.267728, 0.288876, 0.319717, 0.376302, 0.487739, 0.71083", \
            "0.330112, 0.34565, 0.371352, 0.408798, 0.477817, 0.6037, 0.829293", \
            "0.42392, 0.443444, 0.475481, 0.521382, 0.603627, 0.75333, 1.02518" \
          );
        }
        rise_transition (delay_7x7_d1) {
          index_1 ("0.02, 0.05, 0.1, 0.2, 0.4, 0.8, 1.6");
          index_2 ("0.001, 0.004, 0.01, 0.02, 0.04, 0.08, 0.16");
          values ( \
            "0.0364329, 0.0466102, 0.0665671, 0.102119, 0.178409, 0.335326, 0.650857", \
            "0.0363205, 0.0464629, 0.0664263, 0.102022, 0.178369, 0.335311, 0.650852", \
            "0.0365897, 0.0465935, 0.0664333, 0.102013, 0.178355, 0.335293, 0.65085", \
            "0.0366482, 0.0469006, 0.0666707, 0.102243, 0.178455, 0.335311, 0.650844", \
            "0.042969, 0.0534669, 0.0740113, 0.108445, 0.181778, 0.335704, 0.650836", \
            "0.0533059, 0.0661344, 0.0911897, 0.132891, 0.214371, 0.363035, 0.66083", \
            "0.0697493, 0.0863455, 0.116943, 0.165637, 0.258982, 0.435243, 0.74516" \
          );
        }
        cell_fall (delay_7x7_d1) {
          index_1 ("0.02, 0.05, 0.1, 0.2, 0.4, 0.8, 1.6");
          index_2 ("0.001, 0.004, 0.01, 0.02, 0.04, 0.08, 0.16");
          values ( \
            "0.185076, 0.199198, 0.223022, 0.257133, 0.316445, 0.422709, 0.624571", \
            "0.190258, 0.204348, 0.228085, 0.262061, 0.32121, 0.427365, 0.629279", \
            "0.201902, 0.21597, 0.239594, 0.273324, 0.332122, 0.437927, 0.639497", \
            "0.227899, 0.242154, 0.265619, 0.298977, 0.357113, 0.462059, 0.662726", \
            "0.266965, 0.282531, 0.307667, 0.342679, 0.402164, 0.50682, 0.706001", \
            "0.316303, 0.333122, 0.36008, 0.396669, 0.458132, 0.564963, 0.765125", \
            "0.378335, 0.397339, 0.427275, 0.467039, 0.531874, 0.640421, 0.83781" \
          );
        }
        fall_transition (delay_7x7_d1) {
          index_1 ("0.02, 0.05, 0.1, 0.2, 0.4, 0.8, 1.6");
          index_2 ("0.001, 0.004, 0.01, 0.02, 0.04, 0.08, 0.16");
          values ( \
            "0.0436619, 0.055473, 0.0764652, 0.108371, 0.168862, 0.290063, 0.542392", \
            "0.043756, 0.0555978, 0.0766413, 0.108597, 0.169085, 0.2902, 0.542448", \
            "0.0441195, 0.0560136, 0.0770655, 0.109083, 0.169554, 0.290514, 0.542562", \
            "0.0469886, 0.0585914, 0.0795766, 0.111114, 0.171179, 0.291548, 0.542916", \
            "0.0567363, 0.0688123, 0.0899743, 0.121421, 0.179623, 0.296487, 0.544537", \
            "0.070064, 0.0822664, 0.102769, 0.133902, 0.19229, 0.30896, 0.552524", \
            "0.0887278, 0.101943, 0.123535, 0.154504, 0.211215, 0.32279, 0.560774" \
          );
        }
      }
      internal_power () {
        related_pin : "BL";
        rise_power (energy_7x7_d1) {
          index_1 ("0.02, 0.05, 0.1, 0.2, 0.4, 0.8, 1.6");
          index_2 ("0.001, 0.004, 0.01, 0.02, 0.04, 0.08, 0.16");
          values ( \
            "0.370779, 0.367999, 0.364818, 0.362333, 0.36046, 0.359392, 0.359044", \
            "0.365617, 0.362851, 0.359712, 0.357297, 0.355517, 0.354451, 0.354128", \
            "0.366048, 0.363287, 0.360158, 0.357731, 0.355947, 0.355063, 0.354902", \
            "0.391837, 0.388962, 0.385425, 0.382318, 0.379642, 0.378074, 0.377634", \
            "0.4686, 0.464802, 0.459678, 0.454564, 0.449404, 0.445145, 0.442565", \
            "0.609623, 0.604462, 0.597371, 0.589946, 0.58128, 0.572612, 0.565854", \
            "0.875465, 0.869445, 0.860275, 0.849069, 0.834391, 0.818483, 0.803777" \
          );
        }
        fall_power (energy_7x7_d1) {
          index_1 ("0.02, 0.05, 0.1, 0.2, 0.4, 0.8, 1.6");
          index_2 ("0.001, 0.004, 0.01, 0.02, 0.04, 0.08, 0.16");
          values ( \
            "0.37196, 0.368465, 0.363463, 0.35859, 0.353698, 0.349628, 0.346573", \
            "0.366829, 0.36327, 0.358083, 0.352871, 0.347488, 0.342864, 0.339624", \
            "0.368115, 0.364458, 0.358973, 0.353161, 0.346776, 0.341167, 0.336975", \
            "0.396496, 0.392386, 0.386014, 0.378796, 0.370095, 0.361667, 0.355128", \
            "0.484795, 0.479973, 0.471953, 0.462468, 0.45001, 0.436286, 0.424322", \
            "0.64474, 0.639016, 0.629607, 0.617624, 0.600964, 0.580388, 0.559678", \
            "0.941277, 0.934559, 0.923368, 0.908535, 0.887108, 0.85845, 0.824886" \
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
    cell_leakage_power : 17.6735;
    leakage_power () {
      value : 12.4786;
      when : "!D&!Q&!WE";
    }
    leakage_power () {
      value : 12.5452;
      when : "!D&Q&!WE";
    }
    leakage_power () {
      value : 20.2883;
      when : "D&!Q&!WE";
    }
    leakage_power () {
      value : 20.2547;
      when : "D&Q&!WE";
    }
    leakage_power () {
      value : 16.3491;
      when : "!D&!Q&WE";
    }
    leakage_power () {
      value : 24.1253;
      when : "D&Q&WE";
    }
    pin (D) {
      direction : input;
      capacitance : 0.00688314;
      rise_capacitance : 0.00688137;
      fall_capacitance : 0.00688491;
      max_transition : 1.6;
      timing () {
        related_pin : "WE";
        timing_type : setup_falling;
        rise_constraint (constraint_3x3) {
          index_1 ("0.02, 0.2, 1.6");
          index_2 ("0.02, 0.2, 1.6");
          values ( \
            "0.267783, 0.252527, 0.283153", \
            "0.304605, 0.29009, 0.316984", \
            "0.422768, 0.400896, 0.450155" \
          );
        }
        fall_constraint (constraint_3x3) {
          index_1 ("0.02, 0.2, 1.6");
          index_2 ("0.02, 0.2, 1.6");
          values ( \
            "0.28044, 0.239508, 0.0845063", \
            "0.342217, 0.300545, 0.138545", \
            "0.716989, 0.674873, 0.496159" \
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
            "-0.115272, -0.145018, -0.119285", \
            "-0.153525, -0.177905, -0.152651", \
            "-0.212967, -0.231433, -0.292672" \
          );
        }
        fall_constraint (constraint_3x3) {
          index_1 ("0.02, 0.2, 1.6");
          index_2 ("0.02, 0.2, 1.6");
          values ( \
            "-0.106813, -0.0918437, 0.0356831", \
            "-0.167705, -0.149723, -0.0163933", \
            "-0.482075, -0.463319, -0.312886" \
          );
        }
      }
    }
    pin (WE) {
      direction : input;
      clock : true;
      capacitance : 0.011852;
      rise_capacitance : 0.011846;
      fall_capacitance : 0.011858;
      max_transition : 1.6;
      timing () {
        related_pin : "WE";
        timing_type : min_pulse_width;
        rise_constraint (pulse_3) {
          index_1 ("0.02, 0.2, 1.6");
          values ("0.272838, 0.268462, 0.184691");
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
            "0.13003, 0.143209, 0.165717, 0.198877, 0.259688, 0.377705, 0.607846", \
            "0.135864, 0.149043, 0.171546, 0.204691, 0.265497, 0.383455, 0.613443", \
            "0.145524, 0.158703, 0.181169, 0.214234, 0.274972, 0.392956, 0.62294", \
            "0.163104, 0.176437, 0.199003, 0.231914, 0.292302, 0.409856, 0.639585", \
            "0.181117, 0.195321, 0.218757, 0.2524, 0.31342, 0.43107, 0.66034", \
            "0.187464, 0.203372, 0.228938, 0.264326, 0.326881, 0.445812, 0.676505", \
            "0.149648, 0.168292, 0.197694, 0.237005, 0.30366, 0.426545, 0.659274" \
          );
        }
        rise_transition (delay_7x7_d1) {
          index_1 ("0.02, 0.05, 0.1, 0.2, 0.4, 0.8, 1.6");
          index_2 ("0.001, 0.004, 0.01, 0.02, 0.04, 0.08, 0.16");
          values ( \
            "0.0397268, 0.0515898, 0.0742934, 0.111589, 0.188546, 0.34709, 0.661377", \
            "0.0396732, 0.0515728, 0.0742765, 0.111598, 0.188553, 0.347083, 0.661353", \
            "0.0398943, 0.0517847, 0.0744036, 0.111688, 0.188617, 0.34707, 0.661308", \
            "0.0427799, 0.0543369, 0.0762956, 0.113018, 0.189237, 0.347219, 0.661331", \
            "0.0483534, 0.0597612, 0.081729, 0.117787, 0.19301, 0.349246, 0.661811", \
            "0.0571008, 0.0692054, 0.0910679, 0.126585, 0.200858, 0.355857, 0.666266", \
            "0.0699903, 0.0840672, 0.107636, 0.143527, 0.21724, 0.369995, 0.675131" \
          );
        }
        cell_fall (delay_7x7_d1) {
          index_1 ("0.02, 0.05, 0.1, 0.2, 0.4, 0.8, 1.6");
          index_2 ("0.001, 0.004, 0.01, 0.02, 0.04, 0.08, 0.16");
          values ( \
            "0.133162, 0.147739, 0.172389, 0.20741, 0.268437, 0.379964, 0.589454", \
            "0.139978, 0.154564, 0.179236, 0.214269, 0.275305, 0.386743, 0.59609", \
            "0.150398, 0.165078, 0.189819, 0.224884, 0.285949, 0.397416, 0.606856", \
            "0.170434, 0.184715, 0.209199, 0.244082, 0.304973, 0.416308, 0.625736", \
            "0.192236, 0.206696, 0.23107, 0.265449, 0.325657, 0.436299, 0.645354", \
            "0.197158, 0.211703, 0.236065, 0.270567, 0.330972, 0.441604, 0.650008", \
            "0.174884, 0.189604, 0.214068, 0.248668, 0.30934, 0.420865, 0.631399" \
          );
        }
        fall_transition (delay_7x7_d1) {
          index_1 ("0.02, 0.05, 0.1, 0.2, 0.4, 0.8, 1.6");
          index_2 ("0.001, 0.004, 0.01, 0.02, 0.04, 0.08, 0.16");
          values ( \
            "0.042572, 0.0547597, 0.0761125, 0.108803, 0.172137, 0.300757, 0.553133", \
            "0.0425398, 0.0547355, 0.0760754, 0.108775, 0.172114, 0.300734, 0.553122", \
            "0.0425635, 0.0546995, 0.0760386, 0.108714, 0.172069, 0.300662, 0.553068", \
            "0.0423, 0.0544807, 0.075807, 0.108656, 0.172176, 0.300643, 0.553014", \
            "0.0458294, 0.0572834, 0.0778481, 0.109623, 0.172099, 0.300349, 0.552918", \
            "0.0463044, 0.0578561, 0.0787098, 0.110608, 0.173061, 0.300548, 0.55219", \
            "0.0476965, 0.0592931, 0.0797193, 0.11169, 0.17471, 0.30351, 0.554967" \
          );
        }
      }
      internal_power () {
        related_pin : "WE";
        rise_power (energy_7x7_d1) {
          index_1 ("0.02, 0.05, 0.1, 0.2, 0.4, 0.8, 1.6");
          index_2 ("0.001, 0.004, 0.01, 0.02, 0.04, 0.08, 0.16");
          values ( \
            "0.664355, 0.661167, 0.657841, 0.655386, 0.652428, 0.650613, 0.648975", \
            "0.667278, 0.66408, 0.660736, 0.658249, 0.655269, 0.65324, 0.651284", \
            "0.678238, 0.675027, 0.671593, 0.668932, 0.665762, 0.663951, 0.662584", \
            "0.717957, 0.714304, 0.710139, 0.706492, 0.702131, 0.69941, 0.698009", \
            "0.819118, 0.814404, 0.808667, 0.803324, 0.796745, 0.791848, 0.789142", \
            "1.04357, 1.03729, 1.02934, 1.02172, 1.01188, 1.00312, 0.997034", \
            "1.46048, 1.45244, 1.44082, 1.42906, 1.41448, 1.39986, 1.38763" \
          );
        }
        fall_power (energy_7x7_d1) {
          index_1 ("0.02, 0.05, 0.1, 0.2, 0.4, 0.8, 1.6");
          index_2 ("0.001, 0.004, 0.01, 0.02, 0.04, 0.08, 0.16");
          values ( \
            "0.785106, 0.781902, 0.777544, 0.773379, 0.768986, 0.765747, 0.762013", \
            "0.788931, 0.785747, 0.781418, 0.777276, 0.77291, 0.769665, 0.766121", \
            "0.801167, 0.798077, 0.793865, 0.789828, 0.785563, 0.782642, 0.780441", \
            "0.833964, 0.830805, 0.826403, 0.822135, 0.817606, 0.814531, 0.812533", \
            "0.914615, 0.910619, 0.905361, 0.900095, 0.894523, 0.890545, 0.888144", \
            "1.06912, 1.06499, 1.05937, 1.05367, 1.04763, 1.04318, 1.04044", \
            "1.37729, 1.3729, 1.36675, 1.36086, 1.35471, 1.34948, 1.34616" \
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
            "0.144789, 0.157927, 0.18035, 0.213393, 0.274114, 0.39206, 0.622093", \
            "0.151433, 0.164572, 0.186991, 0.220021, 0.280735, 0.398669, 0.628533", \
            "0.162805, 0.175955, 0.198365, 0.231345, 0.292001, 0.409927, 0.639865", \
            "0.183119, 0.196384, 0.218738, 0.251538, 0.311863, 0.429441, 0.659208", \
            "0.209791, 0.223552, 0.246422, 0.279551, 0.339962, 0.457137, 0.686499", \
            "0.237825, 0.252696, 0.276954, 0.311231, 0.372438, 0.489557, 0.718878", \
            "0.251948, 0.269067, 0.296282, 0.333378, 0.39753, 0.517038, 0.748345" \
          );
        }
        rise_transition (delay_7x7_d1) {
          index_1 ("0.02, 0.05, 0.1, 0.2, 0.4, 0.8, 1.6");
          index_2 ("0.001, 0.004, 0.01, 0.02, 0.04, 0.08, 0.16");
          values ( \
            "0.0396462, 0.0515593, 0.0742965, 0.111637, 0.188602, 0.347062, 0.66129", \
            "0.0396464, 0.051556, 0.0742876, 0.111636, 0.188608, 0.347064, 0.661271", \
            "0.0399263, 0.0517847, 0.0744502, 0.11174, 0.188666, 0.347068, 0.661265", \
            "0.0413885, 0.0529867, 0.0755594, 0.112446, 0.189039, 0.347172, 0.661276", \
            "0.0451488, 0.0567048, 0.0791229, 0.115334, 0.191009, 0.34804, 0.661517", \
            "0.0516754, 0.0634639, 0.0855407, 0.121676, 0.195853, 0.351255, 0.663294", \
            "0.0632056, 0.0760792, 0.0984514, 0.134601, 0.208053, 0.36183, 0.670537" \
          );
        }
        cell_fall (delay_7x7_d1) {
          index_1 ("0.02, 0.05, 0.1, 0.2, 0.4, 0.8, 1.6");
          index_2 ("0.001, 0.004, 0.01, 0.02, 0.04, 0.08, 0.16");
          values ( \
            "0.140497, 0.155118, 0.17986, 0.214959, 0.27603, 0.387298, 0.59672", \
            "0.150456, 0.165073, 0.189797, 0.224882, 0.285949, 0.397273, 0.606531", \
            "0.167659, 0.18224, 0.206909, 0.241942, 0.302976, 0.414353, 0.623773", \
            "0.201517, 0.216032, 0.240541, 0.275405, 0.33627, 0.44747, 0.656823", \
            "0.258843, 0.274081, 0.299347, 0.334892, 0.396143, 0.507194, 0.716397", \
            "0.353355, 0.369911, 0.396784, 0.433903, 0.496995, 0.609295, 0.819148", \
            "0.506342, 0.525054, 0.555144, 0.595967, 0.663861, 0.781188, 0.994848" \
          );
        }
        fall_transition (delay_7x7_d1) {
          index_1 ("0.02, 0.05, 0.1, 0.2, 0.4, 0.8, 1.6");
          index_2 ("0.001, 0.004, 0.01, 0.02, 0.04, 0.08, 0.16");
          values ( \
            "0.0426214, 0.0547974, 0.0760921, 0.108767, 0.172111, 0.300807, 0.55324", \
            "0.0426406, 0.0547912, 0.0761065, 0.108784, 0.17212, 0.300804, 0.553215", \
            "0.0427856, 0.0549519, 0.0763217, 0.108936, 0.172235, 0.300815, 0.553192", \
            "0.0444128, 0.0566918, 0.0777127, 0.110069, 0.172966, 0.301127, 0.553272", \
            "0.0496806, 0.0618886, 0.0826491, 0.114516, 0.176241, 0.302791, 0.553913", \
            "0.0582737, 0.0711551, 0.092791, 0.12428, 0.184722, 0.309082, 0.557015", \
            "0.0732328, 0.0875804, 0.110844, 0.143735, 0.204387, 0.326536, 0.567945" \
          );
        }
      }
      internal_power () {
        related_pin : "D";
        rise_power (energy_7x7_d1) {
          index_1 ("0.02, 0.05, 0.1, 0.2, 0.4, 0.8, 1.6");
          index_2 ("0.001, 0.004, 0.01, 0.02, 0.04, 0.08, 0.16");
          values ( \
            "0.67351, 0.670242, 0.666766, 0.664061, 0.660835, 0.65884, 0.657501", \
            "0.676151, 0.672876, 0.669389, 0.66666, 0.663402, 0.661435, 0.659736", \
            "0.682776, 0.679484, 0.675947, 0.673105, 0.669699, 0.667727, 0.666388", \
            "0.705648, 0.702166, 0.698251, 0.694808, 0.69055, 0.687912, 0.68662", \
            "0.768379, 0.764237, 0.759391, 0.754537, 0.748541, 0.744198, 0.741992", \
            "0.910007, 0.904726, 0.898063, 0.891445, 0.882908, 0.875244, 0.870242", \
            "1.20125, 1.19448, 1.18522, 1.17589, 1.16344, 1.15076, 1.14043" \
          );
        }
        fall_power (energy_7x7_d1) {
          index_1 ("0.02, 0.05, 0.1, 0.2, 0.4, 0.8, 1.6");
          index_2 ("0.001, 0.004, 0.01, 0.02, 0.04, 0.08, 0.16");
          values ( \
            "0.873672, 0.870554, 0.866358, 0.862341, 0.858033, 0.854449, 0.851226", \
            "0.875765, 0.872622, 0.868386, 0.864336, 0.860017, 0.856646, 0.853207", \
            "0.882434, 0.879214, 0.874829, 0.870623, 0.866172, 0.862915, 0.859798", \
            "0.905749, 0.902156, 0.897167, 0.892288, 0.887111, 0.883406, 0.880776", \
            "0.972951, 0.968889, 0.962555, 0.956249, 0.949284, 0.943939, 0.940371", \
            "1.12258, 1.11759, 1.10987, 1.10114, 1.09117, 1.0826, 1.07635", \
            "1.43177, 1.42607, 1.4165, 1.40468, 1.39003, 1.37589, 1.36442" \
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
