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
          values ("0.127292, 0.23593, 0.518133");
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
            "0.126984, 0.193907, 0.475043", \
            "0.178092, 0.247567, 0.565366", \
            "0.369999, 0.475135, 1.33954" \
          );
        }
        fall_constraint (constraint_3x3) {
          index_1 ("0.02, 0.2, 1.6");
          index_2 ("0.02, 0.2, 1.6");
          values ( \
            "0.113093, 0.177484, 0.427107", \
            "0.162582, 0.230171, 0.518522", \
            "0.337154, 0.445897, 1.32167" \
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
            "-0.111869, -0.174183, -0.442823", \
            "-0.165836, -0.228005, -0.53172", \
            "-0.358422, -0.46115, -1.30681" \
          );
        }
        fall_constraint (constraint_3x3) {
          index_1 ("0.02, 0.2, 1.6");
          index_2 ("0.02, 0.2, 1.6");
          values ( \
            "-0.106632, -0.169711, -0.414399", \
            "-0.155104, -0.221318, -0.503985", \
            "-0.326228, -0.432799, -1.29109" \
          );
        }
      }
    }
    pin (BL_N) {
      direction : input;
      capacitance : 0.000747551;
      rise_capacitance : 0.000747814;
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
            "0.141378, 0.15329, 0.173153, 0.20262, 0.259377, 0.372112, 0.59613", \
            "0.148729, 0.160654, 0.18053, 0.209989, 0.266723, 0.379448, 0.603469", \
            "0.163314, 0.175293, 0.195208, 0.224635, 0.281277, 0.393949, 0.617961", \
            "0.196716, 0.208709, 0.228583, 0.257751, 0.313884, 0.42607, 0.649784", \
            "0.249378, 0.262607, 0.283787, 0.313643, 0.369217, 0.480388, 0.70316", \
            "0.318371, 0.333337, 0.356865, 0.388395, 0.443923, 0.553849, 0.775097", \
            "0.409801, 0.427324, 0.453957, 0.488178, 0.544675, 0.652714, 0.871179" \
          );
        }
        rise_transition (delay_7x7_d1) {
          index_1 ("0.02, 0.05, 0.1, 0.2, 0.4, 0.8, 1.6");
          index_2 ("0.001, 0.004, 0.01, 0.02, 0.04, 0.08, 0.16");
          values ( \
            "0.0363115, 0.0465311, 0.0665276, 0.102112, 0.178407, 0.335304, 0.650813", \
            "0.0364367, 0.0466465, 0.0666186, 0.102155, 0.178424, 0.335311, 0.650816", \
            "0.0367534, 0.0469818, 0.0669509, 0.102348, 0.178481, 0.335334, 0.650827", \
            "0.0379801, 0.0483649, 0.0683345, 0.103293, 0.178867, 0.335444, 0.650888", \
            "0.0448919, 0.0550869, 0.0744142, 0.107506, 0.180838, 0.336008, 0.651152", \
            "0.0543119, 0.0650528, 0.0841, 0.115323, 0.185236, 0.337711, 0.651997", \
            "0.0678269, 0.0790976, 0.0986052, 0.127816, 0.19291, 0.340247, 0.652925" \
          );
        }
        cell_fall (delay_7x7_d1) {
          index_1 ("0.02, 0.05, 0.1, 0.2, 0.4, 0.8, 1.6");
          index_2 ("0.001, 0.004, 0.01, 0.02, 0.04, 0.08, 0.16");
          values ( \
            "0.187163, 0.201287, 0.225126, 0.259276, 0.318626, 0.424943, 0.626978", \
            "0.194718, 0.208846, 0.232692, 0.266845, 0.326194, 0.432509, 0.634546", \
            "0.209951, 0.2241, 0.24798, 0.282135, 0.341483, 0.447797, 0.649839", \
            "0.245253, 0.259432, 0.283382, 0.317547, 0.376864, 0.483145, 0.685174", \
            "0.316521, 0.330944, 0.35468, 0.388762, 0.447863, 0.553881, 0.755639", \
            "0.414573, 0.429696, 0.454376, 0.488641, 0.547638, 0.653188, 0.85434", \
            "0.530406, 0.54532, 0.569786, 0.603806, 0.662526, 0.767799, 0.96857" \
          );
        }
        fall_transition (delay_7x7_d1) {
          index_1 ("0.02, 0.05, 0.1, 0.2, 0.4, 0.8, 1.6");
          index_2 ("0.001, 0.004, 0.01, 0.02, 0.04, 0.08, 0.16");
          values ( \
            "0.043489, 0.0553228, 0.076323, 0.108253, 0.168771, 0.289978, 0.542313", \
            "0.0435704, 0.055387, 0.0763571, 0.10827, 0.168776, 0.289981, 0.542315", \
            "0.0438344, 0.0555594, 0.0764687, 0.108361, 0.168815, 0.289993, 0.54232", \
            "0.0442989, 0.0560817, 0.0768978, 0.108573, 0.16894, 0.290052, 0.542332", \
            "0.0451798, 0.056949, 0.0780871, 0.109541, 0.169819, 0.29057, 0.542519", \
            "0.0511511, 0.0629131, 0.082837, 0.113198, 0.171932, 0.29154, 0.542762", \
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
            "0.3736, 0.370845, 0.367686, 0.365202, 0.363315, 0.362264, 0.361972", \
            "0.377985, 0.375228, 0.372054, 0.369535, 0.367601, 0.366528, 0.366245", \
            "0.392106, 0.389329, 0.386085, 0.383425, 0.381299, 0.380101, 0.379797", \
            "0.441321, 0.438279, 0.434413, 0.430814, 0.42741, 0.425025, 0.424044", \
            "0.579068, 0.575159, 0.569804, 0.564097, 0.558091, 0.552647, 0.549028", \
            "0.82428, 0.81845, 0.810978, 0.803228, 0.793851, 0.783786, 0.775342", \
            "1.19931, 1.19145, 1.18109, 1.17047, 1.15704, 1.14095, 1.12477" \
          );
        }
        fall_power (energy_7x7_d1) {
          index_1 ("0.02, 0.05, 0.1, 0.2, 0.4, 0.8, 1.6");
          index_2 ("0.001, 0.004, 0.01, 0.02, 0.04, 0.08, 0.16");
          values ( \
            "0.374963, 0.371524, 0.366628, 0.361895, 0.357155, 0.353192, 0.350539", \
            "0.379593, 0.376156, 0.371266, 0.366538, 0.361798, 0.357837, 0.355191", \
            "0.394278, 0.390846, 0.385973, 0.38126, 0.376527, 0.372575, 0.369955", \
            "0.441178, 0.437777, 0.43296, 0.428274, 0.423519, 0.419547, 0.416952", \
            "0.575454, 0.572093, 0.56685, 0.561435, 0.555633, 0.55057, 0.547142", \
            "0.811127, 0.806288, 0.799632, 0.792751, 0.785078, 0.777945, 0.772728", \
            "1.14331, 1.1381, 1.13086, 1.12323, 1.11456, 1.1063, 1.10006" \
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
            "0.14131, 0.153213, 0.173069, 0.202544, 0.25932, 0.372066, 0.596084", \
            "0.147977, 0.159868, 0.17971, 0.209188, 0.265992, 0.378759, 0.602782", \
            "0.161942, 0.173834, 0.193653, 0.223096, 0.279875, 0.392645, 0.616683", \
            "0.19604, 0.207614, 0.227111, 0.256202, 0.31251, 0.424943, 0.648819", \
            "0.25489, 0.267729, 0.288877, 0.319717, 0.376302, 0.48774, 0.71083", \
            "0.330112, 0.34565, 0.371352, 0.408798, 0.477817, 0.6037, 0.829293", \
            "0.42392, 0.443444, 0.475481, 0.521382, 0.603627, 0.75333, 1.02518" \
          );
        }
        rise_transition (delay_7x7_d1) {
          index_1 ("0.02, 0.05, 0.1, 0.2, 0.4, 0.8, 1.6");
          index_2 ("0.001, 0.004, 0.01, 0.02, 0.04, 0.08, 0.16");
          values ( \
            "0.0362666, 0.0464696, 0.0664693, 0.102073, 0.178392, 0.335299, 0.650811", \
            "0.0362764, 0.0464085, 0.0663951, 0.102015, 0.178365, 0.335289, 0.650807", \
            "0.0365897, 0.0465935, 0.0664333, 0.102013, 0.178355, 0.335279, 0.650804", \
            "0.0366482, 0.0469006, 0.0666707, 0.102243, 0.178455, 0.335311, 0.65082", \
            "0.042969, 0.0534669, 0.0740113, 0.108445, 0.181778, 0.335704, 0.650836", \
            "0.0533059, 0.0661344, 0.0911897, 0.132891, 0.214371, 0.363034, 0.66083", \
            "0.0697493, 0.0863455, 0.116943, 0.165637, 0.258982, 0.435243, 0.74516" \
          );
        }
        cell_fall (delay_7x7_d1) {
          index_1 ("0.02, 0.05, 0.1, 0.2, 0.4, 0.8, 1.6");
          index_2 ("0.001, 0.004, 0.01, 0.02, 0.04, 0.08, 0.16");
          values ( \
            "0.185106, 0.199221, 0.223033, 0.257145, 0.316457, 0.422748, 0.624766", \
            "0.190258, 0.204349, 0.228085, 0.26206, 0.321209, 0.427361, 0.629271", \
            "0.201902, 0.21597, 0.239594, 0.273324, 0.332122, 0.437918, 0.639521", \
            "0.227899, 0.242154, 0.265619, 0.298978, 0.357113, 0.462059, 0.662791", \
            "0.266965, 0.282532, 0.307668, 0.342679, 0.402164, 0.50682, 0.706002", \
            "0.316303, 0.333122, 0.36008, 0.396669, 0.458133, 0.564963, 0.765126", \
            "0.378335, 0.397339, 0.427275, 0.467039, 0.531874, 0.640421, 0.83781" \
          );
        }
        fall_transition (delay_7x7_d1) {
          index_1 ("0.02, 0.05, 0.1, 0.2, 0.4, 0.8, 1.6");
          index_2 ("0.001, 0.004, 0.01, 0.02, 0.04, 0.08, 0.16");
          values ( \
            "0.0435393, 0.0553859, 0.0763986, 0.108334, 0.168843, 0.29002, 0.542328", \
            "0.0437213, 0.0555782, 0.0766229, 0.108584, 0.169081, 0.290174, 0.542385", \
            "0.0441194, 0.0560136, 0.0770655, 0.109083, 0.169554, 0.290497, 0.542506", \
            "0.0469886, 0.0585914, 0.0795766, 0.111114, 0.171179, 0.291548, 0.542882", \
            "0.0567363, 0.0688122, 0.0899742, 0.121421, 0.179623, 0.296486, 0.544537", \
            "0.070064, 0.0822663, 0.102769, 0.133902, 0.19229, 0.30896, 0.552524", \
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
            "0.370926, 0.368182, 0.365049, 0.362609, 0.360777, 0.359757, 0.359464", \
            "0.365653, 0.362923, 0.359835, 0.357466, 0.355725, 0.354775, 0.354502", \
            "0.366064, 0.36334, 0.360261, 0.357882, 0.356137, 0.355235, 0.355017", \
            "0.391853, 0.389015, 0.385528, 0.382468, 0.379831, 0.378246, 0.377688", \
            "0.468616, 0.464854, 0.459779, 0.454712, 0.449591, 0.445317, 0.442716", \
            "0.609638, 0.604513, 0.597471, 0.590094, 0.58147, 0.572798, 0.566006", \
            "0.875482, 0.869501, 0.860385, 0.849231, 0.834597, 0.818711, 0.803957" \
          );
        }
        fall_power (energy_7x7_d1) {
          index_1 ("0.02, 0.05, 0.1, 0.2, 0.4, 0.8, 1.6");
          index_2 ("0.001, 0.004, 0.01, 0.02, 0.04, 0.08, 0.16");
          values ( \
            "0.372111, 0.368647, 0.363687, 0.358852, 0.353984, 0.349913, 0.347163", \
            "0.366864, 0.363342, 0.358204, 0.353035, 0.34768, 0.343142, 0.340067", \
            "0.36813, 0.36451, 0.359074, 0.353306, 0.346948, 0.341297, 0.337338", \
            "0.396513, 0.392439, 0.386115, 0.378941, 0.370269, 0.361789, 0.355324", \
            "0.484811, 0.480025, 0.472053, 0.462612, 0.450187, 0.436423, 0.424417", \
            "0.644755, 0.639066, 0.629705, 0.617768, 0.601149, 0.580584, 0.559781", \
            "0.941293, 0.934613, 0.923474, 0.90869, 0.887306, 0.858674, 0.825111" \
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
