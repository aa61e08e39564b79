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
  cell (vl_welatch_1) {
    area : 112.493;
    cell_leakage_power : 4.31788;
    leakage_power () {
      value : 3.62024;
      when : "!D&!Q&!WE";
    }
    leakage_power () {
      value : 4.38753;
      when : "!D&Q&!WE";
    }
    leakage_power () {
      value : 5.03155;
      when : "D&!Q&!WE";
    }
    leakage_power () {
      value : 4.30253;
      when : "D&Q&!WE";
    }
    leakage_power () {
      value : 3.94141;
      when : "!D&!Q&WE";
    }
    leakage_power () {
      value : 4.62402;
      when : "D&Q&WE";
    }
    pin (D) {
      direction : input;
      capacitance : 0.00659384;
      rise_capacitance : 0.00659166;
      fall_capacitance : 0.00659603;
      max_transition : 1.6;
      timing () {
        related_pin : "WE";
        timing_type : setup_falling;
        rise_constraint (constraint_3x3) {
          index_1 ("0.02, 0.2, 1.6");
          index_2 ("0.02, 0.2, 1.6");
          values ( \
            "0.367895, 0.348004, 0.430264", \
            "0.410208, 0.390285, 0.470654", \
            "0.578312, 0.555577, 0.618307" \
          );
        }
        fall_constraint (constraint_3x3) {
          index_1 ("0.02, 0.2, 1.6");
          index_2 ("0.02, 0.2, 1.6");
          values ( \
            "0.402416, 0.352344, 0.203507", \
            "0.46084, 0.411195, 0.257336", \
            "0.835053, 0.78406, 0.605616" \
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
            "-0.150238, -0.186139, -0.2295", \
            "-0.194646, -0.228291, -0.266117", \
            "-0.308487, -0.328548, -0.413956" \
          );
        }
        fall_constraint (constraint_3x3) {
          index_1 ("0.02, 0.2, 1.6");
          index_2 ("0.02, 0.2, 1.6");
          values ( \
            "-0.152494, -0.142891, -0.0237651", \
            "-0.212371, -0.201817, -0.0763468", \
            "-0.537183, -0.516832, -0.370418" \
          );
        }
      }
    }
    pin (WE) {
      direction : input;
      clock : true;
      capacitance : 0.0114369;
      rise_capacitance : 0.0114299;
      fall_capacitance : 0.0114439;
      max_transition : 1.6;
      timing () {
        related_pin : "WE";
        timing_type : min_pulse_width;
        rise_constraint (pulse_3) {
          index_1 ("0.02, 0.2, 1.6");
          values ("0.386879, 0.378848, 0.411567");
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
            "0.172636, 0.191732, 0.224682, 0.272953, 0.361433, 0.533246, 0.868558", \
            "0.179482, 0.198575, 0.231517, 0.279776, 0.368261, 0.540097, 0.875114", \
            "0.19102, 0.210134, 0.243057, 0.291276, 0.379742, 0.551633, 0.886744", \
            "0.213875, 0.232792, 0.265425, 0.313313, 0.401492, 0.573202, 0.908193", \
            "0.245579, 0.265311, 0.298747, 0.347376, 0.435742, 0.606983, 0.941596", \
            "0.275186, 0.296499, 0.331668, 0.381672, 0.471299, 0.643803, 0.978719", \
            "0.279296, 0.303496, 0.342505, 0.396428, 0.490098, 0.666248, 1.00414" \
          );
        }
        rise_transition (delay_7x7_d1) {
          index_1 ("0.02, 0.05, 0.1, 0.2, 0.4, 0.8, 1.6");
          index_2 ("0.001, 0.004, 0.01, 0.02, 0.04, 0.08, 0.16");
          values ( \
            "0.0543897, 0.0724186, 0.106095, 0.160908, 0.274089, 0.507212, 0.968701", \
            "0.0544044, 0.0724133, 0.106097, 0.160915, 0.274095, 0.507205, 0.968674", \
            "0.0546338, 0.0725785, 0.106193, 0.160976, 0.274139, 0.507181, 0.968608", \
            "0.0556595, 0.0732672, 0.106763, 0.161454, 0.274377, 0.507216, 0.968488", \
            "0.0613518, 0.0788861, 0.111906, 0.165758, 0.276891, 0.507926, 0.968633", \
            "0.0700012, 0.0877292, 0.120646, 0.173672, 0.283772, 0.51296, 0.971014", \
            "0.0841373, 0.103286, 0.137246, 0.190431, 0.299488, 0.525969, 0.980149" \
          );
        }
        cell_fall (delay_7x7_d1) {
          index_1 ("0.02, 0.05, 0.1, 0.2, 0.4, 0.8, 1.6");
          index_2 ("0.001, 0.004, 0.01, 0.02, 0.04, 0.08, 0.16");
          values ( \
            "0.185811, 0.20633, 0.240479, 0.288036, 0.369545, 0.51668, 0.790992", \
            "0.193394, 0.21392, 0.248085, 0.295644, 0.377154, 0.524337, 0.798314", \
            "0.206246, 0.226813, 0.261012, 0.308586, 0.390106, 0.537236, 0.811237", \
            "0.229051, 0.249609, 0.283835, 0.331421, 0.412938, 0.560087, 0.834154", \
            "0.267909, 0.288172, 0.321626, 0.368301, 0.449201, 0.595994, 0.869719", \
            "0.291864, 0.311995, 0.345342, 0.392071, 0.472679, 0.618679, 0.891564", \
            "0.292845, 0.313091, 0.346585, 0.393561, 0.474544, 0.621142, 0.894247" \
          );
        }
        fall_transition (delay_7x7_d1) {
          index_1 ("0.02, 0.05, 0.1, 0.2, 0.4, 0.8, 1.6");
          index_2 ("0.001, 0.004, 0.01, 0.02, 0.04, 0.08, 0.16");
          values ( \
            "0.0593283, 0.0759013, 0.104402, 0.147609, 0.231228, 0.401053, 0.728985", \
            "0.0593324, 0.07588, 0.10439, 0.147594, 0.231216, 0.401044, 0.728966", \
            "0.0594083, 0.0759075, 0.104414, 0.147589, 0.231213, 0.401004, 0.72893", \
            "0.0590437, 0.0758982, 0.10434, 0.147504, 0.231146, 0.400918, 0.728812", \
            "0.0612893, 0.0769154, 0.10438, 0.147113, 0.230972, 0.40085, 0.728693", \
            "0.0615458, 0.0774532, 0.105237, 0.147965, 0.230821, 0.399606, 0.727587", \
            "0.0629048, 0.078862, 0.10666, 0.149339, 0.232444, 0.401168, 0.727571" \
          );
        }
      }
      internal_power () {
        related_pin : "WE";
        rise_power (energy_7x7_d1) {
          index_1 ("0.02, 0.05, 0.1, 0.2, 0.4, 0.8, 1.6");
          index_2 ("0.001, 0.004, 0.01, 0.02, 0.04, 0.08, 0.16");
          values ( \
            "0.538404, 0.53649, 0.534632, 0.533586, 0.532277, 0.531247, 0.531257", \
            "0.538156, 0.536232, 0.53436, 0.533299, 0.531984, 0.531376, 0.5307", \
            "0.540753, 0.538937, 0.537035, 0.535918, 0.53456, 0.534053, 0.533926", \
            "0.553459, 0.55133, 0.549081, 0.54752, 0.5457, 0.544973, 0.544996", \
            "0.596911, 0.594112, 0.590772, 0.588173, 0.585163, 0.583447, 0.583012", \
            "0.700217, 0.69636, 0.691745, 0.687549, 0.682569, 0.678895, 0.677065", \
            "0.913294, 0.90802, 0.901245, 0.89475, 0.886792, 0.879787, 0.875076" \
          );
        }
        fall_power (energy_7x7_d1) {
          index_1 ("0.02, 0.05, 0.1, 0.2, 0.4, 0.8, 1.6");
          index_2 ("0.001, 0.004, 0.01, 0.02, 0.04, 0.08, 0.16");
          values ( \
            "0.637737, 0.635609, 0.632591, 0.629565, 0.626521, 0.624338, 0.622986", \
            "0.637876, 0.635757, 0.632749, 0.629724, 0.626683, 0.624665, 0.622765", \
            "0.642775, 0.640711, 0.637734, 0.634728, 0.631705, 0.629667, 0.628101", \
            "0.655148, 0.653128, 0.650237, 0.647299, 0.644344, 0.642426, 0.641355", \
            "0.690618, 0.687977, 0.684526, 0.681039, 0.677516, 0.675192, 0.674", \
            "0.762777, 0.760113, 0.756374, 0.752604, 0.74877, 0.746187, 0.744852", \
            "0.911542, 0.90876, 0.904803, 0.900778, 0.896636, 0.893729, 0.892164" \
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
            "0.189512, 0.208557, 0.241393, 0.289529, 0.377944, 0.549784, 0.884864", \
            "0.196918, 0.215962, 0.248794, 0.296921, 0.385331, 0.557165, 0.891981", \
            "0.209703, 0.228758, 0.261581, 0.309676, 0.398056, 0.569932, 0.904899", \
            "0.233919, 0.252941, 0.285636, 0.333553, 0.421727, 0.593474, 0.928447", \
            "0.270713, 0.290067, 0.323063, 0.371069, 0.459027, 0.630348, 0.965047", \
            "0.314974, 0.335304, 0.369423, 0.418496, 0.507213, 0.678666, 1.01315", \
            "0.356681, 0.379169, 0.415995, 0.467893, 0.559317, 0.732152, 1.0677" \
          );
        }
        rise_transition (delay_7x7_d1) {
          index_1 ("0.02, 0.05, 0.1, 0.2, 0.4, 0.8, 1.6");
          index_2 ("0.001, 0.004, 0.01, 0.02, 0.04, 0.08, 0.16");
          values ( \
            "0.054374, 0.0724386, 0.106126, 0.160979, 0.274179, 0.50717, 0.968531", \
            "0.0543939, 0.0724323, 0.106132, 0.160979, 0.274182, 0.507168, 0.968517", \
            "0.054565, 0.07257, 0.106235, 0.161053, 0.274224, 0.507161, 0.968483", \
            "0.0554012, 0.0733636, 0.106837, 0.161412, 0.274428, 0.507176, 0.968424", \
            "0.0586985, 0.076328, 0.109337, 0.163479, 0.275524, 0.507513, 0.968511", \
            "0.0645271, 0.0824319, 0.115582, 0.169268, 0.280004, 0.510015, 0.969547", \
            "0.0754157, 0.09392, 0.127971, 0.181732, 0.290802, 0.517733, 0.974129" \
          );
        }
        cell_fall (delay_7x7_d1) {
          index_1 ("0.02, 0.05, 0.1, 0.2, 0.4, 0.8, 1.6");
          index_2 ("0.001, 0.004, 0.01, 0.02, 0.04, 0.08, 0.16");
          values ( \
            "0.199684, 0.220262, 0.25451, 0.302138, 0.38368, 0.530629, 0.804833", \
            "0.209346, 0.229921, 0.264157, 0.311782, 0.393325, 0.540319, 0.814161", \
            "0.226206, 0.246763, 0.280979, 0.328582, 0.410124, 0.557208, 0.831217", \
            "0.260059, 0.280559, 0.314628, 0.362148, 0.44362, 0.59068, 0.864721", \
            "0.321072, 0.341864, 0.376241, 0.423884, 0.505368, 0.652273, 0.926181", \
            "0.418658, 0.440549, 0.476421, 0.525719, 0.609073, 0.757197, 1.03158", \
            "0.576389, 0.600794, 0.639873, 0.692676, 0.77992, 0.93126, 1.2089" \
          );
        }
        fall_transition (delay_7x7_d1) {
          index_1 ("0.02, 0.05, 0.1, 0.2, 0.4, 0.8, 1.6");
          index_2 ("0.001, 0.004, 0.01, 0.02, 0.04, 0.08, 0.16");
          values ( \
            "0.0594011, 0.07593, 0.104396, 0.147582, 0.231206, 0.401135, 0.729134", \
            "0.0593889, 0.0759309, 0.104393, 0.147585, 0.23121, 0.401123, 0.729118", \
            "0.0595214, 0.0760688, 0.104535, 0.147684, 0.231272, 0.401107, 0.729072", \
            "0.0602714, 0.076705, 0.105163, 0.148291, 0.231659, 0.401238, 0.729037", \
            "0.0640565, 0.0808266, 0.108837, 0.151061, 0.23339, 0.402088, 0.729347", \
            "0.0718607, 0.0887861, 0.117292, 0.159545, 0.240856, 0.407006, 0.731487", \
            "0.0863223, 0.104683, 0.134216, 0.17648, 0.256148, 0.419544, 0.739726" \
          );
        }
      }
      internal_power () {
        related_pin : "D";
        rise_power (energy_7x7_d1) {
          index_1 ("0.02, 0.05, 0.1, 0.2, 0.4, 0.8, 1.6");
          index_2 ("0.001, 0.004, 0.01, 0.02, 0.04, 0.08, 0.16");
          values ( \
            "0.543995, 0.542009, 0.540035, 0.538823, 0.537353, 0.536638, 0.536459", \
            "0.544504, 0.542515, 0.540534, 0.53931, 0.53783, 0.537223, 0.536849", \
            "0.546614, 0.544617, 0.542616, 0.541348, 0.539821, 0.539232, 0.538918", \
            "0.55382, 0.551736, 0.549552, 0.54802, 0.546196, 0.545495, 0.545549", \
            "0.579719, 0.577128, 0.574241, 0.571985, 0.569287, 0.567861, 0.567665", \
            "0.644122, 0.640911, 0.637031, 0.633492, 0.629211, 0.626222, 0.624936", \
            "0.783547, 0.779281, 0.773848, 0.768531, 0.761871, 0.756097, 0.752426" \
          );
        }
        fall_power (energy_7x7_d1) {
          index_1 ("0.02, 0.05, 0.1, 0.2, 0.4, 0.8, 1.6");
          index_2 ("0.001, 0.004, 0.01, 0.02, 0.04, 0.08, 0.16");
          values ( \
            "0.710099, 0.708043, 0.705141, 0.702199, 0.699186, 0.696875, 0.695186", \
            "0.710221, 0.708155, 0.70524, 0.70229, 0.699276, 0.697049, 0.695303", \
            "0.711898, 0.7098, 0.706829, 0.703836, 0.700804, 0.698673, 0.696917", \
            "0.718725, 0.716487, 0.713281, 0.71005, 0.706814, 0.704632, 0.703291", \
            "0.744817, 0.74229, 0.738439, 0.734452, 0.730388, 0.727544, 0.725913", \
            "0.812496, 0.809379, 0.804522, 0.79924, 0.793623, 0.789337, 0.786649", \
            "0.957497, 0.953858, 0.947749, 0.94053, 0.932307, 0.925248, 0.920257" \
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
