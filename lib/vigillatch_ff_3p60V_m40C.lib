/* vigillatch_ff_3p60V_m40C: written by vigillatch.characterise from build/extracted */
library (vigillatch_ff_3p60V_m40C) {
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
  operating_conditions (vigillatch_ff_3p60V_m40C) {
    process : 1;
    temperature : -40;
    voltage : 3.6;
  }
  default_operating_conditions : vigillatch_ff_3p60V_m40C;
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
      capacitance : 0.00639635;
      rise_capacitance : 0.00639444;
      fall_capacitance : 0.00639827;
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
            "0.020495, 0.0295917, 0.0472601, 0.0759075, 0.132247, 0.243968, 0.467005", \
            "0.0293358, 0.0402143, 0.0570801, 0.0852171, 0.141389, 0.253134, 0.476036", \
            "0.0403633, 0.0539706, 0.074919, 0.102933, 0.158167, 0.269377, 0.491956", \
            "0.0584189, 0.0764939, 0.103148, 0.138067, 0.194571, 0.304, 0.52532", \
            "0.089035, 0.113503, 0.148992, 0.193726, 0.264338, 0.377818, 0.595723", \
            "0.141935, 0.175109, 0.223349, 0.28344, 0.374769, 0.516869, 0.744284", \
            "0.236183, 0.281173, 0.346859, 0.428718, 0.55198, 0.736746, 1.02192" \
          );
        }
        rise_transition (delay_7x7_d1) {
          index_1 ("0.02, 0.05, 0.1, 0.2, 0.4, 0.8, 1.6");
          index_2 ("0.001, 0.004, 0.01, 0.02, 0.04, 0.08, 0.16");
          values ( \
            "0.0134919, 0.0248836, 0.0485359, 0.0879164, 0.166743, 0.32442, 0.639786", \
            "0.0205957, 0.0290354, 0.0495163, 0.0879183, 0.166742, 0.324418, 0.63977", \
            "0.0281241, 0.0393852, 0.0578084, 0.0914898, 0.166762, 0.324424, 0.639779", \
            "0.0417613, 0.0553444, 0.0775227, 0.108879, 0.175365, 0.324566, 0.639786", \
            "0.0631521, 0.0816493, 0.109031, 0.145999, 0.210003, 0.342785, 0.64032", \
            "0.0972212, 0.123371, 0.161156, 0.207949, 0.283015, 0.412162, 0.677534", \
            "0.155409, 0.191846, 0.245195, 0.31003, 0.406362, 0.557611, 0.816725" \
          );
        }
        cell_fall (delay_7x7_d1) {
          index_1 ("0.02, 0.05, 0.1, 0.2, 0.4, 0.8, 1.6");
          index_2 ("0.001, 0.004, 0.01, 0.02, 0.04, 0.08, 0.16");
          values ( \
            "0.0186118, 0.0267487, 0.0424158, 0.0677981, 0.117864, 0.217421, 0.416227", \
            "0.0213996, 0.032331, 0.0486898, 0.0737339, 0.123646, 0.223103, 0.421771", \
            "0.0220996, 0.0361133, 0.0574956, 0.0852622, 0.134434, 0.23341, 0.431702", \
            "0.0198163, 0.0381126, 0.0655571, 0.101345, 0.15803, 0.255788, 0.452898", \
            "0.0103086, 0.0343336, 0.0703713, 0.116587, 0.189139, 0.303433, 0.498519", \
            "-0.0160852, 0.015762, 0.0633449, 0.124189, 0.21858, 0.364736, 0.594184", \
            "-0.0785886, -0.0366935, 0.0263719, 0.107019, 0.231544, 0.422331, 0.715908" \
          );
        }
        fall_transition (delay_7x7_d1) {
          index_1 ("0.02, 0.05, 0.1, 0.2, 0.4, 0.8, 1.6");
          index_2 ("0.001, 0.004, 0.01, 0.02, 0.04, 0.08, 0.16");
          values ( \
            "0.0105616, 0.0195446, 0.0389768, 0.071351, 0.136141, 0.265787, 0.5251", \
            "0.0176229, 0.0257913, 0.0412886, 0.0714119, 0.136142, 0.265796, 0.525096", \
            "0.0263626, 0.0369488, 0.0535951, 0.078738, 0.137339, 0.265783, 0.525101", \
            "0.0412813, 0.0553496, 0.075947, 0.10367, 0.153755, 0.269289, 0.525092", \
            "0.0661896, 0.0853962, 0.112789, 0.14704, 0.203122, 0.303327, 0.533124", \
            "0.107203, 0.134978, 0.173507, 0.219799, 0.28947, 0.402003, 0.602553", \
            "0.178113, 0.218186, 0.273508, 0.339098, 0.434112, 0.574909, 0.800262" \
          );
        }
      }
      internal_power () {
        related_pin : "A";
        rise_power (energy_7x7_d1) {
          index_1 ("0.02, 0.05, 0.1, 0.2, 0.4, 0.8, 1.6");
          index_2 ("0.001, 0.004, 0.01, 0.02, 0.04, 0.08, 0.16");
          values ( \
            "0.0605368, 0.0621599, 0.0644027, 0.0663075, 0.0678419, 0.0686439, 0.069186", \
            "0.0664389, 0.06561, 0.0654589, 0.066104, 0.0672277, 0.0681721, 0.068556", \
            "0.0790596, 0.0765678, 0.0737126, 0.0716794, 0.0703589, 0.0698336, 0.0694136", \
            "0.106296, 0.101979, 0.0964137, 0.0903554, 0.0841854, 0.0788521, 0.0750063", \
            "0.16275, 0.156527, 0.147435, 0.137172, 0.123911, 0.109381, 0.0959936", \
            "0.277607, 0.269572, 0.256896, 0.240958, 0.218871, 0.190979, 0.159778", \
            "0.509285, 0.49942, 0.483232, 0.461477, 0.428221, 0.382493, 0.325104" \
          );
        }
        fall_power (energy_7x7_d1) {
          index_1 ("0.02, 0.05, 0.1, 0.2, 0.4, 0.8, 1.6");
          index_2 ("0.001, 0.004, 0.01, 0.02, 0.04, 0.08, 0.16");
          values ( \
            "-0.0224952, -0.0207387, -0.0187895, -0.0173834, -0.0163641, -0.0157291, -0.0153003", \
            "-0.0175866, -0.0179058, -0.0176498, -0.0170621, -0.016386, -0.0157555, -0.0154153", \
            "-0.00566702, -0.00796073, -0.0102783, -0.0118913, -0.0130878, -0.0138689, -0.0142729", \
            "0.0211662, 0.0168193, 0.0111088, 0.00554568, -0.000128595, -0.00508522, -0.00887605", \
            "0.077358, 0.0710557, 0.0616329, 0.0507364, 0.0373515, 0.0233813, 0.010824", \
            "0.19209, 0.183897, 0.170816, 0.154062, 0.13032, 0.101163, 0.0705064", \
            "0.423753, 0.413702, 0.397018, 0.374387, 0.339232, 0.289711, 0.228952" \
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
      value : 12.4109;
      when : "!BL&BL_N&!Q&!WL";
    }
    leakage_power () {
      value : 8.60635;
      when : "!BL&BL_N&Q&!WL";
    }
    leakage_power () {
      value : 12.4772;
      when : "BL&!BL_N&!Q&!WL";
    }
    leakage_power () {
      value : 8.53956;
      when : "BL&!BL_N&Q&!WL";
    }
    leakage_power () {
      value : 12.4109;
      when : "!BL&BL_N&!Q&WL";
    }
    leakage_power () {
      value : 8.53956;
      when : "BL&!BL_N&Q&WL";
    }
    pin (WL) {
      direction : input;
      clock : true;
      capacitance : 0.0042808;
      rise_capacitance : 0.00427513;
      fall_capacitance : 0.00428646;
      max_transition : 1.6;
      timing () {
        related_pin : "WL";
        timing_type : min_pulse_width;
        rise_constraint (pulse_3) {
          index_1 ("0.02, 0.2, 1.6");
          values ("0.127742, 0.236923, 0.521841");
        }
      }
    }
    pin (BL) {
      direction : input;
      capacitance : 0.000927721;
      rise_capacitance : 0.000927985;
      fall_capacitance : 0.000927456;
      max_transition : 1.6;
      timing () {
        related_pin : "WL";
        timing_type : setup_falling;
        rise_constraint (constraint_3x3) {
          index_1 ("0.02, 0.2, 1.6");
          index_2 ("0.02, 0.2, 1.6");
          values ( \
            "0.12682, 0.193939, 0.47524", \
            "0.178027, 0.247398, 0.567708", \
            "0.370295, 0.47672, 1.34485" \
          );
        }
        fall_constraint (constraint_3x3) {
          index_1 ("0.02, 0.2, 1.6");
          index_2 ("0.02, 0.2, 1.6");
          values ( \
            "0.113587, 0.178027, 0.426516", \
            "0.162837, 0.229973, 0.519181", \
            "0.338437, 0.44639, 1.32582" \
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
            "-0.111325, -0.174086, -0.441663", \
            "-0.164869, -0.228291, -0.530705", \
            "-0.358083, -0.461337, -1.30182" \
          );
        }
        fall_constraint (constraint_3x3) {
          index_1 ("0.02, 0.2, 1.6");
          index_2 ("0.02, 0.2, 1.6");
          values ( \
            "-0.106813, -0.169832, -0.412272", \
            "-0.154943, -0.220605, -0.502958", \
            "-0.326856, -0.431608, -1.28938" \
          );
        }
      }
    }
    pin (BL_N) {
      direction : input;
      capacitance : 0.000799491;
      rise_capacitance : 0.000799755;
      fall_capacitance : 0.000799227;
      max_transition : 1.6;
      timing () {
        related_pin : "WL";
        timing_type : setup_falling;
        rise_constraint (constraint_3x3) {
          index_1 ("0.02, 0.2, 1.6");
          index_2 ("0.02, 0.2, 1.6");
          values ( \
            "0.113587, 0.178027, 0.426516", \
            "0.162837, 0.229973, 0.519181", \
            "0.338437, 0.44639, 1.32582" \
          );
        }
        fall_constraint (constraint_3x3) {
          index_1 ("0.02, 0.2, 1.6");
          index_2 ("0.02, 0.2, 1.6");
          values ( \
            "0.12682, 0.193939, 0.47524", \
            "0.178027, 0.247398, 0.567708", \
            "0.370295, 0.47672, 1.34485" \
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
            "-0.106813, -0.169832, -0.412272", \
            "-0.154943, -0.220605, -0.502958", \
            "-0.326856, -0.431608, -1.28938" \
          );
        }
        fall_constraint (constraint_3x3) {
          index_1 ("0.02, 0.2, 1.6");
          index_2 ("0.02, 0.2, 1.6");
          values ( \
            "-0.111325, -0.174086, -0.441663", \
            "-0.164869, -0.228291, -0.530705", \
            "-0.358083, -0.461337, -1.30182" \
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
            "0.142555, 0.154506, 0.174412, 0.203897, 0.260642, 0.37331, 0.597172", \
            "0.149951, 0.161899, 0.181806, 0.211283, 0.268008, 0.380683, 0.60457", \
            "0.164522, 0.176503, 0.196439, 0.225883, 0.282526, 0.395189, 0.619181", \
            "0.197888, 0.209904, 0.229797, 0.258986, 0.315122, 0.427298, 0.650958", \
            "0.250812, 0.264013, 0.285222, 0.315099, 0.370693, 0.481845, 0.704609", \
            "0.320034, 0.335077, 0.358617, 0.390198, 0.445737, 0.555661, 0.776921", \
            "0.411996, 0.429499, 0.456124, 0.490436, 0.546971, 0.655007, 0.873471" \
          );
        }
        rise_transition (delay_7x7_d1) {
          index_1 ("0.02, 0.05, 0.1, 0.2, 0.4, 0.8, 1.6");
          index_2 ("0.001, 0.004, 0.01, 0.02, 0.04, 0.08, 0.16");
          values ( \
            "0.0366062, 0.0467992, 0.0667389, 0.102252, 0.178468, 0.335344, 0.65089", \
            "0.0366031, 0.0467993, 0.066775, 0.102271, 0.178473, 0.335358, 0.650891", \
            "0.0369371, 0.0471147, 0.0670201, 0.10243, 0.178539, 0.335363, 0.650886", \
            "0.0381339, 0.0483969, 0.0684467, 0.103376, 0.178909, 0.335455, 0.650941", \
            "0.0449066, 0.0551658, 0.0745794, 0.107679, 0.180895, 0.336048, 0.651179", \
            "0.0545643, 0.0650354, 0.0843782, 0.115588, 0.185312, 0.337775, 0.652038", \
            "0.0678378, 0.0795118, 0.0986174, 0.127922, 0.193099, 0.340369, 0.65296" \
          );
        }
        cell_fall (delay_7x7_d1) {
          index_1 ("0.02, 0.05, 0.1, 0.2, 0.4, 0.8, 1.6");
          index_2 ("0.001, 0.004, 0.01, 0.02, 0.04, 0.08, 0.16");
          values ( \
            "0.187803, 0.201976, 0.225872, 0.260094, 0.319558, 0.425938, 0.627903", \
            "0.19542, 0.209586, 0.233486, 0.267712, 0.327174, 0.433578, 0.63554", \
            "0.210652, 0.224823, 0.248754, 0.282985, 0.342449, 0.448893, 0.650975", \
            "0.245935, 0.26014, 0.284133, 0.318374, 0.377805, 0.484211, 0.686264", \
            "0.317352, 0.331684, 0.355477, 0.389609, 0.44883, 0.554972, 0.756798", \
            "0.415718, 0.430875, 0.455631, 0.48997, 0.549077, 0.654729, 0.855924", \
            "0.532096, 0.546973, 0.571575, 0.605619, 0.66446, 0.769852, 0.970656" \
          );
        }
        fall_transition (delay_7x7_d1) {
          index_1 ("0.02, 0.05, 0.1, 0.2, 0.4, 0.8, 1.6");
          index_2 ("0.001, 0.004, 0.01, 0.02, 0.04, 0.08, 0.16");
          values ( \
            "0.0438126, 0.0556602, 0.0766555, 0.108608, 0.169145, 0.290335, 0.542548", \
            "0.0438085, 0.0556389, 0.0766518, 0.108595, 0.169136, 0.290333, 0.542547", \
            "0.0440155, 0.0557974, 0.0767472, 0.108666, 0.16916, 0.290317, 0.542542", \
            "0.0444819, 0.0561888, 0.0771275, 0.10883, 0.169269, 0.290359, 0.542521", \
            "0.0454875, 0.0571445, 0.0783647, 0.109847, 0.170157, 0.290863, 0.542687", \
            "0.0513635, 0.063159, 0.0831416, 0.113536, 0.172272, 0.291813, 0.542911", \
            "0.0520073, 0.0638497, 0.0839081, 0.114226, 0.172888, 0.292255, 0.542883" \
          );
        }
      }
      internal_power () {
        related_pin : "WL";
        rise_power (energy_7x7_d1) {
          index_1 ("0.02, 0.05, 0.1, 0.2, 0.4, 0.8, 1.6");
          index_2 ("0.001, 0.004, 0.01, 0.02, 0.04, 0.08, 0.16");
          values ( \
            "0.374105, 0.371297, 0.368062, 0.3655, 0.363537, 0.362399, 0.36181", \
            "0.378424, 0.375613, 0.372362, 0.369765, 0.367755, 0.366681, 0.366328", \
            "0.392373, 0.389543, 0.386226, 0.383492, 0.381295, 0.380102, 0.37994", \
            "0.441243, 0.438149, 0.434217, 0.430557, 0.427096, 0.424717, 0.423609", \
            "0.578646, 0.574706, 0.569258, 0.563507, 0.557427, 0.551969, 0.548358", \
            "0.824577, 0.818724, 0.811211, 0.8034, 0.793953, 0.78385, 0.77541", \
            "1.20046, 1.19259, 1.18219, 1.17151, 1.15801, 1.14187, 1.12568" \
          );
        }
        fall_power (energy_7x7_d1) {
          index_1 ("0.02, 0.05, 0.1, 0.2, 0.4, 0.8, 1.6");
          index_2 ("0.001, 0.004, 0.01, 0.02, 0.04, 0.08, 0.16");
          values ( \
            "0.377479, 0.373988, 0.369011, 0.364187, 0.35936, 0.355311, 0.352289", \
            "0.38211, 0.378622, 0.373652, 0.368835, 0.364011, 0.360061, 0.357172", \
            "0.396741, 0.393258, 0.388306, 0.383506, 0.37869, 0.374759, 0.372049", \
            "0.443501, 0.440049, 0.435152, 0.430379, 0.425544, 0.421566, 0.41896", \
            "0.577499, 0.574098, 0.568785, 0.563299, 0.557436, 0.55238, 0.548901", \
            "0.81392, 0.809041, 0.802315, 0.795353, 0.787598, 0.780446, 0.775159", \
            "1.14676, 1.14152, 1.13421, 1.12649, 1.11772, 1.10942, 1.10309" \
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
            "0.141817, 0.153758, 0.173658, 0.20315, 0.259913, 0.372604, 0.596496", \
            "0.148546, 0.160462, 0.180332, 0.209827, 0.266621, 0.379349, 0.603323", \
            "0.162546, 0.174451, 0.194296, 0.223754, 0.28052, 0.393283, 0.617338", \
            "0.196635, 0.208227, 0.227753, 0.256864, 0.313174, 0.4256, 0.649484", \
            "0.255651, 0.268519, 0.289661, 0.320481, 0.377024, 0.488455, 0.711546", \
            "0.331187, 0.346757, 0.372422, 0.409842, 0.478793, 0.604577, 0.830105", \
            "0.425357, 0.444876, 0.476911, 0.522782, 0.604965, 0.754579, 1.02629" \
          );
        }
        rise_transition (delay_7x7_d1) {
          index_1 ("0.02, 0.05, 0.1, 0.2, 0.4, 0.8, 1.6");
          index_2 ("0.001, 0.004, 0.01, 0.02, 0.04, 0.08, 0.16");
          values ( \
            "0.0365597, 0.0467419, 0.0666795, 0.102217, 0.178451, 0.335349, 0.650886", \
            "0.0364483, 0.046588, 0.0665398, 0.102112, 0.178414, 0.335336, 0.650879", \
            "0.0366479, 0.0466749, 0.0665758, 0.102096, 0.178388, 0.335317, 0.650878", \
            "0.036724, 0.04699, 0.066805, 0.102329, 0.178498, 0.335335, 0.650871", \
            "0.0430994, 0.0534968, 0.0741171, 0.108352, 0.181745, 0.335705, 0.650866", \
            "0.0533265, 0.0661278, 0.0910858, 0.132772, 0.214243, 0.362885, 0.660748", \
            "0.0698077, 0.0864452, 0.116937, 0.165578, 0.258854, 0.435039, 0.744886" \
          );
        }
        cell_fall (delay_7x7_d1) {
          index_1 ("0.02, 0.05, 0.1, 0.2, 0.4, 0.8, 1.6");
          index_2 ("0.001, 0.004, 0.01, 0.02, 0.04, 0.08, 0.16");
          values ( \
            "0.185368, 0.199519, 0.223395, 0.257583, 0.317012, 0.423403, 0.625333", \
            "0.19051, 0.20464, 0.228428, 0.26248, 0.321744, 0.428026, 0.629998", \
            "0.202119, 0.216225, 0.239901, 0.273705, 0.33262, 0.43855, 0.640183", \
            "0.228093, 0.242381, 0.265922, 0.299353, 0.357607, 0.462682, 0.663422", \
            "0.267341, 0.28291, 0.308113, 0.343175, 0.402752, 0.507533, 0.706789", \
            "0.316951, 0.333761, 0.360754, 0.397437, 0.458996, 0.565965, 0.766184", \
            "0.379246, 0.398257, 0.428236, 0.468063, 0.532996, 0.641715, 0.839217" \
          );
        }
        fall_transition (delay_7x7_d1) {
          index_1 ("0.02, 0.05, 0.1, 0.2, 0.4, 0.8, 1.6");
          index_2 ("0.001, 0.004, 0.01, 0.02, 0.04, 0.08, 0.16");
          values ( \
            "0.0438678, 0.0556989, 0.0767188, 0.10868, 0.169206, 0.290376, 0.542563", \
            "0.0439573, 0.0558291, 0.0769134, 0.108909, 0.169432, 0.290512, 0.54262", \
            "0.0443241, 0.0562522, 0.0773332, 0.109399, 0.169911, 0.290832, 0.542737", \
            "0.0471705, 0.0588311, 0.0798819, 0.111456, 0.171527, 0.291876, 0.543091", \
            "0.0569118, 0.0689621, 0.090193, 0.121669, 0.179912, 0.296793, 0.544732", \
            "0.0702762, 0.0824666, 0.103086, 0.134226, 0.19263, 0.309311, 0.552732", \
            "0.0888067, 0.102273, 0.12377, 0.154819, 0.21166, 0.323256, 0.56106" \
          );
        }
      }
      internal_power () {
        related_pin : "BL";
        rise_power (energy_7x7_d1) {
          index_1 ("0.02, 0.05, 0.1, 0.2, 0.4, 0.8, 1.6");
          index_2 ("0.001, 0.004, 0.01, 0.02, 0.04, 0.08, 0.16");
          values ( \
            "0.371767, 0.36897, 0.365763, 0.363246, 0.361335, 0.360226, 0.359899", \
            "0.366691, 0.363907, 0.360742, 0.358294, 0.356477, 0.355382, 0.355047", \
            "0.367353, 0.364575, 0.361418, 0.358959, 0.357138, 0.356206, 0.356066", \
            "0.393059, 0.390174, 0.386624, 0.383503, 0.380811, 0.379227, 0.378792", \
            "0.469633, 0.465844, 0.460701, 0.455585, 0.450413, 0.446141, 0.443549", \
            "0.610575, 0.605418, 0.598332, 0.59091, 0.58224, 0.573562, 0.566794", \
            "0.876239, 0.870222, 0.861054, 0.849853, 0.835181, 0.819274, 0.804564" \
          );
        }
        fall_power (energy_7x7_d1) {
          index_1 ("0.02, 0.05, 0.1, 0.2, 0.4, 0.8, 1.6");
          index_2 ("0.001, 0.004, 0.01, 0.02, 0.04, 0.08, 0.16");
          values ( \
            "0.375207, 0.371701, 0.366675, 0.361765, 0.356828, 0.352709, 0.34962", \
            "0.370064, 0.366493, 0.361279, 0.356028, 0.350596, 0.345917, 0.342625", \
            "0.371323, 0.367653, 0.36214, 0.356288, 0.349852, 0.344176, 0.339943", \
            "0.399649, 0.39553, 0.389136, 0.381885, 0.373149, 0.364668, 0.358079", \
            "0.48788, 0.483042, 0.475016, 0.465507, 0.453013, 0.43924, 0.427224", \
            "0.647903, 0.642175, 0.632758, 0.620753, 0.604057, 0.58343, 0.562657", \
            "0.94453, 0.937805, 0.926606, 0.911757, 0.890296, 0.861586, 0.82795" \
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
