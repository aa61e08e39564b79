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
}
