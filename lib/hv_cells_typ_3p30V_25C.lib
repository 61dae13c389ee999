/* hv_cells_typ_3p30V_25C.lib  written by char.characterise from ngspice runs on the extracted cells */
library (hv_cells_typ_3p30V_25C) {
  delay_model : table_lookup;
  capacitive_load_unit (1, pf);
  current_unit : "1uA";
  leakage_power_unit : "1pW";
  pulling_resistance_unit : "1kohm";
  time_unit : "1ns";
  voltage_unit : "1V";
  input_threshold_pct_rise : 50;
  input_threshold_pct_fall : 50;
  output_threshold_pct_rise : 50;
  output_threshold_pct_fall : 50;
  slew_lower_threshold_pct_rise : 20;
  slew_lower_threshold_pct_fall : 20;
  slew_upper_threshold_pct_rise : 80;
  slew_upper_threshold_pct_fall : 80;
  slew_derate_from_library : 1;
  nom_process : 1;
  nom_temperature : 25;
  nom_voltage : 3.3;
  operating_conditions (hv_cells_typ_3p30V_25C) {
    process : 1;
    temperature : 25;
    voltage : 3.3;
  }
  default_operating_conditions : hv_cells_typ_3p30V_25C;
  lu_table_template (delay_7x7) {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.02, 0.05, 0.1, 0.2, 0.5, 1.2, 3");
    index_2 ("0.001, 0.003, 0.008, 0.02, 0.05, 0.1, 0.2");
  }
  power_lut_template (energy_7x7) {
    variable_1 : input_transition_time;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.02, 0.05, 0.1, 0.2, 0.5, 1.2, 3");
    index_2 ("0.001, 0.003, 0.008, 0.02, 0.05, 0.1, 0.2");
  }
  cell (hv_dfrbp_1) {
    area : 68.9472;
    cell_leakage_power : 2.61891;
    leakage_power () {
      value : 1.77589;
      when : "!CLK&!D&!RESET_B&!Q&Q_N";
    }
    leakage_power () {
      value : 2.07451;
      when : "!CLK&!D&RESET_B&!Q&Q_N";
    }
    leakage_power () {
      value : 2.40641;
      when : "!CLK&!D&RESET_B&Q&!Q_N";
    }
    leakage_power () {
      value : 1.89419;
      when : "!CLK&D&!RESET_B&!Q&Q_N";
    }
    leakage_power () {
      value : 2.50757;
      when : "!CLK&D&RESET_B&!Q&Q_N";
    }
    leakage_power () {
      value : 2.83873;
      when : "!CLK&D&RESET_B&Q&!Q_N";
    }
    leakage_power () {
      value : 2.7466;
      when : "CLK&!D&!RESET_B&!Q&Q_N";
    }
    leakage_power () {
      value : 2.94133;
      when : "CLK&!D&RESET_B&!Q&Q_N";
    }
    leakage_power () {
      value : 2.83653;
      when : "CLK&!D&RESET_B&Q&!Q_N";
    }
    leakage_power () {
      value : 2.76036;
      when : "CLK&D&!RESET_B&!Q&Q_N";
    }
    leakage_power () {
      value : 3.11014;
      when : "CLK&D&RESET_B&!Q&Q_N";
    }
    leakage_power () {
      value : 3.53466;
      when : "CLK&D&RESET_B&Q&!Q_N";
    }
    ff (IQ, IQN) {
      clocked_on : "CLK";
      next_state : "D";
      clear : "!RESET_B";
    }
    pin (Q) {
      direction : "output";
      function : "IQ";
      max_capacitance : 0.2;
      timing () {
        related_pin : "CLK";
        timing_sense : non_unate;
        timing_type : rising_edge;
        cell_rise (delay_7x7) {
          index_1 ("0.02, 0.05, 0.1, 0.2, 0.5, 1.2, 3");
          index_2 ("0.001, 0.003, 0.008, 0.02, 0.05, 0.1, 0.2");
          values ( \
            "0.402728, 0.428985, 0.487935, 0.610887, 0.88285, 1.31589, 2.17517", \
            "0.403952, 0.4302, 0.489142, 0.612092, 0.884062, 1.31711, 2.1764", \
            "0.407895, 0.434125, 0.493031, 0.615952, 0.887925, 1.32099, 2.18029", \
            "0.421008, 0.447199, 0.506019, 0.628861, 0.900845, 1.33396, 2.1933", \
            "0.472581, 0.49861, 0.557041, 0.679423, 0.951129, 1.38416, 2.24348", \
            "0.570149, 0.596996, 0.656669, 0.780929, 1.05512, 1.48851, 2.34754", \
            "0.724391, 0.754165, 0.818848, 0.950497, 1.23356, 1.67145, 2.53252" \
          );
        }
        rise_transition (delay_7x7) {
          index_1 ("0.02, 0.05, 0.1, 0.2, 0.5, 1.2, 3");
          index_2 ("0.001, 0.003, 0.008, 0.02, 0.05, 0.1, 0.2");
          values ( \
            "0.140734, 0.166103, 0.2257, 0.353383, 0.642692, 1.1049, 2.01999", \
            "0.140739, 0.166099, 0.225706, 0.353392, 0.642696, 1.1049, 2.02", \
            "0.140744, 0.166117, 0.225723, 0.353404, 0.642699, 1.1049, 2.01999", \
            "0.140756, 0.16614, 0.225783, 0.353462, 0.642719, 1.10491, 2.02", \
            "0.14387, 0.168904, 0.227804, 0.354803, 0.643289, 1.10506, 2.02001", \
            "0.15721, 0.181878, 0.239905, 0.365019, 0.650143, 1.10813, 2.02031", \
            "0.194338, 0.218393, 0.27431, 0.395927, 0.67393, 1.12289, 2.02725" \
          );
        }
        cell_fall (delay_7x7) {
          index_1 ("0.02, 0.05, 0.1, 0.2, 0.5, 1.2, 3");
          index_2 ("0.001, 0.003, 0.008, 0.02, 0.05, 0.1, 0.2");
          values ( \
            "0.397856, 0.420996, 0.475619, 0.599847, 0.899975, 1.3948, 2.38201", \
            "0.400381, 0.423523, 0.478143, 0.602378, 0.902512, 1.39732, 2.38451", \
            "0.406196, 0.429337, 0.483961, 0.608194, 0.908334, 1.40313, 2.39034", \
            "0.421872, 0.445006, 0.499611, 0.623849, 0.924003, 1.41881, 2.40599", \
            "0.470226, 0.493238, 0.547661, 0.671848, 0.972127, 1.46701, 2.45424", \
            "0.55098, 0.573685, 0.62755, 0.751215, 1.05119, 1.54622, 2.53353", \
            "0.662459, 0.684749, 0.737726, 0.860345, 1.16033, 1.65529, 2.64228" \
          );
        }
        fall_transition (delay_7x7) {
          index_1 ("0.02, 0.05, 0.1, 0.2, 0.5, 1.2, 3");
          index_2 ("0.001, 0.003, 0.008, 0.02, 0.05, 0.1, 0.2");
          values ( \
            "0.0952211, 0.120598, 0.186319, 0.347158, 0.751814, 1.42809, 2.78163", \
            "0.0952605, 0.120648, 0.186329, 0.347186, 0.751908, 1.42806, 2.78153", \
            "0.0952629, 0.120664, 0.186348, 0.347164, 0.75191, 1.42817, 2.78125", \
            "0.0952529, 0.120643, 0.186324, 0.347176, 0.75191, 1.42809, 2.78148", \
            "0.0955298, 0.120834, 0.1864, 0.347239, 0.751911, 1.42793, 2.78163", \
            "0.096418, 0.121351, 0.186431, 0.346837, 0.751465, 1.42773, 2.78162", \
            "0.0994358, 0.123559, 0.187184, 0.346582, 0.751215, 1.42728, 2.78069" \
          );
        }
      }
      timing () {
        related_pin : "RESET_B";
        timing_sense : positive_unate;
        timing_type : clear;
        cell_fall (delay_7x7) {
          index_1 ("0.02, 0.05, 0.1, 0.2, 0.5, 1.2, 3");
          index_2 ("0.001, 0.003, 0.008, 0.02, 0.05, 0.1, 0.2");
          values ( \
            "0.30068, 0.328144, 0.388172, 0.518159, 0.82568, 1.32506, 2.31536", \
            "0.309585, 0.337033, 0.397021, 0.526949, 0.83447, 1.33388, 2.32421", \
            "0.325746, 0.353152, 0.412997, 0.542689, 0.850137, 1.34965, 2.34013", \
            "0.359935, 0.38718, 0.446606, 0.575585, 0.882764, 1.38261, 2.37352", \
            "0.462661, 0.489064, 0.54675, 0.673026, 0.978195, 1.47813, 2.46993", \
            "0.646164, 0.673086, 0.730088, 0.852886, 1.15326, 1.65086, 2.6423", \
            "0.983055, 1.00978, 1.06567, 1.18483, 1.47748, 1.96951, 2.95773" \
          );
        }
        fall_transition (delay_7x7) {
          index_1 ("0.02, 0.05, 0.1, 0.2, 0.5, 1.2, 3");
          index_2 ("0.001, 0.003, 0.008, 0.02, 0.05, 0.1, 0.2");
          values ( \
            "0.120971, 0.143405, 0.200229, 0.35102, 0.751205, 1.42585, 2.77935", \
            "0.120962, 0.143392, 0.200261, 0.351022, 0.751229, 1.42587, 2.77932", \
            "0.120942, 0.143417, 0.200318, 0.351087, 0.751229, 1.42608, 2.77925", \
            "0.120859, 0.143463, 0.200557, 0.351239, 0.751269, 1.4261, 2.77919", \
            "0.124999, 0.146811, 0.202717, 0.352061, 0.751369, 1.42611, 2.77923", \
            "0.142437, 0.162213, 0.213412, 0.356225, 0.752313, 1.42623, 2.77909", \
            "0.167558, 0.183769, 0.228778, 0.363773, 0.754406, 1.42712, 2.77972" \
          );
        }
      }
      internal_power () {
        related_pin : "CLK";
        rise_power (energy_7x7) {
          index_1 ("0.02, 0.05, 0.1, 0.2, 0.5, 1.2, 3");
          index_2 ("0.001, 0.003, 0.008, 0.02, 0.05, 0.1, 0.2");
          values ( \
            "0.162255, 0.162222, 0.163428, 0.168495, 0.183559, 0.210005, 0.260195", \
            "0.161093, 0.161056, 0.162256, 0.16732, 0.182388, 0.208837, 0.25903", \
            "0.160469, 0.160422, 0.161603, 0.166647, 0.181714, 0.208174, 0.25837", \
            "0.161562, 0.161495, 0.16263, 0.167623, 0.182695, 0.209187, 0.25942", \
            "0.173009, 0.172754, 0.173499, 0.177959, 0.192628, 0.219014, 0.26923", \
            "0.211415, 0.210714, 0.210608, 0.21379, 0.227106, 0.252697, 0.302567", \
            "0.323182, 0.321592, 0.319737, 0.320404, 0.330304, 0.353407, 0.401669" \
          );
        }
        fall_power (energy_7x7) {
          index_1 ("0.02, 0.05, 0.1, 0.2, 0.5, 1.2, 3");
          index_2 ("0.001, 0.003, 0.008, 0.02, 0.05, 0.1, 0.2");
          values ( \
            "0.129758, 0.130459, 0.131885, 0.133715, 0.135173, 0.135833, 0.136214", \
            "0.128737, 0.129435, 0.130859, 0.13269, 0.134147, 0.134806, 0.135185", \
            "0.128545, 0.129242, 0.130663, 0.132495, 0.133953, 0.13461, 0.134986", \
            "0.130671, 0.131364, 0.132778, 0.134614, 0.136084, 0.136741, 0.137115", \
            "0.144176, 0.1448, 0.146127, 0.147953, 0.149499, 0.1502, 0.150593", \
            "0.18421, 0.184681, 0.185797, 0.187519, 0.189172, 0.189978, 0.19043", \
            "0.295144, 0.295346, 0.29605, 0.297462, 0.299156, 0.300127, 0.300711" \
          );
        }
      }
      internal_power () {
        related_pin : "RESET_B";
        fall_power (energy_7x7) {
          index_1 ("0.02, 0.05, 0.1, 0.2, 0.5, 1.2, 3");
          index_2 ("0.001, 0.003, 0.008, 0.02, 0.05, 0.1, 0.2");
          values ( \
            "0.373395, 0.373603, 0.375114, 0.379028, 0.384638, 0.388149, 0.390449", \
            "0.372369, 0.372553, 0.374015, 0.377883, 0.383486, 0.387017, 0.389334", \
            "0.37293, 0.373075, 0.374428, 0.378124, 0.383671, 0.387262, 0.389651", \
            "0.377371, 0.377428, 0.37852, 0.38177, 0.387143, 0.390911, 0.393541", \
            "0.407745, 0.407286, 0.407293, 0.408926, 0.41313, 0.416938, 0.420054", \
            "0.501626, 0.500521, 0.499231, 0.498346, 0.499663, 0.50222, 0.505174", \
            "0.732811, 0.73229, 0.732108, 0.728379, 0.72529, 0.724687, 0.725752" \
          );
        }
      }
    }
    pin (Q_N) {
      direction : "output";
      function : "IQN";
      max_capacitance : 0.154355;
      timing () {
        related_pin : "CLK";
        timing_sense : non_unate;
        timing_type : rising_edge;
        cell_rise (delay_7x7) {
          index_1 ("0.02, 0.05, 0.1, 0.2, 0.5, 1.2, 3");
          index_2 ("0.001, 0.003, 0.008, 0.02, 0.05, 0.1, 0.2");
          values ( \
            "0.301545, 0.324815, 0.37787, 0.491961, 0.75682, 1.18885, 2.04556", \
            "0.304066, 0.327334, 0.38039, 0.49449, 0.75936, 1.1914, 2.04811", \
            "0.309886, 0.333139, 0.386183, 0.50029, 0.765179, 1.19723, 2.05396", \
            "0.325557, 0.348746, 0.401718, 0.515797, 0.780706, 1.21278, 2.06952", \
            "0.374369, 0.397708, 0.451121, 0.565408, 0.830276, 1.26225, 2.11893", \
            "0.456005, 0.479964, 0.534587, 0.65106, 0.91785, 1.35042, 2.20686", \
            "0.568739, 0.5951, 0.654469, 0.779757, 1.05936, 1.49925, 2.35788" \
          );
        }
        rise_transition (delay_7x7) {
          index_1 ("0.02, 0.05, 0.1, 0.2, 0.5, 1.2, 3");
          index_2 ("0.001, 0.003, 0.008, 0.02, 0.05, 0.1, 0.2");
          values ( \
            "0.14102, 0.164343, 0.217244, 0.331117, 0.597406, 1.03534, 1.90398", \
            "0.141038, 0.164366, 0.217262, 0.331124, 0.597408, 1.03535, 1.90393", \
            "0.141032, 0.164358, 0.217257, 0.33112, 0.597405, 1.03535, 1.90394", \
            "0.141072, 0.164408, 0.217301, 0.331139, 0.597405, 1.03534, 1.90398", \
            "0.146409, 0.169163, 0.22102, 0.333386, 0.597985, 1.03544, 1.90397", \
            "0.160671, 0.182352, 0.232247, 0.342006, 0.603228, 1.03777, 1.90413", \
            "0.195539, 0.216255, 0.264232, 0.371675, 0.628733, 1.05483, 1.91094" \
          );
        }
        cell_fall (delay_7x7) {
          index_1 ("0.02, 0.05, 0.1, 0.2, 0.5, 1.2, 3");
          index_2 ("0.001, 0.003, 0.008, 0.02, 0.05, 0.1, 0.2");
          values ( \
            "0.526848, 0.555012, 0.623893, 0.786332, 1.18769, 1.85409, 3.18583", \
            "0.528076, 0.556239, 0.625118, 0.787557, 1.18892, 1.85532, 3.18706", \
            "0.532021, 0.560187, 0.62906, 0.791505, 1.19285, 1.85926, 3.191", \
            "0.545143, 0.573305, 0.642182, 0.804626, 1.206, 1.8724, 3.20413", \
            "0.596817, 0.624925, 0.693712, 0.856116, 1.25756, 1.924, 3.25575", \
            "0.695311, 0.723282, 0.791764, 0.95392, 1.35542, 2.02195, 3.35373", \
            "0.852437, 0.880267, 0.948186, 1.10956, 1.51077, 2.17736, 3.5092" \
          );
        }
        fall_transition (delay_7x7) {
          index_1 ("0.02, 0.05, 0.1, 0.2, 0.5, 1.2, 3");
          index_2 ("0.001, 0.003, 0.008, 0.02, 0.05, 0.1, 0.2");
          values ( \
            "0.141466, 0.177029, 0.268228, 0.491203, 1.05093, 1.98452, 3.85251", \
            "0.141466, 0.177025, 0.268234, 0.491198, 1.05091, 1.98455, 3.85247", \
            "0.141526, 0.177021, 0.268288, 0.49121, 1.05097, 1.98479, 3.85226", \
            "0.141468, 0.177026, 0.268235, 0.491198, 1.05091, 1.98455, 3.85247", \
            "0.141656, 0.177165, 0.268297, 0.491226, 1.05093, 1.98451, 3.85252", \
            "0.142741, 0.177935, 0.268702, 0.491306, 1.05095, 1.98477, 3.85254", \
            "0.146573, 0.180792, 0.270194, 0.491679, 1.05116, 1.98445, 3.85259" \
          );
        }
      }
      timing () {
        related_pin : "RESET_B";
        timing_sense : negative_unate;
        timing_type : preset;
        cell_rise (delay_7x7) {
          index_1 ("0.02, 0.05, 0.1, 0.2, 0.5, 1.2, 3");
          index_2 ("0.001, 0.003, 0.008, 0.02, 0.05, 0.1, 0.2");
          values ( \
            "0.0875842, 0.106472, 0.152253, 0.258738, 0.519746, 0.951159, 1.8078", \
            "0.0965765, 0.115487, 0.161343, 0.26793, 0.529015, 0.960462, 1.81712", \
            "0.11335, 0.13198, 0.177582, 0.284015, 0.545022, 0.976441, 1.8331", \
            "0.14896, 0.167912, 0.21193, 0.317441, 0.577784, 1.00887, 1.86532", \
            "0.226435, 0.251974, 0.309176, 0.423144, 0.679791, 1.10865, 1.96352", \
            "0.358476, 0.392802, 0.469039, 0.622024, 0.926234, 1.3508, 2.19921", \
            "0.614786, 0.663114, 0.770331, 0.983362, 1.39876, 1.94884, 2.8302" \
          );
        }
        rise_transition (delay_7x7) {
          index_1 ("0.02, 0.05, 0.1, 0.2, 0.5, 1.2, 3");
          index_2 ("0.001, 0.003, 0.008, 0.02, 0.05, 0.1, 0.2");
          values ( \
            "0.113418, 0.139079, 0.197435, 0.320032, 0.597109, 1.03983, 1.9095", \
            "0.113063, 0.138894, 0.197385, 0.320033, 0.597125, 1.03983, 1.90952", \
            "0.11516, 0.139276, 0.197047, 0.319997, 0.597118, 1.03986, 1.90947", \
            "0.132816, 0.153587, 0.203942, 0.319692, 0.597116, 1.03985, 1.90952", \
            "0.20107, 0.220094, 0.261734, 0.355515, 0.600649, 1.03984, 1.90952", \
            "0.317472, 0.340441, 0.390012, 0.48894, 0.700675, 1.07039, 1.90954", \
            "0.533027, 0.565118, 0.632683, 0.760271, 1.01116, 1.37073, 2.05983" \
          );
        }
      }
      internal_power () {
        related_pin : "CLK";
        rise_power (energy_7x7) {
          index_1 ("0.02, 0.05, 0.1, 0.2, 0.5, 1.2, 3");
          index_2 ("0.001, 0.003, 0.008, 0.02, 0.05, 0.1, 0.2");
          values ( \
            "0.129567, 0.130083, 0.131953, 0.137861, 0.154645, 0.183807, 0.2399", \
            "0.128544, 0.129056, 0.130926, 0.136831, 0.153622, 0.182787, 0.238894", \
            "0.128355, 0.12886, 0.130723, 0.136636, 0.15344, 0.182615, 0.238725", \
            "0.13047, 0.130944, 0.132767, 0.138663, 0.155479, 0.184671, 0.240784", \
            "0.143883, 0.144178, 0.145687, 0.151196, 0.167719, 0.196805, 0.252869", \
            "0.183808, 0.183733, 0.184549, 0.189097, 0.204676, 0.233171, 0.288918", \
            "0.294672, 0.294097, 0.29373, 0.296449, 0.309672, 0.33625, 0.390571" \
          );
        }
        fall_power (energy_7x7) {
          index_1 ("0.02, 0.05, 0.1, 0.2, 0.5, 1.2, 3");
          index_2 ("0.001, 0.003, 0.008, 0.02, 0.05, 0.1, 0.2");
          values ( \
            "0.162521, 0.162617, 0.162987, 0.163634, 0.164171, 0.164368, 0.16445", \
            "0.161362, 0.161457, 0.161826, 0.162472, 0.16301, 0.163206, 0.163289", \
            "0.160739, 0.160833, 0.161201, 0.161847, 0.162385, 0.162582, 0.162664", \
            "0.161831, 0.161925, 0.162292, 0.16294, 0.163484, 0.163682, 0.163761", \
            "0.173351, 0.173417, 0.173741, 0.174373, 0.174948, 0.175165, 0.175249", \
            "0.211977, 0.211937, 0.212111, 0.212637, 0.213239, 0.2135, 0.213603", \
            "0.323982, 0.323609, 0.323372, 0.323561, 0.324069, 0.324377, 0.324525" \
          );
        }
      }
      internal_power () {
        related_pin : "RESET_B";
        rise_power (energy_7x7) {
          index_1 ("0.02, 0.05, 0.1, 0.2, 0.5, 1.2, 3");
          index_2 ("0.001, 0.003, 0.008, 0.02, 0.05, 0.1, 0.2");
          values ( \
            "0.149424, 0.149882, 0.151723, 0.157948, 0.175388, 0.204851, 0.26106", \
            "0.148655, 0.149162, 0.151077, 0.15737, 0.17487, 0.204343, 0.260578", \
            "0.148891, 0.14934, 0.151167, 0.157364, 0.174794, 0.20426, 0.260476", \
            "0.1517, 0.151733, 0.15286, 0.158387, 0.175309, 0.204514, 0.260584", \
            "0.167186, 0.166474, 0.165719, 0.167059, 0.179794, 0.20723, 0.262109", \
            "0.210487, 0.209447, 0.20712, 0.204026, 0.205227, 0.221483, 0.270623", \
            "0.308462, 0.310309, 0.31283, 0.313365, 0.304999, 0.302237, 0.318034" \
          );
        }
      }
    }
    pin (CLK) {
      direction : "input";
      clock : true;
      capacitance : 0.00767106;
      rise_capacitance : 0.00767921;
      fall_capacitance : 0.00766291;
      max_transition : 3;
    }
    pin (D) {
      direction : "input";
      capacitance : 0.00329862;
      rise_capacitance : 0.00330148;
      fall_capacitance : 0.00329576;
      max_transition : 3;
    }
    pin (RESET_B) {
      direction : "input";
      capacitance : 0.0113224;
      rise_capacitance : 0.0113213;
      fall_capacitance : 0.0113235;
      max_transition : 3;
    }
  }
  cell (hv_fill_1) {
    area : 1.8144;
    dont_touch : true;
    dont_use : true;
    is_filler_cell : true;
    cell_leakage_power : 0;
  }
  cell (hv_fill_2) {
    area : 3.6288;
    dont_touch : true;
    dont_use : true;
    is_filler_cell : true;
    cell_leakage_power : 0;
  }
  cell (hv_fill_4) {
    area : 7.2576;
    dont_touch : true;
    dont_use : true;
    is_filler_cell : true;
    cell_leakage_power : 0;
  }
  cell (hv_inv_1) {
    area : 5.4432;
    cell_leakage_power : 0.293016;
    leakage_power () {
      value : 0.20515;
      when : "!A";
    }
    leakage_power () {
      value : 0.380883;
      when : "A";
    }
    pin (Y) {
      direction : "output";
      function : "!A";
      max_capacitance : 0.2;
      timing () {
        related_pin : "A";
        timing_sense : negative_unate;
        timing_type : combinational;
        cell_rise (delay_7x7) {
          index_1 ("0.02, 0.05, 0.1, 0.2, 0.5, 1.2, 3");
          index_2 ("0.001, 0.003, 0.008, 0.02, 0.05, 0.1, 0.2");
          values ( \
            "0.0321014, 0.0508484, 0.0953165, 0.199242, 0.457035, 0.885985, 1.74369", \
            "0.0423313, 0.059964, 0.104033, 0.208202, 0.46632, 0.895418, 1.75321", \
            "0.0550658, 0.0773335, 0.120765, 0.224217, 0.482205, 0.911303, 1.76909", \
            "0.0759858, 0.103786, 0.156506, 0.25868, 0.51527, 0.943853, 1.80136", \
            "0.125794, 0.165431, 0.237477, 0.365806, 0.620709, 1.04571, 1.9007", \
            "0.218931, 0.276567, 0.379329, 0.553673, 0.872833, 1.29707, 2.14288", \
            "0.421717, 0.506951, 0.659518, 0.913889, 1.35596, 1.91496, 2.79916" \
          );
        }
        rise_transition (delay_7x7) {
          index_1 ("0.02, 0.05, 0.1, 0.2, 0.5, 1.2, 3");
          index_2 ("0.001, 0.003, 0.008, 0.02, 0.05, 0.1, 0.2");
          values ( \
            "0.0257602, 0.0500843, 0.11102, 0.257126, 0.622878, 1.23182, 2.45089", \
            "0.0294403, 0.0505531, 0.111017, 0.257157, 0.622856, 1.23172, 2.4509", \
            "0.0401793, 0.058928, 0.112465, 0.257217, 0.622771, 1.23199, 2.45063", \
            "0.0542564, 0.0784441, 0.127458, 0.259047, 0.622737, 1.23203, 2.45056", \
            "0.0902122, 0.121377, 0.182785, 0.302731, 0.629053, 1.23216, 2.45017", \
            "0.15564, 0.201639, 0.283029, 0.430428, 0.731669, 1.26493, 2.45088", \
            "0.290623, 0.360928, 0.484441, 0.686289, 1.05761, 1.56759, 2.59398" \
          );
        }
        cell_fall (delay_7x7) {
          index_1 ("0.02, 0.05, 0.1, 0.2, 0.5, 1.2, 3");
          index_2 ("0.001, 0.003, 0.008, 0.02, 0.05, 0.1, 0.2");
          values ( \
            "0.0260459, 0.0398001, 0.0725159, 0.149357, 0.340368, 0.658367, 1.29423", \
            "0.0322776, 0.0470133, 0.0795113, 0.156416, 0.347523, 0.66557, 1.30146", \
            "0.0365059, 0.0565145, 0.092477, 0.168893, 0.359772, 0.677728, 1.31357", \
            "0.0390619, 0.0653384, 0.113177, 0.195459, 0.385223, 0.702631, 1.33813", \
            "0.0328952, 0.0711904, 0.140228, 0.257848, 0.466174, 0.780666, 1.41392", \
            "-0.00351932, 0.0517176, 0.151102, 0.31889, 0.61214, 0.972967, 1.59922", \
            "-0.130934, -0.0503977, 0.0954734, 0.341586, 0.767908, 1.28633, 2.07683" \
          );
        }
        fall_transition (delay_7x7) {
          index_1 ("0.02, 0.05, 0.1, 0.2, 0.5, 1.2, 3");
          index_2 ("0.001, 0.003, 0.008, 0.02, 0.05, 0.1, 0.2");
          values ( \
            "0.0170075, 0.0339278, 0.0762194, 0.177772, 0.431647, 0.854876, 1.70112", \
            "0.0229906, 0.0361788, 0.0761978, 0.177771, 0.431651, 0.854865, 1.70116", \
            "0.0334152, 0.0484519, 0.0816615, 0.177757, 0.43164, 0.854875, 1.70106", \
            "0.0501312, 0.0693239, 0.105645, 0.187372, 0.431651, 0.854865, 1.70116", \
            "0.09036, 0.119095, 0.169093, 0.257651, 0.460007, 0.855784, 1.70111", \
            "0.16406, 0.209069, 0.284223, 0.404896, 0.625515, 0.952821, 1.71519", \
            "0.317613, 0.389773, 0.511003, 0.697878, 1.00414, 1.38841, 2.03416" \
          );
        }
      }
      internal_power () {
        related_pin : "A";
        rise_power (energy_7x7) {
          index_1 ("0.02, 0.05, 0.1, 0.2, 0.5, 1.2, 3");
          index_2 ("0.001, 0.003, 0.008, 0.02, 0.05, 0.1, 0.2");
          values ( \
            "0.0239712, 0.0249496, 0.0259073, 0.0264092, 0.0263967, 0.0259545, 0.0247038", \
            "0.0242926, 0.024586, 0.025282, 0.0259538, 0.0261591, 0.0258291, 0.0246378", \
            "0.0265706, 0.0260621, 0.02581, 0.0259733, 0.0260667, 0.0257565, 0.0245355", \
            "0.0322796, 0.0309091, 0.029171, 0.027754, 0.0268158, 0.0261228, 0.0247137", \
            "0.0514675, 0.0486704, 0.0444048, 0.0390162, 0.0336105, 0.0302247, 0.0270138", \
            "0.0985641, 0.0942902, 0.0867141, 0.0757531, 0.0614493, 0.0501798, 0.0399036", \
            "0.222059, 0.216206, 0.204863, 0.185701, 0.156981, 0.129475, 0.0993036" \
          );
        }
        fall_power (energy_7x7) {
          index_1 ("0.02, 0.05, 0.1, 0.2, 0.5, 1.2, 3");
          index_2 ("0.001, 0.003, 0.008, 0.02, 0.05, 0.1, 0.2");
          values ( \
            "-0.00793674, -0.00712718, -0.00638115, -0.00593991, -0.00572415, -0.00564598, -0.00560608", \
            "-0.00766389, -0.00727707, -0.00666472, -0.006142, -0.00582893, -0.00570491, -0.00563898", \
            "-0.00557262, -0.00588625, -0.00596307, -0.00583497, -0.00570059, -0.00563957, -0.00560651", \
            "8.44626e-05, -0.00116845, -0.00262841, -0.00380187, -0.0046108, -0.00500851, -0.0052606", \
            "0.0193931, 0.0167953, 0.0126074, 0.00755785, 0.00269016, -0.000265008, -0.00241267", \
            "0.0667115, 0.0628528, 0.0556726, 0.044682, 0.0308259, 0.0204042, 0.0114845", \
            "0.19053, 0.185379, 0.175047, 0.156797, 0.127817, 0.10047, 0.0722736" \
          );
        }
      }
    }
    pin (A) {
      direction : "input";
      capacitance : 0.00305918;
      rise_capacitance : 0.00305967;
      fall_capacitance : 0.0030587;
      max_transition : 3;
    }
  }
  cell (hv_nand2_1) {
    area : 9.072;
    cell_leakage_power : 0.289502;
    leakage_power () {
      value : 0.036399;
      when : "!A&!B";
    }
    leakage_power () {
      value : 0.205158;
      when : "!A&B";
    }
    leakage_power () {
      value : 0.155636;
      when : "A&!B";
    }
    leakage_power () {
      value : 0.760815;
      when : "A&B";
    }
    pin (Y) {
      direction : "output";
      function : "!(A&B)";
      max_capacitance : 0.2;
      timing () {
        related_pin : "A";
        timing_sense : negative_unate;
        timing_type : combinational;
        cell_rise (delay_7x7) {
          index_1 ("0.02, 0.05, 0.1, 0.2, 0.5, 1.2, 3");
          index_2 ("0.001, 0.003, 0.008, 0.02, 0.05, 0.1, 0.2");
          values ( \
            "0.0376218, 0.0567782, 0.101488, 0.205464, 0.463268, 0.892288, 1.74981", \
            "0.0468979, 0.0653199, 0.110032, 0.214478, 0.47266, 0.90177, 1.75958", \
            "0.0597691, 0.0820177, 0.125929, 0.23014, 0.488464, 0.917754, 1.77549", \
            "0.0783372, 0.106561, 0.16006, 0.263348, 0.520931, 0.949951, 1.80769", \
            "0.118801, 0.159565, 0.234349, 0.365812, 0.623222, 1.04982, 1.90599", \
            "0.186209, 0.245874, 0.353945, 0.536822, 0.864828, 1.29368, 2.14302", \
            "0.315693, 0.404838, 0.566624, 0.837247, 1.30343, 1.8805, 2.77904" \
          );
        }
        rise_transition (delay_7x7) {
          index_1 ("0.02, 0.05, 0.1, 0.2, 0.5, 1.2, 3");
          index_2 ("0.001, 0.003, 0.008, 0.02, 0.05, 0.1, 0.2");
          values ( \
            "0.0291017, 0.0533869, 0.114305, 0.260529, 0.626042, 1.23505, 2.45384", \
            "0.0311435, 0.0533151, 0.114251, 0.260499, 0.626312, 1.23558, 2.45396", \
            "0.0431425, 0.0608979, 0.115114, 0.260568, 0.626173, 1.23523, 2.45418", \
            "0.0593693, 0.0826114, 0.130122, 0.261883, 0.626256, 1.23549, 2.45369", \
            "0.100852, 0.13183, 0.191526, 0.308005, 0.632699, 1.23574, 2.45438", \
            "0.174979, 0.222643, 0.305688, 0.450187, 0.742635, 1.27066, 2.45463", \
            "0.323076, 0.399109, 0.530815, 0.740226, 1.10595, 1.60084, 2.60944" \
          );
        }
        cell_fall (delay_7x7) {
          index_1 ("0.02, 0.05, 0.1, 0.2, 0.5, 1.2, 3");
          index_2 ("0.001, 0.003, 0.008, 0.02, 0.05, 0.1, 0.2");
          values ( \
            "0.0413402, 0.0628521, 0.113805, 0.233143, 0.529504, 1.02282, 2.00922", \
            "0.0472019, 0.0680663, 0.118987, 0.238672, 0.535356, 1.0288, 2.01526", \
            "0.0551971, 0.0797277, 0.129858, 0.249031, 0.545614, 1.03907, 2.02555", \
            "0.0642669, 0.0949251, 0.15429, 0.272255, 0.567473, 1.06037, 2.04655", \
            "0.0773443, 0.120108, 0.200623, 0.345948, 0.639815, 1.12879, 2.11222", \
            "0.0822427, 0.143137, 0.255914, 0.452227, 0.814688, 1.30412, 2.27686", \
            "0.0528567, 0.142013, 0.306316, 0.587745, 1.08699, 1.72067, 2.74035" \
          );
        }
        fall_transition (delay_7x7) {
          index_1 ("0.02, 0.05, 0.1, 0.2, 0.5, 1.2, 3");
          index_2 ("0.001, 0.003, 0.008, 0.02, 0.05, 0.1, 0.2");
          values ( \
            "0.0335128, 0.0605506, 0.128248, 0.290712, 0.696791, 1.3738, 2.72753", \
            "0.0356431, 0.0605265, 0.128241, 0.2907, 0.696847, 1.3738, 2.72715", \
            "0.0474944, 0.0684408, 0.12935, 0.290722, 0.69685, 1.37361, 2.72745", \
            "0.0631983, 0.0897074, 0.145087, 0.292595, 0.696802, 1.37383, 2.7274", \
            "0.105139, 0.139568, 0.206389, 0.340864, 0.704326, 1.37382, 2.7273", \
            "0.183328, 0.233721, 0.323831, 0.483923, 0.819422, 1.41211, 2.72748", \
            "0.342591, 0.421806, 0.560121, 0.784354, 1.18752, 1.75486, 2.89245" \
          );
        }
      }
      timing () {
        related_pin : "B";
        timing_sense : negative_unate;
        timing_type : combinational;
        cell_rise (delay_7x7) {
          index_1 ("0.02, 0.05, 0.1, 0.2, 0.5, 1.2, 3");
          index_2 ("0.001, 0.003, 0.008, 0.02, 0.05, 0.1, 0.2");
          values ( \
            "0.0452552, 0.0633531, 0.107065, 0.210483, 0.468037, 0.896843, 1.75447", \
            "0.0544887, 0.0724413, 0.116198, 0.219756, 0.47743, 0.90632, 1.76395", \
            "0.0707652, 0.0896518, 0.13279, 0.235983, 0.493476, 0.922345, 1.77996", \
            "0.0949868, 0.119226, 0.168212, 0.27006, 0.526546, 0.9549, 1.81221", \
            "0.150751, 0.184309, 0.251079, 0.37577, 0.630267, 1.05572, 1.91105", \
            "0.25124, 0.299156, 0.392645, 0.56071, 0.877209, 1.30204, 2.14943", \
            "0.46181, 0.532147, 0.668935, 0.910442, 1.34514, 1.90369, 2.79132" \
          );
        }
        rise_transition (delay_7x7) {
          index_1 ("0.02, 0.05, 0.1, 0.2, 0.5, 1.2, 3");
          index_2 ("0.001, 0.003, 0.008, 0.02, 0.05, 0.1, 0.2");
          values ( \
            "0.0408023, 0.0651842, 0.126105, 0.272296, 0.637792, 1.24666, 2.46463", \
            "0.0418639, 0.0651234, 0.126107, 0.272322, 0.637671, 1.24687, 2.4647", \
            "0.0514062, 0.0711265, 0.126758, 0.272316, 0.637732, 1.24684, 2.46479", \
            "0.0706477, 0.0922869, 0.140282, 0.273618, 0.637781, 1.24678, 2.46508", \
            "0.115009, 0.143211, 0.200726, 0.317149, 0.643856, 1.2466, 2.46513", \
            "0.196336, 0.238214, 0.315245, 0.456542, 0.749922, 1.281, 2.46497", \
            "0.360639, 0.428011, 0.548275, 0.745135, 1.10458, 1.60038, 2.61599" \
          );
        }
        cell_fall (delay_7x7) {
          index_1 ("0.02, 0.05, 0.1, 0.2, 0.5, 1.2, 3");
          index_2 ("0.001, 0.003, 0.008, 0.02, 0.05, 0.1, 0.2");
          values ( \
            "0.0462461, 0.0676002, 0.118293, 0.237438, 0.533705, 1.02698, 2.01336", \
            "0.0490812, 0.0702009, 0.121195, 0.240854, 0.537485, 1.03091, 2.01737", \
            "0.052984, 0.0762893, 0.127133, 0.246531, 0.543192, 1.03666, 2.02314", \
            "0.0568905, 0.0845967, 0.141033, 0.260068, 0.555619, 1.04861, 2.03482", \
            "0.0571271, 0.0948893, 0.167623, 0.304012, 0.599338, 1.0888, 2.07241", \
            "0.0336504, 0.086855, 0.187719, 0.365958, 0.70566, 1.19748, 2.17134", \
            "-0.0681484, 0.00892797, 0.155364, 0.409766, 0.864762, 1.45204, 2.46298" \
          );
        }
        fall_transition (delay_7x7) {
          index_1 ("0.02, 0.05, 0.1, 0.2, 0.5, 1.2, 3");
          index_2 ("0.001, 0.003, 0.008, 0.02, 0.05, 0.1, 0.2");
          values ( \
            "0.03354, 0.0605426, 0.128254, 0.290721, 0.696829, 1.37372, 2.72753", \
            "0.0353483, 0.0607829, 0.128256, 0.290723, 0.696842, 1.37366, 2.72749", \
            "0.0448273, 0.0668376, 0.12959, 0.290704, 0.696852, 1.37378, 2.72706", \
            "0.0629119, 0.085244, 0.141531, 0.293019, 0.696799, 1.37383, 2.72742", \
            "0.109295, 0.136268, 0.194828, 0.329819, 0.704338, 1.37381, 2.72748", \
            "0.193008, 0.232042, 0.308112, 0.453356, 0.791845, 1.4057, 2.72744", \
            "0.361059, 0.421626, 0.537254, 0.735924, 1.10806, 1.67277, 2.85517" \
          );
        }
      }
      internal_power () {
        related_pin : "A";
        rise_power (energy_7x7) {
          index_1 ("0.02, 0.05, 0.1, 0.2, 0.5, 1.2, 3");
          index_2 ("0.001, 0.003, 0.008, 0.02, 0.05, 0.1, 0.2");
          values ( \
            "0.0276216, 0.0288865, 0.0299973, 0.0304946, 0.0303798, 0.0298254, 0.0281919", \
            "0.0273151, 0.028111, 0.02924, 0.0300627, 0.0302016, 0.0297891, 0.028215", \
            "0.0287146, 0.0287209, 0.0291885, 0.029835, 0.0300729, 0.0297033, 0.0281853", \
            "0.0332521, 0.0322644, 0.0312648, 0.0307619, 0.0304062, 0.0298848, 0.0282744", \
            "0.0498003, 0.0472639, 0.0434296, 0.0390258, 0.0351087, 0.0326766, 0.0298419", \
            "0.0912483, 0.087281, 0.0800322, 0.0695405, 0.0568095, 0.0476322, 0.0392634", \
            "0.200449, 0.195043, 0.184272, 0.165558, 0.137386, 0.111695, 0.0855063" \
          );
        }
        fall_power (energy_7x7) {
          index_1 ("0.02, 0.05, 0.1, 0.2, 0.5, 1.2, 3");
          index_2 ("0.001, 0.003, 0.008, 0.02, 0.05, 0.1, 0.2");
          values ( \
            "-0.00685163, -0.00590714, -0.00503317, -0.00451592, -0.00426291, -0.00417154, -0.00412484", \
            "-0.00709349, -0.00648474, -0.00560951, -0.00487645, -0.00444058, -0.00426918, -0.0041782", \
            "-0.00553945, -0.00560185, -0.00534521, -0.00487427, -0.00447916, -0.00429829, -0.00419605", \
            "-0.000795695, -0.00175526, -0.00280854, -0.00349764, -0.00382702, -0.00394657, -0.00401234", \
            "0.0160055, 0.0137615, 0.0101369, 0.00581499, 0.00183364, -0.000429573, -0.00198118", \
            "0.0576672, 0.0542279, 0.04778, 0.037912, 0.0255508, 0.0164702, 0.00898745", \
            "0.167139, 0.162474, 0.15306, 0.136394, 0.109987, 0.0851671, 0.0599023" \
          );
        }
      }
      internal_power () {
        related_pin : "B";
        rise_power (energy_7x7) {
          index_1 ("0.02, 0.05, 0.1, 0.2, 0.5, 1.2, 3");
          index_2 ("0.001, 0.003, 0.008, 0.02, 0.05, 0.1, 0.2");
          values ( \
            "0.0361436, 0.0364577, 0.0367221, 0.0368108, 0.0367422, 0.0363132, 0.0339471", \
            "0.0358845, 0.0360941, 0.0363871, 0.0365726, 0.0365937, 0.0361845, 0.0338382", \
            "0.0372778, 0.0370062, 0.036823, 0.0367349, 0.0366366, 0.0361944, 0.0338283", \
            "0.0419595, 0.0408744, 0.0394759, 0.0382519, 0.0373758, 0.0365904, 0.0340296", \
            "0.0594379, 0.0570128, 0.0529043, 0.0478011, 0.0430386, 0.0400257, 0.0359667", \
            "0.103703, 0.100052, 0.0928537, 0.0813965, 0.067122, 0.0566313, 0.0463683", \
            "0.220775, 0.215891, 0.205629, 0.186678, 0.15575, 0.126697, 0.0964392" \
          );
        }
        fall_power (energy_7x7) {
          index_1 ("0.02, 0.05, 0.1, 0.2, 0.5, 1.2, 3");
          index_2 ("0.001, 0.003, 0.008, 0.02, 0.05, 0.1, 0.2");
          values ( \
            "-0.00664436, -0.00578335, -0.0050461, -0.00462852, -0.00442712, -0.00435449, -0.00431743", \
            "-0.00736626, -0.00665835, -0.00574332, -0.00502607, -0.00461439, -0.00445507, -0.00437105", \
            "-0.00620582, -0.00608534, -0.00565845, -0.00510296, -0.004683, -0.00449827, -0.0043955", \
            "-0.00159568, -0.00240047, -0.00323218, -0.00375253, -0.00401624, -0.0041286, -0.00419859", \
            "0.0160887, 0.0138087, 0.010188, 0.00596115, 0.00202974, -0.000287488, -0.001936", \
            "0.0606593, 0.0570593, 0.0502969, 0.0400471, 0.0273929, 0.018059, 0.0102054", \
            "0.178083, 0.173164, 0.163176, 0.145502, 0.117717, 0.0918852, 0.0656" \
          );
        }
      }
    }
    pin (A) {
      direction : "input";
      capacitance : 0.00338724;
      rise_capacitance : 0.00338755;
      fall_capacitance : 0.00338694;
      max_transition : 3;
    }
    pin (B) {
      direction : "input";
      capacitance : 0.00302374;
      rise_capacitance : 0.00302692;
      fall_capacitance : 0.00302055;
      max_transition : 3;
    }
  }
  cell (hv_tap) {
    area : 3.6288;
    dont_touch : true;
    dont_use : true;
    cell_leakage_power : 0;
  }
  cell (hv_tiehi) {
    area : 5.4432;
    cell_leakage_power : 3.93565e-06;
    pin (L_HI) {
      direction : "output";
      function : "1";
    }
  }
  cell (hv_tielo) {
    area : 5.4432;
    cell_leakage_power : -6.34441e-06;
    pin (L_LO) {
      direction : "output";
      function : "0";
    }
  }
  cell (hv_xor2_1) {
    area : 19.9584;
    cell_leakage_power : 0.618661;
    leakage_power () {
      value : 0.705791;
      when : "!A&!B";
    }
    leakage_power () {
      value : 0.714648;
      when : "!A&B";
    }
    leakage_power () {
      value : 0.53332;
      when : "A&!B";
    }
    leakage_power () {
      value : 0.520885;
      when : "A&B";
    }
    pin (X) {
      direction : "output";
      function : "(A^B)";
      max_capacitance : 0.0875094;
      timing () {
        related_pin : "A";
        timing_sense : non_unate;
        timing_type : combinational;
        cell_rise (delay_7x7) {
          index_1 ("0.02, 0.05, 0.1, 0.2, 0.5, 1.2, 3");
          index_2 ("0.001, 0.003, 0.008, 0.02, 0.05, 0.1, 0.2");
          values ( \
            "0.174093, 0.221309, 0.33475, 0.605824, 1.29298, 2.44592, 4.75734", \
            "0.179769, 0.226662, 0.340382, 0.612246, 1.29973, 2.45283, 4.76414", \
            "0.186165, 0.232678, 0.347399, 0.621368, 1.31011, 2.4636, 4.77496", \
            "0.191434, 0.238287, 0.354234, 0.630706, 1.32155, 2.4755, 4.787", \
            "0.198089, 0.253291, 0.375747, 0.648642, 1.33879, 2.49477, 4.80772", \
            "0.322264, 0.394365, 0.535965, 0.82145, 1.49033, 2.62613, 4.92407", \
            "0.591698, 0.695176, 0.892058, 1.24403, 1.95388, 3.05642, 5.29776" \
          );
        }
        rise_transition (delay_7x7) {
          index_1 ("0.02, 0.05, 0.1, 0.2, 0.5, 1.2, 3");
          index_2 ("0.001, 0.003, 0.008, 0.02, 0.05, 0.1, 0.2");
          values ( \
            "0.122237, 0.187302, 0.349238, 0.737121, 1.70636, 3.32061, 6.55033", \
            "0.122271, 0.187305, 0.349235, 0.737118, 1.70626, 3.32067, 6.54984", \
            "0.122378, 0.187337, 0.349246, 0.737099, 1.70611, 3.32061, 6.55025", \
            "0.119352, 0.18628, 0.349283, 0.737042, 1.70623, 3.32059, 6.54999", \
            "0.146626, 0.202097, 0.342858, 0.710563, 1.67537, 3.2911, 6.52397", \
            "0.241841, 0.29875, 0.434352, 0.770759, 1.68769, 3.29085, 6.52366", \
            "0.439797, 0.515595, 0.677027, 1.00735, 1.84492, 3.35273, 6.52408" \
          );
        }
        cell_fall (delay_7x7) {
          index_1 ("0.02, 0.05, 0.1, 0.2, 0.5, 1.2, 3");
          index_2 ("0.001, 0.003, 0.008, 0.02, 0.05, 0.1, 0.2");
          values ( \
            "0.197924, 0.221982, 0.267845, 0.355533, 0.550677, 1.03959, 2.02622", \
            "0.198059, 0.221931, 0.267753, 0.355532, 0.551559, 1.04527, 2.03191", \
            "0.20476, 0.228306, 0.273962, 0.36176, 0.561819, 1.05548, 2.04209", \
            "0.22807, 0.251331, 0.296872, 0.384711, 0.583283, 1.07654, 2.06292", \
            "0.302942, 0.327688, 0.375431, 0.465777, 0.661801, 1.14244, 2.12711", \
            "0.469591, 0.497128, 0.549172, 0.644271, 0.843711, 1.30576, 2.28361", \
            "0.837505, 0.871025, 0.933829, 1.04544, 1.26575, 1.668, 2.71143" \
          );
        }
        fall_transition (delay_7x7) {
          index_1 ("0.02, 0.05, 0.1, 0.2, 0.5, 1.2, 3");
          index_2 ("0.001, 0.003, 0.008, 0.02, 0.05, 0.1, 0.2");
          values ( \
            "0.0515828, 0.0698343, 0.110984, 0.20482, 0.44713, 1.39516, 2.74881", \
            "0.0516411, 0.0699212, 0.111062, 0.204851, 0.718225, 1.39509, 2.74865", \
            "0.0517515, 0.0700676, 0.111155, 0.204868, 0.718209, 1.39524, 2.74898", \
            "0.0529575, 0.0710465, 0.111727, 0.205108, 0.718208, 1.39525, 2.74899", \
            "0.059455, 0.0776027, 0.117907, 0.209632, 0.448621, 1.3952, 2.74887", \
            "0.0739871, 0.0926266, 0.132062, 0.220779, 0.455331, 1.43669, 2.74866", \
            "0.105476, 0.127657, 0.170875, 0.26257, 0.4919, 1.82542, 2.93234" \
          );
        }
      }
      timing () {
        related_pin : "B";
        timing_sense : non_unate;
        timing_type : combinational;
        cell_rise (delay_7x7) {
          index_1 ("0.02, 0.05, 0.1, 0.2, 0.5, 1.2, 3");
          index_2 ("0.001, 0.003, 0.008, 0.02, 0.05, 0.1, 0.2");
          values ( \
            "0.14012, 0.187944, 0.308748, 0.590815, 1.2871, 2.44476, 4.75826", \
            "0.145813, 0.193999, 0.314962, 0.597253, 1.2939, 2.4516, 4.76533", \
            "0.154377, 0.20244, 0.322654, 0.605261, 1.30269, 2.46056, 4.77477", \
            "0.173151, 0.220283, 0.336871, 0.615867, 1.31123, 2.46862, 4.78246", \
            "0.237911, 0.287774, 0.405329, 0.67504, 1.36218, 2.51532, 4.82684", \
            "0.393493, 0.453804, 0.581548, 0.856849, 1.51891, 2.6507, 4.94577", \
            "0.743959, 0.828094, 0.998624, 1.32052, 2.00586, 3.09523, 5.32775" \
          );
        }
        rise_transition (delay_7x7) {
          index_1 ("0.02, 0.05, 0.1, 0.2, 0.5, 1.2, 3");
          index_2 ("0.001, 0.003, 0.008, 0.02, 0.05, 0.1, 0.2");
          values ( \
            "0.122143, 0.18721, 0.317756, 0.70537, 1.67523, 3.29087, 6.52383", \
            "0.122209, 0.187252, 0.317756, 0.705587, 1.67484, 3.28996, 6.52303", \
            "0.122686, 0.18739, 0.317576, 0.705895, 1.67578, 3.29049, 6.52177", \
            "0.130983, 0.192004, 0.349554, 0.737145, 1.70605, 3.32069, 6.55028", \
            "0.169453, 0.226692, 0.370445, 0.741309, 1.70633, 3.32072, 6.55056", \
            "0.258453, 0.315771, 0.454913, 0.795652, 1.71792, 3.32063, 6.55032", \
            "0.454879, 0.529027, 0.684958, 1.01691, 1.86339, 3.37849, 6.55033" \
          );
        }
        cell_fall (delay_7x7) {
          index_1 ("0.02, 0.05, 0.1, 0.2, 0.5, 1.2, 3");
          index_2 ("0.001, 0.003, 0.008, 0.02, 0.05, 0.1, 0.2");
          values ( \
            "0.183232, 0.207041, 0.252868, 0.340801, 0.552304, 1.04601, 2.03266", \
            "0.185906, 0.20963, 0.255499, 0.343546, 0.555875, 1.04959, 2.03623", \
            "0.200506, 0.224062, 0.269856, 0.35792, 0.561558, 1.05525, 2.04188", \
            "0.236998, 0.260371, 0.306098, 0.394199, 0.589792, 1.0669, 2.05335", \
            "0.338899, 0.363629, 0.411357, 0.501362, 0.697279, 1.1042, 2.08917", \
            "0.546596, 0.573549, 0.624009, 0.716684, 0.91558, 1.23518, 2.17894", \
            "1.01776, 1.05022, 1.10999, 1.21423, 1.42282, 1.74514, 2.43096" \
          );
        }
        fall_transition (delay_7x7) {
          index_1 ("0.02, 0.05, 0.1, 0.2, 0.5, 1.2, 3");
          index_2 ("0.001, 0.003, 0.008, 0.02, 0.05, 0.1, 0.2");
          values ( \
            "0.051695, 0.0699263, 0.11094, 0.20465, 0.718258, 1.39527, 2.74903", \
            "0.0516715, 0.0699109, 0.110886, 0.204599, 0.718215, 1.39504, 2.74855", \
            "0.0517298, 0.0699435, 0.110886, 0.204579, 0.718233, 1.3951, 2.74868", \
            "0.0522864, 0.0704539, 0.111199, 0.204715, 0.447053, 1.39523, 2.74893", \
            "0.0604396, 0.0782403, 0.118017, 0.208966, 0.448178, 1.39512, 2.7487", \
            "0.0739356, 0.0915389, 0.129095, 0.217398, 0.454897, 0.869268, 2.74947", \
            "0.104508, 0.124729, 0.163408, 0.247789, 0.473922, 0.879609, 2.89056" \
          );
        }
      }
      internal_power () {
        related_pin : "A";
        rise_power (energy_7x7) {
          index_1 ("0.02, 0.05, 0.1, 0.2, 0.5, 1.2, 3");
          index_2 ("0.001, 0.003, 0.008, 0.02, 0.05, 0.1, 0.2");
          values ( \
            "0.0257502, 0.0257842, 0.0250163, 0.0231802, 0.0213246, 0.019932, 0.0157113", \
            "0.0250559, 0.0250113, 0.024322, 0.0226944, 0.0209055, 0.0195591, 0.0153351", \
            "0.0244256, 0.0242999, 0.0238629, 0.0227525, 0.0212817, 0.0200079, 0.0158169", \
            "0.0253397, 0.0252651, 0.0251179, 0.0245988, 0.0236181, 0.0224796, 0.0183414", \
            "0.0586321, 0.0570728, 0.0549014, 0.052832, 0.051348, 0.0504141, 0.0477081", \
            "0.0907134, 0.0875133, 0.0819644, 0.0742388, 0.065472, 0.0595188, 0.0532653", \
            "0.177575, 0.172808, 0.16343, 0.148153, 0.125882, 0.106158, 0.085932" \
          );
        }
        fall_power (energy_7x7) {
          index_1 ("0.02, 0.05, 0.1, 0.2, 0.5, 1.2, 3");
          index_2 ("0.001, 0.003, 0.008, 0.02, 0.05, 0.1, 0.2");
          values ( \
            "0.0817723, 0.0812404, 0.0804345, 0.079367, 0.0783912, -0.00954621, -0.00954052", \
            "0.0800633, 0.0794557, 0.0786238, 0.0775972, -0.0102691, -0.0102537, -0.0102435", \
            "0.0796056, 0.0789017, 0.0780466, 0.0770764, -0.0104856, -0.0104998, -0.0105054", \
            "0.0821881, 0.0813483, 0.0804464, 0.0795198, -0.0101767, -0.0103989, -0.0105295", \
            "0.0960603, 0.0950093, 0.0939246, 0.0929531, 0.0920007, -0.00840833, -0.0094399", \
            "0.133733, 0.132169, 0.130331, 0.128805, 0.127465, 0.00163157, -0.00314314", \
            "0.235907, 0.233547, 0.230106, 0.22674, 0.224033, 0.0453816, 0.027522" \
          );
        }
      }
      internal_power () {
        related_pin : "B";
        rise_power (energy_7x7) {
          index_1 ("0.02, 0.05, 0.1, 0.2, 0.5, 1.2, 3");
          index_2 ("0.001, 0.003, 0.008, 0.02, 0.05, 0.1, 0.2");
          values ( \
            "0.0545229, 0.0547219, 0.0132138, 0.014021, 0.0140877, 0.0135993, 0.0108768", \
            "0.0538471, 0.0541292, 0.0129413, 0.0138055, 0.0139458, 0.0134805, 0.0107844", \
            "0.0534237, 0.0536606, 0.0129957, 0.0139379, 0.0142098, 0.0138897, 0.0112431", \
            "0.0543444, 0.0542286, 0.0541965, 0.0542672, 0.0543972, 0.0540441, 0.0504933", \
            "0.0648852, 0.0634059, 0.0611473, 0.058674, 0.0567072, 0.0553311, 0.0512622", \
            "0.0984783, 0.0955366, 0.089956, 0.0816898, 0.0721281, 0.0654159, 0.0574728", \
            "0.189952, 0.18575, 0.176983, 0.161254, 0.137237, 0.11546, 0.0922878" \
          );
        }
        fall_power (energy_7x7) {
          index_1 ("0.02, 0.05, 0.1, 0.2, 0.5, 1.2, 3");
          index_2 ("0.001, 0.003, 0.008, 0.02, 0.05, 0.1, 0.2");
          values ( \
            "0.0761706, 0.0755776, 0.0748757, 0.0741352, -0.00592008, -0.00591513, -0.00591058", \
            "0.0746658, 0.0740596, 0.0734105, 0.0727666, -0.00622678, -0.00620916, -0.00619784", \
            "0.074939, 0.0742952, 0.0736606, 0.0730663, -0.00630318, -0.00630084, -0.00629773", \
            "0.0777014, 0.0769728, 0.0763085, 0.0757439, 0.0752476, -0.00610201, -0.00621843", \
            "0.0900071, 0.0889185, 0.0878529, 0.0870365, 0.0863449, -0.0038792, -0.0049384", \
            "0.120691, 0.119041, 0.117181, 0.115737, 0.114631, 0.114, 0.00204166", \
            "0.203603, 0.201085, 0.197565, 0.194344, 0.191865, 0.190494, 0.0354506" \
          );
        }
      }
    }
    pin (A) {
      direction : "input";
      capacitance : 0.0056267;
      rise_capacitance : 0.00562648;
      fall_capacitance : 0.00562691;
      max_transition : 3;
    }
    pin (B) {
      direction : "input";
      capacitance : 0.00591685;
      rise_capacitance : 0.00592179;
      fall_capacitance : 0.00591191;
      max_transition : 3;
    }
  }
}
