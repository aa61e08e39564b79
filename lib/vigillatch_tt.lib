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
}
