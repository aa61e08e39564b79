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
            "0.0264057, 0.0400177, 0.0657891, 0.107338, 0.18918, 0.351796, 0.676707", \
            "0.0361152, 0.0496939, 0.0747983, 0.116269, 0.198304, 0.361169, 0.685937", \
            "0.0472346, 0.0652073, 0.0923207, 0.132957, 0.214491, 0.37729, 0.702118", \
            "0.0655999, 0.0884918, 0.123372, 0.169149, 0.249248, 0.410896, 0.735224", \
            "0.0961382, 0.126326, 0.17107, 0.229287, 0.322332, 0.481838, 0.803763", \
            "0.147612, 0.188198, 0.247648, 0.322913, 0.441057, 0.628472, 0.946989", \
            "0.236673, 0.291507, 0.37179, 0.472484, 0.626369, 0.86455, 1.24075" \
          );
        }
        rise_transition (delay_7x7_d1) {
          index_1 ("0.02, 0.05, 0.1, 0.2, 0.4, 0.8, 1.6");
          index_2 ("0.001, 0.004, 0.01, 0.02, 0.04, 0.08, 0.16");
          values ( \
            "0.0190548, 0.0363391, 0.0709874, 0.128775, 0.244375, 0.475601, 0.938059", \
            "0.0245378, 0.0383408, 0.0709716, 0.128771, 0.244373, 0.475602, 0.938048", \
            "0.0338659, 0.0487895, 0.0764761, 0.129373, 0.244395, 0.475605, 0.938057", \
            "0.0475155, 0.0660962, 0.0968102, 0.142695, 0.246987, 0.475639, 0.938064", \
            "0.0701839, 0.0933836, 0.129945, 0.182058, 0.274505, 0.48196, 0.938058", \
            "0.106209, 0.137955, 0.184854, 0.246574, 0.351734, 0.537999, 0.951911", \
            "0.166472, 0.211085, 0.275218, 0.35487, 0.48024, 0.691711, 1.06517" \
          );
        }
        cell_fall (delay_7x7_d1) {
          index_1 ("0.02, 0.05, 0.1, 0.2, 0.4, 0.8, 1.6");
          index_2 ("0.001, 0.004, 0.01, 0.02, 0.04, 0.08, 0.16");
          values ( \
            "0.0228678, 0.0335034, 0.0535901, 0.0860605, 0.150195, 0.277803, 0.532833", \
            "0.0281676, 0.0408377, 0.0606186, 0.0930528, 0.157268, 0.284971, 0.539803", \
            "0.0311034, 0.0479703, 0.0730331, 0.105866, 0.169735, 0.297321, 0.552158", \
            "0.0321442, 0.0543434, 0.0874253, 0.129826, 0.19635, 0.323049, 0.577388", \
            "0.0280747, 0.0573917, 0.10103, 0.15665, 0.243212, 0.37735, 0.62972", \
            "0.0107976, 0.0498767, 0.107874, 0.181505, 0.295093, 0.46986, 0.739326", \
            "-0.0365171, 0.0155202, 0.0930367, 0.191345, 0.342171, 0.571854, 0.923064" \
          );
        }
        fall_transition (delay_7x7_d1) {
          index_1 ("0.02, 0.05, 0.1, 0.2, 0.4, 0.8, 1.6");
          index_2 ("0.001, 0.004, 0.01, 0.02, 0.04, 0.08, 0.16");
          values ( \
            "0.0129208, 0.0255852, 0.0508613, 0.0930667, 0.17754, 0.346535, 0.684517", \
            "0.0196581, 0.0290452, 0.0514284, 0.093074, 0.177543, 0.346529, 0.684528", \
            "0.0286853, 0.0412633, 0.0607099, 0.096417, 0.177567, 0.346532, 0.684531", \
            "0.0442977, 0.0602495, 0.0849446, 0.117748, 0.187056, 0.346659, 0.68453", \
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
            "0.0484491, 0.0502934, 0.0522243, 0.0535444, 0.0544674, 0.0548848, 0.0551852", \
            "0.0498779, 0.0501765, 0.0511582, 0.0523701, 0.0535754, 0.0543811, 0.0546275", \
            "0.055219, 0.0540913, 0.0533407, 0.0532731, 0.0537261, 0.0543506, 0.0546459", \
            "0.0676328, 0.0651633, 0.0621489, 0.0596384, 0.0576421, 0.0564667, 0.0558863", \
            "0.0942764, 0.0901389, 0.0846711, 0.0789531, 0.0724648, 0.0665301, 0.0620639", \
            "0.149374, 0.143592, 0.135057, 0.125217, 0.112594, 0.0981746, 0.0843373", \
            "0.261355, 0.253917, 0.242213, 0.227386, 0.206505, 0.179972, 0.149609" \
          );
        }
        fall_power (energy_7x7_d1) {
          index_1 ("0.02, 0.05, 0.1, 0.2, 0.4, 0.8, 1.6");
          index_2 ("0.001, 0.004, 0.01, 0.02, 0.04, 0.08, 0.16");
          values ( \
            "-0.01716, -0.0154881, -0.0138858, -0.0128797, -0.0122006, -0.0117593, -0.0116515", \
            "-0.0161845, -0.0155677, -0.014526, -0.0135512, -0.0127177, -0.012076, -0.0117188", \
            "-0.0113722, -0.0121077, -0.0124646, -0.012388, -0.0121189, -0.0118351, -0.011581", \
            "0.000804675, -0.0015125, -0.00411016, -0.00619623, -0.00793112, -0.0092212, -0.0101024", \
            "0.0273707, 0.0234648, 0.018079, 0.0125201, 0.00651411, 0.000993556, -0.0034747", \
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
          values ("0.154725, 0.278975, 0.67731");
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
            "0.155012, 0.224318, 0.576437", \
            "0.211299, 0.282249, 0.664763", \
            "0.503351, 0.608148, 1.42734" \
          );
        }
        fall_constraint (constraint_3x3) {
          index_1 ("0.02, 0.2, 1.6");
          index_2 ("0.02, 0.2, 1.6");
          values ( \
            "0.138327, 0.205512, 0.523965", \
            "0.193216, 0.26221, 0.614214", \
            "0.462122, 0.571752, 1.40196" \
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
            "-0.135575, -0.200318, -0.531672", \
            "-0.193938, -0.258181, -0.619892", \
            "-0.487586, -0.590163, -1.38268" \
          );
        }
        fall_constraint (constraint_3x3) {
          index_1 ("0.02, 0.2, 1.6");
          index_2 ("0.02, 0.2, 1.6");
          values ( \
            "-0.131063, -0.196773, -0.507792", \
            "-0.184721, -0.252203, -0.596109", \
            "-0.447174, -0.554488, -1.36402" \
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
            "0.175568, 0.193095, 0.222561, 0.266066, 0.349515, 0.514312, 0.841066", \
            "0.18388, 0.201405, 0.230867, 0.274361, 0.357798, 0.522665, 0.849335", \
            "0.199273, 0.216807, 0.246279, 0.289735, 0.373122, 0.538043, 0.864928", \
            "0.234046, 0.251551, 0.280971, 0.324245, 0.407314, 0.572042, 0.898909", \
            "0.299454, 0.317524, 0.347435, 0.390707, 0.472916, 0.636798, 0.963117", \
            "0.388819, 0.40889, 0.441249, 0.486436, 0.56852, 0.731488, 1.05666", \
            "0.510141, 0.533363, 0.56971, 0.61826, 0.701407, 0.862621, 1.18581" \
          );
        }
        rise_transition (delay_7x7_d1) {
          index_1 ("0.02, 0.05, 0.1, 0.2, 0.4, 0.8, 1.6");
          index_2 ("0.001, 0.004, 0.01, 0.02, 0.04, 0.08, 0.16");
          values ( \
            "0.0500145, 0.0658572, 0.0960584, 0.148822, 0.261294, 0.49178, 0.954597", \
            "0.050024, 0.0658726, 0.0960784, 0.148839, 0.261301, 0.49178, 0.954602", \
            "0.0502649, 0.0661259, 0.0962702, 0.148952, 0.261344, 0.491783, 0.954602", \
            "0.0514885, 0.0671002, 0.0971511, 0.149553, 0.261536, 0.491852, 0.954621", \
            "0.0568313, 0.0720483, 0.101416, 0.15235, 0.26261, 0.492139, 0.954755", \
            "0.0665724, 0.082796, 0.112163, 0.160662, 0.267291, 0.493822, 0.955466", \
            "0.0824115, 0.0994769, 0.128833, 0.175058, 0.275695, 0.49681, 0.956921" \
          );
        }
        cell_fall (delay_7x7_d1) {
          index_1 ("0.02, 0.05, 0.1, 0.2, 0.4, 0.8, 1.6");
          index_2 ("0.001, 0.004, 0.01, 0.02, 0.04, 0.08, 0.16");
          values ( \
            "0.249565, 0.269773, 0.303482, 0.350634, 0.430636, 0.570647, 0.83211", \
            "0.258007, 0.278218, 0.31193, 0.359082, 0.439083, 0.579168, 0.840564", \
            "0.273869, 0.294102, 0.327821, 0.374973, 0.45497, 0.595114, 0.856701", \
            "0.309986, 0.330348, 0.364097, 0.411246, 0.491236, 0.631376, 0.893015", \
            "0.38821, 0.408338, 0.44185, 0.488845, 0.568651, 0.708676, 0.970285", \
            "0.520709, 0.541638, 0.575733, 0.622764, 0.702398, 0.842149, 1.10336", \
            "0.683207, 0.70394, 0.737713, 0.784455, 0.863784, 1.0031, 1.26375" \
          );
        }
        fall_transition (delay_7x7_d1) {
          index_1 ("0.02, 0.05, 0.1, 0.2, 0.4, 0.8, 1.6");
          index_2 ("0.001, 0.004, 0.01, 0.02, 0.04, 0.08, 0.16");
          values ( \
            "0.0607566, 0.0771687, 0.10561, 0.147948, 0.227042, 0.384269, 0.710892", \
            "0.0607498, 0.0771556, 0.105597, 0.147939, 0.227036, 0.384262, 0.710904", \
            "0.060926, 0.0772724, 0.105673, 0.147977, 0.227055, 0.384261, 0.710878", \
            "0.0615827, 0.0776639, 0.105898, 0.148133, 0.227163, 0.384259, 0.710885", \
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
            "0.290434, 0.28878, 0.287122, 0.286171, 0.285785, 0.285812, 0.286095", \
            "0.292185, 0.290525, 0.288853, 0.287879, 0.287472, 0.287583, 0.288023", \
            "0.298058, 0.296371, 0.294657, 0.293614, 0.29314, 0.293237, 0.293729", \
            "0.318945, 0.317142, 0.315142, 0.313711, 0.312818, 0.312641, 0.313059", \
            "0.384917, 0.382291, 0.379267, 0.376528, 0.374049, 0.372473, 0.371928", \
            "0.531413, 0.527911, 0.523367, 0.518924, 0.51414, 0.510006, 0.507373", \
            "0.751657, 0.746564, 0.740036, 0.733519, 0.725883, 0.717913, 0.711303" \
          );
        }
        fall_power (energy_7x7_d1) {
          index_1 ("0.02, 0.05, 0.1, 0.2, 0.4, 0.8, 1.6");
          index_2 ("0.001, 0.004, 0.01, 0.02, 0.04, 0.08, 0.16");
          values ( \
            "0.293394, 0.290855, 0.287479, 0.284431, 0.281561, 0.279226, 0.277631", \
            "0.295189, 0.292652, 0.289282, 0.286237, 0.283368, 0.281132, 0.279652", \
            "0.301396, 0.298856, 0.295495, 0.292456, 0.289585, 0.287349, 0.285908", \
            "0.322242, 0.319729, 0.316401, 0.313382, 0.310518, 0.308297, 0.306907", \
            "0.38608, 0.383541, 0.380147, 0.377006, 0.37397, 0.371609, 0.370125", \
            "0.533334, 0.530045, 0.525665, 0.521372, 0.516978, 0.513274, 0.510767", \
            "0.735531, 0.73184, 0.726847, 0.721881, 0.716609, 0.712021, 0.708827" \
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
            "0.175597, 0.193126, 0.222589, 0.266103, 0.349566, 0.514415, 0.841182", \
            "0.183694, 0.201228, 0.230675, 0.274203, 0.357704, 0.522592, 0.849284", \
            "0.199164, 0.216702, 0.246115, 0.289615, 0.37313, 0.538097, 0.864934", \
            "0.234701, 0.252103, 0.281285, 0.324552, 0.407874, 0.572784, 0.89968", \
            "0.308764, 0.326411, 0.355268, 0.397823, 0.480154, 0.644244, 0.970705", \
            "0.417189, 0.437629, 0.471805, 0.522105, 0.613964, 0.780299, 1.10592", \
            "0.563625, 0.588113, 0.628918, 0.688655, 0.798324, 0.998827, 1.35227" \
          );
        }
        rise_transition (delay_7x7_d1) {
          index_1 ("0.02, 0.05, 0.1, 0.2, 0.4, 0.8, 1.6");
          index_2 ("0.001, 0.004, 0.01, 0.02, 0.04, 0.08, 0.16");
          values ( \
            "0.0499752, 0.065809, 0.0960158, 0.148786, 0.261286, 0.491776, 0.9546", \
            "0.0498765, 0.0657071, 0.0958839, 0.148687, 0.261247, 0.491763, 0.954594", \
            "0.0500001, 0.0657768, 0.0958346, 0.148616, 0.261222, 0.49174, 0.95458", \
            "0.0503792, 0.0659841, 0.0958913, 0.14865, 0.261234, 0.491726, 0.954563", \
            "0.0548164, 0.0692924, 0.09833, 0.149679, 0.261449, 0.491737, 0.954547", \
            "0.066346, 0.0838619, 0.117825, 0.174114, 0.282245, 0.500649, 0.954771", \
            "0.0824405, 0.103489, 0.14359, 0.209554, 0.33807, 0.57257, 1.00188" \
          );
        }
        cell_fall (delay_7x7_d1) {
          index_1 ("0.02, 0.05, 0.1, 0.2, 0.4, 0.8, 1.6");
          index_2 ("0.001, 0.004, 0.01, 0.02, 0.04, 0.08, 0.16");
          values ( \
            "0.247346, 0.267548, 0.301236, 0.348367, 0.428357, 0.568446, 0.829933", \
            "0.253842, 0.274009, 0.307627, 0.354668, 0.434592, 0.574689, 0.836203", \
            "0.26734, 0.287459, 0.320949, 0.367819, 0.447563, 0.587569, 0.849111", \
            "0.298193, 0.318238, 0.3515, 0.398015, 0.477285, 0.616866, 0.878046", \
            "0.354539, 0.375627, 0.409655, 0.456351, 0.535338, 0.674186, 0.934457", \
            "0.431226, 0.45428, 0.491482, 0.541948, 0.625525, 0.768334, 1.02869", \
            "0.540398, 0.565799, 0.606025, 0.659484, 0.745962, 0.89059, 1.15301" \
          );
        }
        fall_transition (delay_7x7_d1) {
          index_1 ("0.02, 0.05, 0.1, 0.2, 0.4, 0.8, 1.6");
          index_2 ("0.001, 0.004, 0.01, 0.02, 0.04, 0.08, 0.16");
          values ( \
            "0.0608076, 0.0772295, 0.105676, 0.148005, 0.227088, 0.384295, 0.710913", \
            "0.0609483, 0.0773628, 0.105869, 0.148231, 0.227284, 0.384403, 0.710934", \
            "0.0611876, 0.0776631, 0.106216, 0.14861, 0.227631, 0.384613, 0.711036", \
            "0.0622173, 0.0788122, 0.107382, 0.149721, 0.228567, 0.38522, 0.711243", \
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
            "0.289437, 0.287793, 0.286156, 0.285231, 0.284868, 0.284852, 0.285145", \
            "0.285489, 0.283869, 0.282283, 0.281426, 0.281134, 0.281155, 0.281312", \
            "0.282431, 0.280839, 0.279294, 0.278474, 0.278235, 0.278415, 0.278644", \
            "0.283882, 0.282286, 0.280658, 0.279672, 0.279269, 0.279444, 0.279882", \
            "0.311652, 0.30926, 0.306634, 0.304395, 0.302558, 0.301615, 0.301448", \
            "0.380347, 0.376981, 0.372881, 0.368909, 0.364708, 0.36136, 0.359389", \
            "0.50123, 0.496896, 0.490993, 0.48477, 0.477585, 0.47056, 0.465088" \
          );
        }
        fall_power (energy_7x7_d1) {
          index_1 ("0.02, 0.05, 0.1, 0.2, 0.4, 0.8, 1.6");
          index_2 ("0.001, 0.004, 0.01, 0.02, 0.04, 0.08, 0.16");
          values ( \
            "0.292263, 0.289715, 0.286313, 0.283226, 0.280318, 0.277928, 0.276288", \
            "0.28774, 0.285141, 0.281624, 0.278374, 0.275289, 0.272801, 0.271039", \
            "0.285035, 0.282369, 0.278681, 0.275144, 0.271679, 0.268958, 0.267045", \
            "0.289184, 0.286355, 0.282289, 0.278112, 0.273682, 0.27, 0.267548", \
            "0.316261, 0.312962, 0.307971, 0.302443, 0.2959, 0.289673, 0.285034", \
            "0.390945, 0.387061, 0.380849, 0.373524, 0.364157, 0.353948, 0.345107", \
            "0.524587, 0.52, 0.512493, 0.503211, 0.490621, 0.475281, 0.459684" \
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
