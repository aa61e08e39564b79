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
    area : 112.493;
    cell_leakage_power : 17.6734;
    leakage_power () {
      value : 12.4786;
      when : "!D&!Q&!WE";
    }
    leakage_power () {
      value : 12.5451;
      when : "!D&Q&!WE";
    }
    leakage_power () {
      value : 20.2878;
      when : "D&!Q&!WE";
    }
    leakage_power () {
      value : 20.2546;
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
      capacitance : 0.00688364;
      rise_capacitance : 0.00688189;
      fall_capacitance : 0.00688539;
      max_transition : 1.6;
      timing () {
        related_pin : "WE";
        timing_type : setup_falling;
        rise_constraint (constraint_3x3) {
          index_1 ("0.02, 0.2, 1.6");
          index_2 ("0.02, 0.2, 1.6");
          values ( \
            "0.267783, 0.252527, 0.282216", \
            "0.304605, 0.289219, 0.316984", \
            "0.422768, 0.400896, 0.448568" \
          );
        }
        fall_constraint (constraint_3x3) {
          index_1 ("0.02, 0.2, 1.6");
          index_2 ("0.02, 0.2, 1.6");
          values ( \
            "0.28044, 0.239508, 0.0845063", \
            "0.342217, 0.299674, 0.138039", \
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
            "-0.115272, -0.144309, -0.118366", \
            "-0.152816, -0.177905, -0.152156", \
            "-0.212049, -0.230442, -0.291894" \
          );
        }
        fall_constraint (constraint_3x3) {
          index_1 ("0.02, 0.2, 1.6");
          index_2 ("0.02, 0.2, 1.6");
          values ( \
            "-0.106813, -0.0911348, 0.0366201", \
            "-0.167705, -0.149723, -0.0154023", \
            "-0.482075, -0.463319, -0.312886" \
          );
        }
      }
    }
    pin (WE) {
      direction : input;
      clock : true;
      capacitance : 0.011863;
      rise_capacitance : 0.0118571;
      fall_capacitance : 0.011869;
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
            "0.129783, 0.142982, 0.165502, 0.198665, 0.259471, 0.377475, 0.607698", \
            "0.135622, 0.148819, 0.171334, 0.204481, 0.265283, 0.383229, 0.6133", \
            "0.145299, 0.158496, 0.180973, 0.214041, 0.274773, 0.392745, 0.622812", \
            "0.162891, 0.176244, 0.198823, 0.231737, 0.292121, 0.409663, 0.639472", \
            "0.180883, 0.195126, 0.218576, 0.252223, 0.313238, 0.430878, 0.660228", \
            "0.187187, 0.203139, 0.228728, 0.264122, 0.326675, 0.445589, 0.676349", \
            "0.149231, 0.16792, 0.197355, 0.236682, 0.303336, 0.426202, 0.658991" \
          );
        }
        rise_transition (delay_7x7_d1) {
          index_1 ("0.02, 0.05, 0.1, 0.2, 0.4, 0.8, 1.6");
          index_2 ("0.001, 0.004, 0.01, 0.02, 0.04, 0.08, 0.16");
          values ( \
            "0.0395646, 0.0514293, 0.0741386, 0.111438, 0.188384, 0.346996, 0.661337", \
            "0.0395342, 0.0514237, 0.0741314, 0.111444, 0.188393, 0.34699, 0.661309", \
            "0.0397573, 0.0516338, 0.0742413, 0.111526, 0.188455, 0.346974, 0.66126", \
            "0.0426158, 0.0542035, 0.0761748, 0.112869, 0.189068, 0.347127, 0.661279", \
            "0.0481473, 0.059575, 0.0815943, 0.11762, 0.192859, 0.349145, 0.661762", \
            "0.0569449, 0.0690709, 0.0909038, 0.126441, 0.200696, 0.355744, 0.666201", \
            "0.0698604, 0.0839065, 0.107482, 0.143351, 0.217071, 0.369868, 0.675052" \
          );
        }
        cell_fall (delay_7x7_d1) {
          index_1 ("0.02, 0.05, 0.1, 0.2, 0.4, 0.8, 1.6");
          index_2 ("0.001, 0.004, 0.01, 0.02, 0.04, 0.08, 0.16");
          values ( \
            "0.132972, 0.147563, 0.172227, 0.207252, 0.268273, 0.379789, 0.589349", \
            "0.139789, 0.154395, 0.179081, 0.214117, 0.275147, 0.386577, 0.595997", \
            "0.150235, 0.164937, 0.18969, 0.224759, 0.285816, 0.397273, 0.606783", \
            "0.170304, 0.184599, 0.209098, 0.243985, 0.30487, 0.416196, 0.625695", \
            "0.192156, 0.206633, 0.23102, 0.265404, 0.325606, 0.436239, 0.645365", \
            "0.197157, 0.211723, 0.2361, 0.270606, 0.331003, 0.441626, 0.6501", \
            "0.174988, 0.189737, 0.214209, 0.248815, 0.309479, 0.420995, 0.63159" \
          );
        }
        fall_transition (delay_7x7_d1) {
          index_1 ("0.02, 0.05, 0.1, 0.2, 0.4, 0.8, 1.6");
          index_2 ("0.001, 0.004, 0.01, 0.02, 0.04, 0.08, 0.16");
          values ( \
            "0.0423967, 0.0546068, 0.0759671, 0.108658, 0.171986, 0.300666, 0.553105", \
            "0.0423583, 0.0545792, 0.0759281, 0.108628, 0.171962, 0.300645, 0.553093", \
            "0.04241, 0.0545552, 0.0758905, 0.108572, 0.17192, 0.300572, 0.553039", \
            "0.0420952, 0.0543306, 0.0756689, 0.108517, 0.172025, 0.300552, 0.552986", \
            "0.0456821, 0.0571454, 0.0777032, 0.10948, 0.171946, 0.300256, 0.552892", \
            "0.0461551, 0.0577193, 0.0785652, 0.110465, 0.172912, 0.300451, 0.55216", \
            "0.0475274, 0.0591455, 0.0795552, 0.111534, 0.174555, 0.303414, 0.554926" \
          );
        }
      }
      internal_power () {
        related_pin : "WE";
        rise_power (energy_7x7_d1) {
          index_1 ("0.02, 0.05, 0.1, 0.2, 0.4, 0.8, 1.6");
          index_2 ("0.001, 0.004, 0.01, 0.02, 0.04, 0.08, 0.16");
          values ( \
            "0.663806, 0.660608, 0.657279, 0.654831, 0.651875, 0.650061, 0.648444", \
            "0.666713, 0.663505, 0.660159, 0.657678, 0.6547, 0.652671, 0.650714", \
            "0.677654, 0.674434, 0.670995, 0.66834, 0.66517, 0.663358, 0.66201", \
            "0.717359, 0.713692, 0.709521, 0.705877, 0.701509, 0.698785, 0.697397", \
            "0.818492, 0.813697, 0.808046, 0.802683, 0.796094, 0.791193, 0.788491", \
            "1.043, 1.03669, 1.02872, 1.0211, 1.01128, 1.00251, 0.996427", \
            "1.45997, 1.45191, 1.44028, 1.42852, 1.41392, 1.39929, 1.38706" \
          );
        }
        fall_power (energy_7x7_d1) {
          index_1 ("0.02, 0.05, 0.1, 0.2, 0.4, 0.8, 1.6");
          index_2 ("0.001, 0.004, 0.01, 0.02, 0.04, 0.08, 0.16");
          values ( \
            "0.78519, 0.78198, 0.777619, 0.773455, 0.769056, 0.765811, 0.762086", \
            "0.788993, 0.785803, 0.781471, 0.77733, 0.772959, 0.769714, 0.766163", \
            "0.801216, 0.798119, 0.793905, 0.789868, 0.785598, 0.782671, 0.780478", \
            "0.83399, 0.830828, 0.826422, 0.822158, 0.817626, 0.814547, 0.812549", \
            "0.914631, 0.910629, 0.905373, 0.90011, 0.894531, 0.890551, 0.888151", \
            "1.06917, 1.06502, 1.0594, 1.0537, 1.04763, 1.04318, 1.04045", \
            "1.37738, 1.37301, 1.36682, 1.36092, 1.35477, 1.34955, 1.34623" \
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
            "0.144369, 0.157523, 0.179958, 0.213003, 0.27372, 0.391652, 0.621767", \
            "0.151018, 0.164175, 0.186605, 0.219638, 0.280345, 0.398267, 0.628217", \
            "0.162393, 0.175561, 0.197981, 0.230965, 0.291615, 0.40953, 0.639548", \
            "0.182695, 0.195976, 0.218343, 0.251147, 0.311468, 0.429031, 0.658878", \
            "0.209321, 0.22312, 0.246001, 0.279133, 0.339536, 0.456698, 0.686137", \
            "0.237282, 0.252211, 0.276479, 0.310765, 0.371967, 0.48907, 0.718468", \
            "0.251317, 0.268475, 0.295725, 0.332829, 0.396979, 0.516477, 0.747867" \
          );
        }
        rise_transition (delay_7x7_d1) {
          index_1 ("0.02, 0.05, 0.1, 0.2, 0.4, 0.8, 1.6");
          index_2 ("0.001, 0.004, 0.01, 0.02, 0.04, 0.08, 0.16");
          values ( \
            "0.0395143, 0.0514164, 0.0741511, 0.111479, 0.188441, 0.34697, 0.661245", \
            "0.0394813, 0.0514063, 0.0741388, 0.111485, 0.188448, 0.346973, 0.661236", \
            "0.0397288, 0.0516417, 0.0742797, 0.111574, 0.188503, 0.346973, 0.661216", \
            "0.0413301, 0.0527905, 0.0753862, 0.112303, 0.188876, 0.347075, 0.661225", \
            "0.0450392, 0.0565704, 0.0789717, 0.115181, 0.190844, 0.34794, 0.661472", \
            "0.0514157, 0.063245, 0.0854291, 0.121511, 0.195705, 0.351158, 0.66324", \
            "0.0630775, 0.0758447, 0.0983113, 0.134446, 0.207891, 0.361725, 0.670492" \
          );
        }
        cell_fall (delay_7x7_d1) {
          index_1 ("0.02, 0.05, 0.1, 0.2, 0.4, 0.8, 1.6");
          index_2 ("0.001, 0.004, 0.01, 0.02, 0.04, 0.08, 0.16");
          values ( \
            "0.140085, 0.154729, 0.179487, 0.214591, 0.275656, 0.386914, 0.596406", \
            "0.150062, 0.164693, 0.189431, 0.224521, 0.285583, 0.396898, 0.606228", \
            "0.167257, 0.181867, 0.206549, 0.241584, 0.302613, 0.41398, 0.623473", \
            "0.201107, 0.215653, 0.240175, 0.275041, 0.3359, 0.44709, 0.656515", \
            "0.258399, 0.273684, 0.298949, 0.334507, 0.395751, 0.506792, 0.716065", \
            "0.352872, 0.36947, 0.396339, 0.433478, 0.496567, 0.608854, 0.818773", \
            "0.505769, 0.524521, 0.554634, 0.595468, 0.663366, 0.780683, 0.994416" \
          );
        }
        fall_transition (delay_7x7_d1) {
          index_1 ("0.02, 0.05, 0.1, 0.2, 0.4, 0.8, 1.6");
          index_2 ("0.001, 0.004, 0.01, 0.02, 0.04, 0.08, 0.16");
          values ( \
            "0.0424201, 0.0546359, 0.0759387, 0.108619, 0.171956, 0.300719, 0.553207", \
            "0.0424616, 0.0546429, 0.0759611, 0.108633, 0.171969, 0.300712, 0.553188", \
            "0.0426088, 0.0547882, 0.0761709, 0.108792, 0.172086, 0.300726, 0.553166", \
            "0.0442943, 0.0565413, 0.0775648, 0.109936, 0.172802, 0.30103, 0.553246", \
            "0.0495966, 0.0617851, 0.0824957, 0.114378, 0.176085, 0.302698, 0.553886", \
            "0.0581631, 0.0709749, 0.0926695, 0.124126, 0.184571, 0.308987, 0.556982", \
            "0.0730422, 0.0874238, 0.110732, 0.143582, 0.204233, 0.326428, 0.567915" \
          );
        }
      }
      internal_power () {
        related_pin : "D";
        rise_power (energy_7x7_d1) {
          index_1 ("0.02, 0.05, 0.1, 0.2, 0.4, 0.8, 1.6");
          index_2 ("0.001, 0.004, 0.01, 0.02, 0.04, 0.08, 0.16");
          values ( \
            "0.673055, 0.669777, 0.666296, 0.663599, 0.660374, 0.658372, 0.657039", \
            "0.675711, 0.672426, 0.668935, 0.666211, 0.662955, 0.660983, 0.659307", \
            "0.682347, 0.679044, 0.675502, 0.672666, 0.66926, 0.667285, 0.66593", \
            "0.705226, 0.701732, 0.697811, 0.694374, 0.690115, 0.687475, 0.686189", \
            "0.767971, 0.763815, 0.75896, 0.754114, 0.748115, 0.743768, 0.741564", \
            "0.909629, 0.904332, 0.897654, 0.891034, 0.882492, 0.874886, 0.869822", \
            "1.20091, 1.19413, 1.18485, 1.17551, 1.16305, 1.15036, 1.14004" \
          );
        }
        fall_power (energy_7x7_d1) {
          index_1 ("0.02, 0.05, 0.1, 0.2, 0.4, 0.8, 1.6");
          index_2 ("0.001, 0.004, 0.01, 0.02, 0.04, 0.08, 0.16");
          values ( \
            "0.873368, 0.870246, 0.86605, 0.862038, 0.857728, 0.854141, 0.850882", \
            "0.875483, 0.872337, 0.8681, 0.864055, 0.859733, 0.856356, 0.852931", \
            "0.882173, 0.878948, 0.874562, 0.87036, 0.865905, 0.862646, 0.859537", \
            "0.905515, 0.901915, 0.896924, 0.892047, 0.886866, 0.883157, 0.880528", \
            "0.972726, 0.968659, 0.962316, 0.956012, 0.949043, 0.943694, 0.940128", \
            "1.1224, 1.1174, 1.10968, 1.10094, 1.09097, 1.08239, 1.07613", \
            "1.43164, 1.42594, 1.41636, 1.40453, 1.38988, 1.37573, 1.36426" \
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
