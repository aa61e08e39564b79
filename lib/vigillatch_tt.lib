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
    area : 108.864;
    cell_leakage_power : 4.31804;
    leakage_power () {
      value : 3.62038;
      when : "!D&!Q&!WE";
    }
    leakage_power () {
      value : 4.38751;
      when : "!D&Q&!WE";
    }
    leakage_power () {
      value : 5.03172;
      when : "D&!Q&!WE";
    }
    leakage_power () {
      value : 4.30248;
      when : "D&Q&!WE";
    }
    leakage_power () {
      value : 3.94216;
      when : "!D&!Q&WE";
    }
    leakage_power () {
      value : 4.62399;
      when : "D&Q&WE";
    }
    pin (D) {
      direction : input;
      capacitance : 0.00659335;
      rise_capacitance : 0.00659115;
      fall_capacitance : 0.00659554;
      max_transition : 1.6;
      timing () {
        related_pin : "WE";
        timing_type : setup_falling;
        rise_constraint (constraint_3x3) {
          index_1 ("0.02, 0.2, 1.6");
          index_2 ("0.02, 0.2, 1.6");
          values ( \
            "0.367895, 0.348004, 0.432138", \
            "0.410208, 0.390285, 0.470654", \
            "0.578312, 0.555577, 0.619893" \
          );
        }
        fall_constraint (constraint_3x3) {
          index_1 ("0.02, 0.2, 1.6");
          index_2 ("0.02, 0.2, 1.6");
          values ( \
            "0.402416, 0.352344, 0.203507", \
            "0.462286, 0.411195, 0.257336", \
            "0.835053, 0.786082, 0.605616" \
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
            "-0.150802, -0.186848, -0.2295", \
            "-0.194646, -0.228291, -0.267108", \
            "-0.309405, -0.329539, -0.415511" \
          );
        }
        fall_constraint (constraint_3x3) {
          index_1 ("0.02, 0.2, 1.6");
          index_2 ("0.02, 0.2, 1.6");
          values ( \
            "-0.153058, -0.1436, -0.0246836", \
            "-0.21308, -0.202671, -0.0773378", \
            "-0.53902, -0.518813, -0.371973" \
          );
        }
      }
    }
    pin (WE) {
      direction : input;
      clock : true;
      capacitance : 0.0114259;
      rise_capacitance : 0.011419;
      fall_capacitance : 0.0114329;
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
            "0.172984, 0.192055, 0.22499, 0.273256, 0.361745, 0.533575, 0.86877", \
            "0.179831, 0.198899, 0.231824, 0.28008, 0.368573, 0.540426, 0.875325", \
            "0.191354, 0.210446, 0.243352, 0.291567, 0.380041, 0.55195, 0.886946", \
            "0.214179, 0.233073, 0.265693, 0.31358, 0.401765, 0.573494, 0.908368", \
            "0.245887, 0.265591, 0.299009, 0.347632, 0.436004, 0.607262, 0.94176", \
            "0.275527, 0.296804, 0.331943, 0.38194, 0.471575, 0.644095, 0.978896", \
            "0.279747, 0.303889, 0.342867, 0.396778, 0.490451, 0.666629, 1.00444" \
          );
        }
        rise_transition (delay_7x7_d1) {
          index_1 ("0.02, 0.05, 0.1, 0.2, 0.4, 0.8, 1.6");
          index_2 ("0.001, 0.004, 0.01, 0.02, 0.04, 0.08, 0.16");
          values ( \
            "0.0546376, 0.0726364, 0.106315, 0.161136, 0.27432, 0.50735, 0.968772", \
            "0.0546437, 0.072626, 0.106315, 0.161141, 0.274329, 0.507344, 0.968747", \
            "0.0548493, 0.0728012, 0.106409, 0.161208, 0.274375, 0.507322, 0.968681", \
            "0.0558813, 0.0734767, 0.106965, 0.161682, 0.274602, 0.507354, 0.968563", \
            "0.0616179, 0.0791363, 0.112115, 0.165971, 0.277111, 0.508066, 0.968707", \
            "0.0701745, 0.0879335, 0.120884, 0.173897, 0.284001, 0.513101, 0.971092", \
            "0.08442, 0.103496, 0.137459, 0.190634, 0.29972, 0.52615, 0.98026" \
          );
        }
        cell_fall (delay_7x7_d1) {
          index_1 ("0.02, 0.05, 0.1, 0.2, 0.4, 0.8, 1.6");
          index_2 ("0.001, 0.004, 0.01, 0.02, 0.04, 0.08, 0.16");
          values ( \
            "0.186111, 0.206598, 0.240728, 0.288279, 0.369798, 0.516951, 0.791154", \
            "0.193688, 0.214188, 0.248332, 0.295885, 0.377406, 0.524607, 0.798472", \
            "0.206513, 0.227059, 0.261234, 0.308803, 0.390333, 0.537482, 0.811376", \
            "0.229284, 0.249812, 0.284018, 0.331597, 0.413125, 0.56029, 0.834249", \
            "0.268091, 0.288322, 0.321754, 0.368423, 0.449334, 0.596144, 0.86976", \
            "0.291937, 0.31204, 0.345367, 0.392091, 0.472709, 0.618726, 0.891503", \
            "0.292786, 0.313001, 0.346474, 0.393445, 0.474438, 0.621054, 0.894052" \
          );
        }
        fall_transition (delay_7x7_d1) {
          index_1 ("0.02, 0.05, 0.1, 0.2, 0.4, 0.8, 1.6");
          index_2 ("0.001, 0.004, 0.01, 0.02, 0.04, 0.08, 0.16");
          values ( \
            "0.0595771, 0.0761173, 0.104601, 0.147806, 0.231438, 0.401175, 0.728995", \
            "0.0595617, 0.0760942, 0.104592, 0.147796, 0.231428, 0.401163, 0.728976", \
            "0.0596474, 0.076129, 0.104611, 0.147791, 0.23142, 0.401123, 0.72894", \
            "0.0593188, 0.0761042, 0.104539, 0.147699, 0.231349, 0.401036, 0.728823", \
            "0.0615346, 0.0771474, 0.104591, 0.147321, 0.231178, 0.400969, 0.728704", \
            "0.0617634, 0.0776474, 0.105439, 0.148165, 0.231026, 0.399726, 0.727598", \
            "0.0631293, 0.0790783, 0.106863, 0.149535, 0.232654, 0.40129, 0.727583" \
          );
        }
      }
      internal_power () {
        related_pin : "WE";
        rise_power (energy_7x7_d1) {
          index_1 ("0.02, 0.05, 0.1, 0.2, 0.4, 0.8, 1.6");
          index_2 ("0.001, 0.004, 0.01, 0.02, 0.04, 0.08, 0.16");
          values ( \
            "0.53893, 0.537021, 0.535165, 0.534113, 0.532803, 0.531775, 0.531784", \
            "0.538691, 0.536771, 0.534901, 0.533834, 0.532519, 0.531912, 0.531235", \
            "0.5413, 0.53949, 0.537589, 0.536467, 0.535109, 0.534605, 0.53448", \
            "0.554025, 0.551901, 0.549655, 0.54809, 0.546272, 0.545549, 0.545569", \
            "0.597498, 0.594706, 0.591372, 0.588775, 0.585765, 0.584051, 0.583614", \
            "0.700804, 0.696959, 0.692351, 0.688156, 0.683183, 0.67951, 0.677677", \
            "0.913782, 0.908521, 0.901758, 0.895268, 0.887313, 0.880313, 0.8756" \
          );
        }
        fall_power (energy_7x7_d1) {
          index_1 ("0.02, 0.05, 0.1, 0.2, 0.4, 0.8, 1.6");
          index_2 ("0.001, 0.004, 0.01, 0.02, 0.04, 0.08, 0.16");
          values ( \
            "0.637773, 0.635647, 0.632629, 0.6296, 0.626561, 0.624382, 0.623029", \
            "0.637923, 0.635806, 0.632797, 0.629771, 0.626734, 0.62472, 0.622816", \
            "0.642835, 0.640772, 0.637795, 0.634788, 0.631768, 0.629735, 0.628177", \
            "0.655213, 0.653194, 0.650303, 0.647364, 0.644415, 0.642502, 0.641427", \
            "0.690694, 0.688055, 0.684605, 0.681116, 0.677599, 0.675279, 0.674087", \
            "0.762855, 0.760196, 0.756458, 0.752685, 0.748854, 0.746275, 0.744939", \
            "0.911609, 0.90883, 0.904876, 0.900848, 0.896709, 0.893806, 0.892241" \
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
            "0.190089, 0.209109, 0.241931, 0.290064, 0.378487, 0.550345, 0.88531", \
            "0.197488, 0.216507, 0.249324, 0.297448, 0.385868, 0.557717, 0.892419", \
            "0.210272, 0.229299, 0.262108, 0.310198, 0.39859, 0.570481, 0.905331", \
            "0.234488, 0.253492, 0.286168, 0.334084, 0.42227, 0.594032, 0.928889", \
            "0.271343, 0.290658, 0.323634, 0.371638, 0.459606, 0.630943, 0.965525", \
            "0.315658, 0.335955, 0.370049, 0.41912, 0.507842, 0.679321, 1.01369", \
            "0.357474, 0.379931, 0.41672, 0.46861, 0.560037, 0.732894, 1.06833" \
          );
        }
        rise_transition (delay_7x7_d1) {
          index_1 ("0.02, 0.05, 0.1, 0.2, 0.4, 0.8, 1.6");
          index_2 ("0.001, 0.004, 0.01, 0.02, 0.04, 0.08, 0.16");
          values ( \
            "0.0546369, 0.0726463, 0.106351, 0.161203, 0.274409, 0.507308, 0.968602", \
            "0.0546347, 0.0726378, 0.106349, 0.161207, 0.274414, 0.507304, 0.968587", \
            "0.0548401, 0.0728107, 0.106446, 0.161273, 0.274453, 0.507297, 0.968558", \
            "0.0556088, 0.0736183, 0.10706, 0.161616, 0.274663, 0.507308, 0.9685", \
            "0.0588126, 0.0764989, 0.109584, 0.16368, 0.275761, 0.507647, 0.968588", \
            "0.0647464, 0.0826315, 0.11577, 0.169449, 0.280254, 0.510171, 0.969626", \
            "0.0755967, 0.09419, 0.128149, 0.181923, 0.291046, 0.517874, 0.974212" \
          );
        }
        cell_fall (delay_7x7_d1) {
          index_1 ("0.02, 0.05, 0.1, 0.2, 0.4, 0.8, 1.6");
          index_2 ("0.001, 0.004, 0.01, 0.02, 0.04, 0.08, 0.16");
          values ( \
            "0.200285, 0.220835, 0.255059, 0.302681, 0.384232, 0.5312, 0.805296", \
            "0.20994, 0.230479, 0.264697, 0.312314, 0.393866, 0.540879, 0.814613", \
            "0.226798, 0.247321, 0.281512, 0.329108, 0.41066, 0.557761, 0.831661", \
            "0.260656, 0.281108, 0.315161, 0.362679, 0.44416, 0.591237, 0.865169", \
            "0.321721, 0.342444, 0.376815, 0.424442, 0.505934, 0.652857, 0.926657", \
            "0.419304, 0.441173, 0.47704, 0.526323, 0.609682, 0.757828, 1.03211", \
            "0.577162, 0.601547, 0.640577, 0.693347, 0.780598, 0.931956, 1.2095" \
          );
        }
        fall_transition (delay_7x7_d1) {
          index_1 ("0.02, 0.05, 0.1, 0.2, 0.4, 0.8, 1.6");
          index_2 ("0.001, 0.004, 0.01, 0.02, 0.04, 0.08, 0.16");
          values ( \
            "0.0596216, 0.0761466, 0.104593, 0.147783, 0.231418, 0.401254, 0.729142", \
            "0.0596434, 0.0761519, 0.104596, 0.147782, 0.231422, 0.401247, 0.729129", \
            "0.0597666, 0.0762601, 0.104738, 0.147885, 0.231481, 0.401231, 0.72908", \
            "0.0604433, 0.0769642, 0.105398, 0.148488, 0.231859, 0.401363, 0.729047", \
            "0.0643688, 0.0809998, 0.109013, 0.151246, 0.233603, 0.40222, 0.72936", \
            "0.0721351, 0.0890863, 0.117534, 0.159784, 0.241062, 0.407144, 0.731507", \
            "0.0865527, 0.104911, 0.134435, 0.176694, 0.25638, 0.419693, 0.739755" \
          );
        }
      }
      internal_power () {
        related_pin : "D";
        rise_power (energy_7x7_d1) {
          index_1 ("0.02, 0.05, 0.1, 0.2, 0.4, 0.8, 1.6");
          index_2 ("0.001, 0.004, 0.01, 0.02, 0.04, 0.08, 0.16");
          values ( \
            "0.544458, 0.542478, 0.540505, 0.539289, 0.537819, 0.5371, 0.536921", \
            "0.544947, 0.542963, 0.540984, 0.539756, 0.538275, 0.53767, 0.537301", \
            "0.547049, 0.545058, 0.543058, 0.541786, 0.540258, 0.539674, 0.539359", \
            "0.554243, 0.552165, 0.549984, 0.548449, 0.546627, 0.54593, 0.545983", \
            "0.580138, 0.577549, 0.574671, 0.572413, 0.569718, 0.568296, 0.568098", \
            "0.644529, 0.641328, 0.637456, 0.633916, 0.629639, 0.626655, 0.625368", \
            "0.783927, 0.779678, 0.774252, 0.768937, 0.762282, 0.756514, 0.752842" \
          );
        }
        fall_power (energy_7x7_d1) {
          index_1 ("0.02, 0.05, 0.1, 0.2, 0.4, 0.8, 1.6");
          index_2 ("0.001, 0.004, 0.01, 0.02, 0.04, 0.08, 0.16");
          values ( \
            "0.710454, 0.708398, 0.705494, 0.702549, 0.699538, 0.697227, 0.695531", \
            "0.710558, 0.708493, 0.705576, 0.702622, 0.699611, 0.697388, 0.695642", \
            "0.712222, 0.710123, 0.707151, 0.704154, 0.701125, 0.698999, 0.697243", \
            "0.719026, 0.716789, 0.713583, 0.710349, 0.707118, 0.704939, 0.703597", \
            "0.745107, 0.742575, 0.738724, 0.734737, 0.730677, 0.727837, 0.726206", \
            "0.812772, 0.809656, 0.804801, 0.79952, 0.793909, 0.789627, 0.786938", \
            "0.957731, 0.954093, 0.947985, 0.940769, 0.932553, 0.9255, 0.920509" \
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
