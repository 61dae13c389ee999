/* hv_cells_slow_3p00V_125C.lib  written by char.characterise from ngspice runs on the extracted cells */
library (hv_cells_slow_3p00V_125C) {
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
  nom_temperature : 125;
  nom_voltage : 3;
  operating_conditions (hv_cells_slow_3p00V_125C) {
    process : 1;
    temperature : 125;
    voltage : 3;
  }
  default_operating_conditions : hv_cells_slow_3p00V_125C;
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
    cell_leakage_power : 348.65;
    leakage_power () {
      value : 237.481;
      when : "!CLK&!D&!RESET_B&!Q&Q_N";
    }
    leakage_power () {
      value : 259.569;
      when : "!CLK&!D&RESET_B&!Q&Q_N";
    }
    leakage_power () {
      value : 310.65;
      when : "!CLK&!D&RESET_B&Q&!Q_N";
    }
    leakage_power () {
      value : 246.242;
      when : "!CLK&D&!RESET_B&!Q&Q_N";
    }
    leakage_power () {
      value : 316.575;
      when : "!CLK&D&RESET_B&!Q&Q_N";
    }
    leakage_power () {
      value : 367.656;
      when : "!CLK&D&RESET_B&Q&!Q_N";
    }
    leakage_power () {
      value : 384.687;
      when : "CLK&!D&!RESET_B&!Q&Q_N";
    }
    leakage_power () {
      value : 399.564;
      when : "CLK&!D&RESET_B&!Q&Q_N";
    }
    leakage_power () {
      value : 367.752;
      when : "CLK&!D&RESET_B&Q&!Q_N";
    }
    leakage_power () {
      value : 386.298;
      when : "CLK&D&!RESET_B&!Q&Q_N";
    }
    leakage_power () {
      value : 411.282;
      when : "CLK&D&RESET_B&!Q&Q_N";
    }
    leakage_power () {
      value : 496.05;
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
      max_capacitance : 0.136965;
      timing () {
        related_pin : "CLK";
        timing_sense : non_unate;
        timing_type : rising_edge;
        cell_rise (delay_7x7) {
          index_1 ("0.02, 0.05, 0.1, 0.2, 0.5, 1.2, 3");
          index_2 ("0.001, 0.003, 0.008, 0.02, 0.05, 0.1, 0.2");
          values ( \
            "0.623775, 0.665985, 0.760054, 0.954537, 1.38351, 2.0665, 3.42175", \
            "0.626399, 0.668605, 0.76268, 0.957174, 1.38616, 2.06915, 3.42441", \
            "0.630845, 0.67304, 0.76709, 0.961572, 1.39056, 2.07357, 3.42884", \
            "0.643799, 0.685956, 0.779936, 0.97436, 1.40336, 2.0864, 3.44169", \
            "0.698822, 0.740786, 0.834392, 1.02847, 1.45744, 2.14058, 3.49599", \
            "0.830412, 0.873032, 0.967796, 1.16347, 1.59292, 2.27592, 3.63122", \
            "1.07603, 1.12134, 1.22055, 1.42279, 1.85923, 2.54571, 3.90117" \
          );
        }
        rise_transition (delay_7x7) {
          index_1 ("0.02, 0.05, 0.1, 0.2, 0.5, 1.2, 3");
          index_2 ("0.001, 0.003, 0.008, 0.02, 0.05, 0.1, 0.2");
          values ( \
            "0.218319, 0.258776, 0.354419, 0.56028, 1.02696, 1.77209, 3.24441", \
            "0.218317, 0.258767, 0.354436, 0.560283, 1.02694, 1.77209, 3.24441", \
            "0.218324, 0.258792, 0.35443, 0.560296, 1.02696, 1.7721, 3.24449", \
            "0.218312, 0.258812, 0.35448, 0.560331, 1.02697, 1.77207, 3.24437", \
            "0.218536, 0.259143, 0.354903, 0.560699, 1.02712, 1.7721, 3.24438", \
            "0.231253, 0.27157, 0.366265, 0.568989, 1.03044, 1.77302, 3.24451", \
            "0.267189, 0.306647, 0.398875, 0.596822, 1.04954, 1.78367, 3.24811" \
          );
        }
        cell_fall (delay_7x7) {
          index_1 ("0.02, 0.05, 0.1, 0.2, 0.5, 1.2, 3");
          index_2 ("0.001, 0.003, 0.008, 0.02, 0.05, 0.1, 0.2");
          values ( \
            "0.619411, 0.655439, 0.74015, 0.93186, 1.39385, 2.15494, 3.67325", \
            "0.623542, 0.659579, 0.744289, 0.93601, 1.398, 2.15909, 3.6774", \
            "0.630225, 0.66626, 0.750966, 0.942693, 1.40469, 2.16578, 3.68403", \
            "0.646658, 0.682693, 0.767402, 0.959134, 1.42113, 2.18221, 3.70051", \
            "0.705733, 0.74169, 0.826301, 1.01802, 1.4801, 2.24122, 3.75951", \
            "0.821309, 0.856972, 0.941026, 1.13227, 1.59467, 2.35597, 3.87434", \
            "1.02116, 1.0563, 1.1394, 1.32993, 1.79211, 2.55294, 4.07155" \
          );
        }
        fall_transition (delay_7x7) {
          index_1 ("0.02, 0.05, 0.1, 0.2, 0.5, 1.2, 3");
          index_2 ("0.001, 0.003, 0.008, 0.02, 0.05, 0.1, 0.2");
          values ( \
            "0.148942, 0.188803, 0.291269, 0.541533, 1.17053, 2.22178, 4.32634", \
            "0.148892, 0.188796, 0.291243, 0.541526, 1.17047, 2.2219, 4.32653", \
            "0.14894, 0.188794, 0.291335, 0.541523, 1.17064, 2.22198, 4.32671", \
            "0.14889, 0.188792, 0.29124, 0.541523, 1.17047, 2.2219, 4.32652", \
            "0.148989, 0.188828, 0.291264, 0.541525, 1.17053, 2.2218, 4.32637", \
            "0.149614, 0.189127, 0.290983, 0.54121, 1.1707, 2.22177, 4.32634", \
            "0.15196, 0.19058, 0.291458, 0.540701, 1.16954, 2.22092, 4.32624" \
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
            "0.471251, 0.514268, 0.607963, 0.809485, 1.28327, 2.05119, 3.57404", \
            "0.47968, 0.52269, 0.616372, 0.817884, 1.29168, 2.05962, 3.58249", \
            "0.495065, 0.538039, 0.631633, 0.833018, 1.3068, 2.07481, 3.59776", \
            "0.527666, 0.570536, 0.663807, 0.864658, 1.33832, 2.1066, 3.62985", \
            "0.628987, 0.671146, 0.762965, 0.961666, 1.43443, 2.20359, 3.72811", \
            "0.833529, 0.875576, 0.965496, 1.15964, 1.62765, 2.39595, 3.9215", \
            "1.19048, 1.23306, 1.32174, 1.51057, 1.97041, 2.73434, 4.25819" \
          );
        }
        fall_transition (delay_7x7) {
          index_1 ("0.02, 0.05, 0.1, 0.2, 0.5, 1.2, 3");
          index_2 ("0.001, 0.003, 0.008, 0.02, 0.05, 0.1, 0.2");
          values ( \
            "0.189062, 0.224203, 0.312939, 0.547943, 1.16943, 2.21797, 4.3221", \
            "0.189083, 0.224208, 0.312975, 0.54794, 1.1694, 2.21803, 4.32219", \
            "0.189075, 0.224133, 0.31308, 0.548052, 1.16948, 2.2182, 4.32249", \
            "0.189013, 0.22424, 0.313168, 0.548093, 1.16942, 2.21803, 4.32219", \
            "0.189583, 0.225218, 0.314456, 0.548739, 1.16957, 2.21791, 4.32197", \
            "0.20734, 0.240051, 0.323968, 0.552, 1.16997, 2.21821, 4.32238", \
            "0.239754, 0.268166, 0.343628, 0.560417, 1.17289, 2.21918, 4.32248" \
          );
        }
      }
      internal_power () {
        related_pin : "CLK";
        rise_power (energy_7x7) {
          index_1 ("0.02, 0.05, 0.1, 0.2, 0.5, 1.2, 3");
          index_2 ("0.001, 0.003, 0.008, 0.02, 0.05, 0.1, 0.2");
          values ( \
            "0.131371, 0.131401, 0.132391, 0.136288, 0.147637, 0.167479, 0.204808", \
            "0.130598, 0.130627, 0.131618, 0.135511, 0.14686, 0.166708, 0.204043", \
            "0.12983, 0.129855, 0.130837, 0.134728, 0.14608, 0.165925, 0.203254", \
            "0.129474, 0.129488, 0.130451, 0.134323, 0.145675, 0.165535, 0.202882", \
            "0.132406, 0.13237, 0.133219, 0.13696, 0.148273, 0.16816, 0.205549", \
            "0.147675, 0.147393, 0.14778, 0.15084, 0.161553, 0.181233, 0.218556", \
            "0.19661, 0.195815, 0.195253, 0.19692, 0.20598, 0.224715, 0.261453" \
          );
        }
        fall_power (energy_7x7) {
          index_1 ("0.02, 0.05, 0.1, 0.2, 0.5, 1.2, 3");
          index_2 ("0.001, 0.003, 0.008, 0.02, 0.05, 0.1, 0.2");
          values ( \
            "0.104447, 0.105081, 0.106313, 0.107843, 0.109045, 0.109594, 0.109914", \
            "0.103715, 0.104348, 0.105581, 0.107112, 0.108314, 0.108861, 0.10918", \
            "0.103113, 0.103744, 0.104976, 0.106507, 0.107708, 0.108254, 0.108571", \
            "0.103203, 0.103833, 0.105062, 0.106595, 0.107798, 0.108342, 0.108657", \
            "0.107611, 0.108222, 0.109428, 0.110969, 0.112203, 0.112758, 0.113075", \
            "0.124131, 0.124664, 0.125774, 0.127304, 0.128626, 0.129238, 0.129584", \
            "0.173608, 0.173982, 0.174873, 0.176295, 0.177731, 0.178467, 0.178894" \
          );
        }
      }
      internal_power () {
        related_pin : "RESET_B";
        fall_power (energy_7x7) {
          index_1 ("0.02, 0.05, 0.1, 0.2, 0.5, 1.2, 3");
          index_2 ("0.001, 0.003, 0.008, 0.02, 0.05, 0.1, 0.2");
          values ( \
            "0.299785, 0.300063, 0.301458, 0.304827, 0.309465, 0.312339, 0.314208", \
            "0.298727, 0.298996, 0.300381, 0.303744, 0.308391, 0.311271, 0.313146", \
            "0.298348, 0.298597, 0.299936, 0.303246, 0.307881, 0.310779, 0.312678", \
            "0.299198, 0.299405, 0.300621, 0.303738, 0.308319, 0.311298, 0.31329", \
            "0.307805, 0.307802, 0.308522, 0.310913, 0.315185, 0.318419, 0.320792", \
            "0.34595, 0.34538, 0.344999, 0.34574, 0.348569, 0.351548, 0.354227", \
            "0.454663, 0.453808, 0.452755, 0.451477, 0.451606, 0.45313, 0.455359" \
          );
        }
      }
    }
    pin (Q_N) {
      direction : "output";
      function : "IQN";
      max_capacitance : 0.0943337;
      timing () {
        related_pin : "CLK";
        timing_sense : non_unate;
        timing_type : rising_edge;
        cell_rise (delay_7x7) {
          index_1 ("0.02, 0.05, 0.1, 0.2, 0.5, 1.2, 3");
          index_2 ("0.001, 0.003, 0.008, 0.02, 0.05, 0.1, 0.2");
          values ( \
            "0.466684, 0.503671, 0.587604, 0.767486, 1.18466, 1.8655, 3.22049", \
            "0.470805, 0.507795, 0.591739, 0.771638, 1.18883, 1.86967, 3.22466", \
            "0.477476, 0.51446, 0.598402, 0.778314, 1.19552, 1.87637, 3.23137", \
            "0.49391, 0.530867, 0.61479, 0.794718, 1.21197, 1.89285, 3.24787", \
            "0.553111, 0.589836, 0.673475, 0.853228, 1.27042, 1.95128, 3.3063", \
            "0.669535, 0.707165, 0.792521, 0.974732, 1.39331, 2.07406, 3.42894", \
            "0.870576, 0.910949, 1.00171, 1.19188, 1.61788, 2.30132, 3.65684" \
          );
        }
        rise_transition (delay_7x7) {
          index_1 ("0.02, 0.05, 0.1, 0.2, 0.5, 1.2, 3");
          index_2 ("0.001, 0.003, 0.008, 0.02, 0.05, 0.1, 0.2");
          values ( \
            "0.218134, 0.255935, 0.341393, 0.524937, 0.955205, 1.66207, 3.06358", \
            "0.218174, 0.255977, 0.341426, 0.524961, 0.955225, 1.66202, 3.06321", \
            "0.2182, 0.256001, 0.34145, 0.524966, 0.955233, 1.66202, 3.06322", \
            "0.21817, 0.255987, 0.341438, 0.524949, 0.955222, 1.66206, 3.06321", \
            "0.21972, 0.257245, 0.342304, 0.52541, 0.95533, 1.66208, 3.06359", \
            "0.23427, 0.270651, 0.353543, 0.533559, 0.958931, 1.66263, 3.06323", \
            "0.271303, 0.305918, 0.385176, 0.559393, 0.97485, 1.67083, 3.06597" \
          );
        }
        cell_fall (delay_7x7) {
          index_1 ("0.02, 0.05, 0.1, 0.2, 0.5, 1.2, 3");
          index_2 ("0.001, 0.003, 0.008, 0.02, 0.05, 0.1, 0.2");
          values ( \
            "0.82429, 0.869494, 0.979874, 1.23951, 1.88017, 2.94358, 5.06859", \
            "0.826919, 0.872128, 0.9825, 1.24214, 1.88279, 2.9462, 5.07121", \
            "0.83137, 0.876569, 0.986946, 1.24658, 1.88724, 2.95065, 5.07566", \
            "0.844328, 0.889541, 0.999915, 1.25955, 1.90022, 2.96363, 5.08863", \
            "0.89944, 0.944651, 1.05501, 1.31466, 1.95538, 3.0188, 5.14379", \
            "1.032, 1.07706, 1.18721, 1.44679, 2.08767, 3.15119, 5.27622", \
            "1.2805, 1.32524, 1.43465, 1.69365, 2.33465, 3.39843, 5.52351" \
          );
        }
        fall_transition (delay_7x7) {
          index_1 ("0.02, 0.05, 0.1, 0.2, 0.5, 1.2, 3");
          index_2 ("0.001, 0.003, 0.008, 0.02, 0.05, 0.1, 0.2");
          values ( \
            "0.222725, 0.279917, 0.426089, 0.782506, 1.67687, 3.16875, 6.15362", \
            "0.222719, 0.279917, 0.426098, 0.782506, 1.67687, 3.1688, 6.15359", \
            "0.222724, 0.279918, 0.426092, 0.782507, 1.67687, 3.16877, 6.15361", \
            "0.222724, 0.279932, 0.426113, 0.782509, 1.67688, 3.16858, 6.15371", \
            "0.222697, 0.279855, 0.426122, 0.782489, 1.67688, 3.16857, 6.15371", \
            "0.223558, 0.280526, 0.426502, 0.782717, 1.67692, 3.16892, 6.15348", \
            "0.226268, 0.28245, 0.427365, 0.783015, 1.67697, 3.1691, 6.15341" \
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
            "0.132416, 0.161872, 0.23361, 0.400968, 0.811788, 1.4916, 2.84633", \
            "0.140793, 0.170355, 0.242256, 0.409761, 0.820678, 1.50053, 2.85528", \
            "0.156451, 0.185956, 0.257863, 0.42544, 0.836427, 1.51631, 2.87108", \
            "0.190475, 0.219298, 0.290616, 0.457834, 0.868604, 1.54839, 2.90312", \
            "0.278175, 0.314419, 0.393781, 0.55888, 0.967604, 1.64623, 3.00018", \
            "0.41431, 0.462642, 0.569865, 0.784207, 1.20658, 1.88056, 3.23058", \
            "0.659969, 0.727101, 0.87561, 1.17067, 1.74936, 2.50211, 3.83974" \
          );
        }
        rise_transition (delay_7x7) {
          index_1 ("0.02, 0.05, 0.1, 0.2, 0.5, 1.2, 3");
          index_2 ("0.001, 0.003, 0.008, 0.02, 0.05, 0.1, 0.2");
          values ( \
            "0.175258, 0.216339, 0.310264, 0.507524, 0.954718, 1.66906, 3.0724", \
            "0.17512, 0.216275, 0.310269, 0.507534, 0.954754, 1.66904, 3.07188", \
            "0.174188, 0.215788, 0.310109, 0.507523, 0.954755, 1.66904, 3.07189", \
            "0.184354, 0.221277, 0.31002, 0.507389, 0.954746, 1.66902, 3.07204", \
            "0.251647, 0.280401, 0.352253, 0.520798, 0.954689, 1.66901, 3.07241", \
            "0.384933, 0.419231, 0.494128, 0.645149, 1.00469, 1.6696, 3.07199", \
            "0.629695, 0.674195, 0.769168, 0.953874, 1.32995, 1.8861, 3.10738" \
          );
        }
      }
      internal_power () {
        related_pin : "CLK";
        rise_power (energy_7x7) {
          index_1 ("0.02, 0.05, 0.1, 0.2, 0.5, 1.2, 3");
          index_2 ("0.001, 0.003, 0.008, 0.02, 0.05, 0.1, 0.2");
          values ( \
            "0.104219, 0.104577, 0.105926, 0.110208, 0.122575, 0.144136, 0.185479", \
            "0.103486, 0.103843, 0.10519, 0.109475, 0.121843, 0.143407, 0.184753", \
            "0.102884, 0.103237, 0.104584, 0.108866, 0.12124, 0.142807, 0.184156", \
            "0.102975, 0.103321, 0.104663, 0.108953, 0.121345, 0.142921, 0.184279", \
            "0.107352, 0.107621, 0.108843, 0.113031, 0.125371, 0.146938, 0.18829", \
            "0.123789, 0.123879, 0.124775, 0.128584, 0.140536, 0.161941, 0.20323", \
            "0.173196, 0.172949, 0.17318, 0.175965, 0.186759, 0.207492, 0.248322" \
          );
        }
        fall_power (energy_7x7) {
          index_1 ("0.02, 0.05, 0.1, 0.2, 0.5, 1.2, 3");
          index_2 ("0.001, 0.003, 0.008, 0.02, 0.05, 0.1, 0.2");
          values ( \
            "0.131575, 0.131712, 0.132094, 0.132677, 0.133145, 0.13332, 0.133365", \
            "0.130803, 0.13094, 0.131321, 0.131905, 0.132373, 0.132549, 0.132594", \
            "0.130036, 0.130172, 0.130552, 0.131136, 0.131604, 0.131779, 0.131824", \
            "0.129686, 0.129821, 0.130201, 0.130784, 0.131253, 0.131428, 0.131473", \
            "0.13263, 0.132764, 0.13314, 0.133727, 0.134207, 0.134385, 0.13443", \
            "0.148039, 0.148123, 0.148432, 0.148989, 0.149505, 0.149708, 0.149766", \
            "0.197161, 0.197102, 0.197227, 0.197659, 0.198193, 0.19845, 0.198546" \
          );
        }
      }
      internal_power () {
        related_pin : "RESET_B";
        rise_power (energy_7x7) {
          index_1 ("0.02, 0.05, 0.1, 0.2, 0.5, 1.2, 3");
          index_2 ("0.001, 0.003, 0.008, 0.02, 0.05, 0.1, 0.2");
          values ( \
            "0.120384, 0.12059, 0.121763, 0.126145, 0.138886, 0.160621, 0.202015", \
            "0.119521, 0.119773, 0.121007, 0.125446, 0.13822, 0.15997, 0.201379", \
            "0.11919, 0.119464, 0.120726, 0.125188, 0.137986, 0.159748, 0.201163", \
            "0.119586, 0.119801, 0.120958, 0.12529, 0.137986, 0.159706, 0.201094", \
            "0.124619, 0.124407, 0.124535, 0.127444, 0.139144, 0.160357, 0.201424", \
            "0.142653, 0.141901, 0.140731, 0.14038, 0.146026, 0.164497, 0.203857", \
            "0.19174, 0.191845, 0.190466, 0.187158, 0.184449, 0.189099, 0.217593" \
          );
        }
      }
    }
    pin (CLK) {
      direction : "input";
      clock : true;
      capacitance : 0.00744175;
      rise_capacitance : 0.00744743;
      fall_capacitance : 0.00743607;
      max_transition : 3;
    }
    pin (D) {
      direction : "input";
      capacitance : 0.00318065;
      rise_capacitance : 0.00318261;
      fall_capacitance : 0.0031787;
      max_transition : 3;
    }
    pin (RESET_B) {
      direction : "input";
      capacitance : 0.0109826;
      rise_capacitance : 0.0109822;
      fall_capacitance : 0.010983;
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
    cell_leakage_power : 34.8886;
    leakage_power () {
      value : 15.6857;
      when : "!A";
    }
    leakage_power () {
      value : 54.0915;
      when : "A";
    }
    pin (Y) {
      direction : "output";
      function : "!A";
      max_capacitance : 0.14656;
      timing () {
        related_pin : "A";
        timing_sense : negative_unate;
        timing_type : combinational;
        cell_rise (delay_7x7) {
          index_1 ("0.02, 0.05, 0.1, 0.2, 0.5, 1.2, 3");
          index_2 ("0.001, 0.003, 0.008, 0.02, 0.05, 0.1, 0.2");
          values ( \
            "0.0478925, 0.0773383, 0.146855, 0.310204, 0.716499, 1.39304, 2.74578", \
            "0.0563557, 0.0852072, 0.155041, 0.319025, 0.725791, 1.40242, 2.75518", \
            "0.0719332, 0.101429, 0.170414, 0.334385, 0.741436, 1.4182, 2.77118", \
            "0.093359, 0.132009, 0.204233, 0.366895, 0.773492, 1.45023, 2.80312", \
            "0.142478, 0.195665, 0.295222, 0.471166, 0.873899, 1.5488, 2.90063", \
            "0.228866, 0.304541, 0.441909, 0.682042, 1.12058, 1.7884, 3.13421", \
            "0.403407, 0.514831, 0.715249, 1.0545, 1.66179, 2.42957, 3.7596" \
          );
        }
        rise_transition (delay_7x7) {
          index_1 ("0.02, 0.05, 0.1, 0.2, 0.5, 1.2, 3");
          index_2 ("0.001, 0.003, 0.008, 0.02, 0.05, 0.1, 0.2");
          values ( \
            "0.0416264, 0.0803044, 0.177294, 0.410115, 0.991632, 1.96219, 3.90136", \
            "0.0420785, 0.0803177, 0.17727, 0.409967, 0.991976, 1.96159, 3.90229", \
            "0.0524155, 0.0841404, 0.177246, 0.410037, 0.992174, 1.9613, 3.90248", \
            "0.0709943, 0.10404, 0.184856, 0.409983, 0.992008, 1.96154, 3.90233", \
            "0.11033, 0.15405, 0.242761, 0.4347, 0.99165, 1.96218, 3.90137", \
            "0.183799, 0.243568, 0.355366, 0.568545, 1.05139, 1.96415, 3.90106", \
            "0.331398, 0.421745, 0.582031, 0.856208, 1.39306, 2.18144, 3.93952" \
          );
        }
        cell_fall (delay_7x7) {
          index_1 ("0.02, 0.05, 0.1, 0.2, 0.5, 1.2, 3");
          index_2 ("0.001, 0.003, 0.008, 0.02, 0.05, 0.1, 0.2");
          values ( \
            "0.0363247, 0.0558808, 0.102488, 0.212375, 0.485946, 0.941525, 1.85257", \
            "0.0444391, 0.0637675, 0.110566, 0.220753, 0.49451, 0.950165, 1.86126", \
            "0.0540884, 0.0782799, 0.125035, 0.235147, 0.508957, 0.964648, 1.87575", \
            "0.0635842, 0.0965495, 0.155139, 0.265088, 0.538411, 0.993913, 1.9049", \
            "0.0732547, 0.12196, 0.209172, 0.354943, 0.629921, 1.08372, 1.99356", \
            "0.0662854, 0.137276, 0.264375, 0.476748, 0.841346, 1.30072, 2.20559", \
            "0.00141372, 0.10687, 0.295905, 0.611553, 1.15177, 1.80007, 2.77025" \
          );
        }
        fall_transition (delay_7x7) {
          index_1 ("0.02, 0.05, 0.1, 0.2, 0.5, 1.2, 3");
          index_2 ("0.001, 0.003, 0.008, 0.02, 0.05, 0.1, 0.2");
          values ( \
            "0.0255683, 0.0502119, 0.112056, 0.260589, 0.631971, 1.25109, 2.48906", \
            "0.0277294, 0.0501192, 0.112066, 0.260606, 0.631985, 1.251, 2.48883", \
            "0.039778, 0.0582528, 0.112989, 0.260586, 0.631975, 1.25109, 2.48906", \
            "0.0585541, 0.0824878, 0.12952, 0.262156, 0.631945, 1.25106, 2.48901", \
            "0.102633, 0.137626, 0.200539, 0.314271, 0.638786, 1.25101, 2.48885", \
            "0.18195, 0.235944, 0.327767, 0.479711, 0.764631, 1.28918, 2.48904", \
            "0.342037, 0.429784, 0.575642, 0.802958, 1.18821, 1.67421, 2.66046" \
          );
        }
      }
      internal_power () {
        related_pin : "A";
        rise_power (energy_7x7) {
          index_1 ("0.02, 0.05, 0.1, 0.2, 0.5, 1.2, 3");
          index_2 ("0.001, 0.003, 0.008, 0.02, 0.05, 0.1, 0.2");
          values ( \
            "0.0197739, 0.0205492, 0.021124, 0.0213409, 0.0212056, 0.0208096, 0.0197746", \
            "0.0193216, 0.0198937, 0.0205972, 0.0210466, 0.0210736, 0.0207406, 0.0197596", \
            "0.0199113, 0.0199915, 0.0203737, 0.0208084, 0.0209356, 0.0206596, 0.0196936", \
            "0.0221143, 0.0215689, 0.0211228, 0.0210163, 0.0209536, 0.0206536, 0.0197056", \
            "0.0303646, 0.0288109, 0.0266809, 0.0244381, 0.0226576, 0.0215746, 0.0201646", \
            "0.0515622, 0.0488085, 0.0443766, 0.0385839, 0.0319875, 0.0275925, 0.0237105", \
            "0.108199, 0.104097, 0.0965957, 0.0850829, 0.0695444, 0.0559994, 0.0430664" \
          );
        }
        fall_power (energy_7x7) {
          index_1 ("0.02, 0.05, 0.1, 0.2, 0.5, 1.2, 3");
          index_2 ("0.001, 0.003, 0.008, 0.02, 0.05, 0.1, 0.2");
          values ( \
            "-0.00563058, -0.00502179, -0.00453297, -0.00427188, -0.00415044, -0.00410721, -0.00408546", \
            "-0.0060483, -0.00550494, -0.00489231, -0.0044685, -0.0042423, -0.00415725, -0.00411309", \
            "-0.00556488, -0.00536724, -0.00495561, -0.00455184, -0.00429228, -0.00418629, -0.00412932", \
            "-0.00343399, -0.00383527, -0.00408955, -0.00412462, -0.00409426, -0.00407923, -0.00407332", \
            "0.00493792, 0.00353653, 0.00158128, -0.00035082, -0.00190183, -0.00274002, -0.00330755", \
            "0.0264112, 0.0240199, 0.0198785, 0.0142819, 0.00823149, 0.00422355, 0.00109898", \
            "0.0834268, 0.0800188, 0.0734353, 0.0625897, 0.0472825, 0.0345298, 0.0226789" \
          );
        }
      }
    }
    pin (A) {
      direction : "input";
      capacitance : 0.00294279;
      rise_capacitance : 0.00294269;
      fall_capacitance : 0.00294288;
      max_transition : 3;
    }
  }
  cell (hv_nand2_1) {
    area : 9.072;
    cell_leakage_power : 34.9031;
    leakage_power () {
      value : 3.96951;
      when : "!A&!B";
    }
    leakage_power () {
      value : 15.6857;
      when : "!A&B";
    }
    leakage_power () {
      value : 12.6743;
      when : "A&!B";
    }
    leakage_power () {
      value : 107.283;
      when : "A&B";
    }
    pin (Y) {
      direction : "output";
      function : "!(A&B)";
      max_capacitance : 0.133244;
      timing () {
        related_pin : "A";
        timing_sense : negative_unate;
        timing_type : combinational;
        cell_rise (delay_7x7) {
          index_1 ("0.02, 0.05, 0.1, 0.2, 0.5, 1.2, 3");
          index_2 ("0.001, 0.003, 0.008, 0.02, 0.05, 0.1, 0.2");
          values ( \
            "0.0564516, 0.0862789, 0.155999, 0.319405, 0.725763, 1.40217, 2.75502", \
            "0.064317, 0.0939239, 0.164313, 0.328469, 0.735261, 1.41201, 2.76494", \
            "0.0802757, 0.109213, 0.179233, 0.343762, 0.750991, 1.42783, 2.78076", \
            "0.100546, 0.13917, 0.211637, 0.375572, 0.782794, 1.4598, 2.81281", \
            "0.142878, 0.197105, 0.298706, 0.476525, 0.881459, 1.55724, 2.90976", \
            "0.208026, 0.286289, 0.429456, 0.676841, 1.12137, 1.79244, 3.14072", \
            "0.318334, 0.435094, 0.647276, 1.00508, 1.63383, 2.41563, 3.7535" \
          );
        }
        rise_transition (delay_7x7) {
          index_1 ("0.02, 0.05, 0.1, 0.2, 0.5, 1.2, 3");
          index_2 ("0.001, 0.003, 0.008, 0.02, 0.05, 0.1, 0.2");
          values ( \
            "0.046956, 0.0855575, 0.182569, 0.415459, 0.99778, 1.96787, 3.9061", \
            "0.0468613, 0.0855564, 0.182453, 0.415227, 0.997471, 1.96797, 3.90801", \
            "0.0549624, 0.0877128, 0.182582, 0.415472, 0.997752, 1.96766, 3.90679", \
            "0.0765007, 0.107352, 0.188744, 0.415457, 0.997641, 1.96685, 3.90799", \
            "0.121556, 0.163837, 0.249352, 0.439398, 0.997781, 1.96791, 3.90612", \
            "0.205383, 0.265501, 0.375527, 0.582661, 1.05843, 1.96982, 3.90832", \
            "0.370302, 0.464969, 0.630019, 0.904079, 1.426, 2.19782, 3.94755" \
          );
        }
        cell_fall (delay_7x7) {
          index_1 ("0.02, 0.05, 0.1, 0.2, 0.5, 1.2, 3");
          index_2 ("0.001, 0.003, 0.008, 0.02, 0.05, 0.1, 0.2");
          values ( \
            "0.0628469, 0.0955247, 0.173306, 0.356388, 0.811939, 1.57052, 3.08746", \
            "0.0678784, 0.100587, 0.179029, 0.362848, 0.818851, 1.57762, 3.09463", \
            "0.0805393, 0.112495, 0.190427, 0.374436, 0.830764, 1.5897, 3.10684", \
            "0.0965922, 0.137264, 0.216785, 0.399607, 0.855547, 1.6144, 3.13153", \
            "0.12558, 0.182058, 0.289441, 0.48321, 0.93471, 1.69137, 3.20718", \
            "0.160413, 0.240406, 0.389172, 0.650714, 1.13483, 1.8824, 3.39104", \
            "0.193734, 0.31137, 0.527805, 0.899018, 1.56333, 2.40804, 3.89414" \
          );
        }
        fall_transition (delay_7x7) {
          index_1 ("0.02, 0.05, 0.1, 0.2, 0.5, 1.2, 3");
          index_2 ("0.001, 0.003, 0.008, 0.02, 0.05, 0.1, 0.2");
          values ( \
            "0.0529393, 0.0949867, 0.20026, 0.452907, 1.08452, 2.13727, 4.2423", \
            "0.0529154, 0.0949697, 0.200248, 0.45292, 1.08449, 2.13715, 4.24192", \
            "0.0600899, 0.0969067, 0.200253, 0.452908, 1.08444, 2.13712, 4.24239", \
            "0.0809265, 0.115842, 0.205981, 0.452889, 1.08446, 2.13718, 4.24246", \
            "0.125774, 0.171988, 0.26615, 0.47571, 1.0845, 2.13725, 4.24253", \
            "0.210791, 0.27501, 0.39362, 0.618375, 1.14329, 2.13853, 4.24209", \
            "0.380122, 0.47923, 0.653564, 0.946118, 1.51015, 2.36309, 4.27893" \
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
            "0.0677631, 0.0960634, 0.164756, 0.327701, 0.733904, 1.41029, 2.76291", \
            "0.0759852, 0.104487, 0.173517, 0.336764, 0.743042, 1.41959, 2.77241", \
            "0.0922732, 0.120381, 0.189245, 0.352529, 0.758927, 1.43546, 2.78828", \
            "0.119999, 0.153672, 0.22266, 0.385223, 0.791176, 1.46763, 2.82033", \
            "0.177247, 0.223463, 0.316533, 0.488066, 0.891207, 1.56597, 2.91768", \
            "0.273624, 0.338181, 0.465381, 0.698703, 1.13387, 1.80283, 3.1496", \
            "0.459839, 0.553728, 0.736757, 1.06326, 1.66469, 2.43252, 3.76583" \
          );
        }
        rise_transition (delay_7x7) {
          index_1 ("0.02, 0.05, 0.1, 0.2, 0.5, 1.2, 3");
          index_2 ("0.001, 0.003, 0.008, 0.02, 0.05, 0.1, 0.2");
          values ( \
            "0.0638691, 0.102652, 0.199604, 0.432424, 1.01429, 1.98379, 3.92315", \
            "0.0637597, 0.102638, 0.199643, 0.432389, 1.01436, 1.98404, 3.92343", \
            "0.0690107, 0.103999, 0.199643, 0.432447, 1.01435, 1.98373, 3.92377", \
            "0.090758, 0.120523, 0.204833, 0.432399, 1.01434, 1.98361, 3.92359", \
            "0.138879, 0.178689, 0.260957, 0.454799, 1.01432, 1.98369, 3.92379", \
            "0.227825, 0.282419, 0.388379, 0.592728, 1.0734, 1.98555, 3.92375", \
            "0.406736, 0.491035, 0.644575, 0.909826, 1.43014, 2.2096, 3.96191" \
          );
        }
        cell_fall (delay_7x7) {
          index_1 ("0.02, 0.05, 0.1, 0.2, 0.5, 1.2, 3");
          index_2 ("0.001, 0.003, 0.008, 0.02, 0.05, 0.1, 0.2");
          values ( \
            "0.0695931, 0.101911, 0.179219, 0.362025, 0.817452, 1.576, 3.09293", \
            "0.0731358, 0.105774, 0.183986, 0.367567, 0.823431, 1.58213, 3.09914", \
            "0.080507, 0.113113, 0.191245, 0.375244, 0.831517, 1.5904, 3.10753", \
            "0.0902079, 0.128204, 0.208228, 0.391495, 0.847575, 1.60645, 3.12355", \
            "0.105539, 0.155917, 0.254719, 0.447447, 0.899906, 1.65689, 3.17273", \
            "0.1131, 0.18348, 0.316771, 0.556711, 1.03628, 1.78543, 3.29472", \
            "0.0790428, 0.181874, 0.374886, 0.709503, 1.31863, 2.14064, 3.63691" \
          );
        }
        fall_transition (delay_7x7) {
          index_1 ("0.02, 0.05, 0.1, 0.2, 0.5, 1.2, 3");
          index_2 ("0.001, 0.003, 0.008, 0.02, 0.05, 0.1, 0.2");
          values ( \
            "0.0529342, 0.0949869, 0.200254, 0.4529, 1.08445, 2.13713, 4.2424", \
            "0.0530595, 0.0949947, 0.200265, 0.452892, 1.08452, 2.1373, 4.24243", \
            "0.058531, 0.0969506, 0.200268, 0.452868, 1.0845, 2.13727, 4.24256", \
            "0.0772845, 0.111771, 0.205553, 0.452917, 1.0845, 2.1372, 4.24208", \
            "0.126447, 0.164267, 0.252834, 0.472309, 1.08449, 2.13716, 4.24199", \
            "0.216891, 0.267101, 0.369776, 0.585556, 1.13346, 2.14219, 4.24254", \
            "0.394333, 0.470496, 0.617074, 0.879771, 1.42536, 2.31723, 4.28315" \
          );
        }
      }
      internal_power () {
        related_pin : "A";
        rise_power (energy_7x7) {
          index_1 ("0.02, 0.05, 0.1, 0.2, 0.5, 1.2, 3");
          index_2 ("0.001, 0.003, 0.008, 0.02, 0.05, 0.1, 0.2");
          values ( \
            "0.0227181, 0.0236373, 0.024276, 0.0244668, 0.0242403, 0.0237363, 0.0224013", \
            "0.0220584, 0.0229038, 0.0237873, 0.0242562, 0.0241923, 0.0237633, 0.0224763", \
            "0.0221682, 0.0226362, 0.0233928, 0.023991, 0.0240843, 0.0237153, 0.0224583", \
            "0.0236925, 0.0235059, 0.0236127, 0.0239367, 0.0240063, 0.0236763, 0.0224433", \
            "0.0305759, 0.0292835, 0.0276326, 0.0261623, 0.0250742, 0.0242522, 0.0227432", \
            "0.0491458, 0.0466381, 0.0425401, 0.0374164, 0.0320521, 0.0286711, 0.0253531", \
            "0.099274, 0.0955318, 0.0884569, 0.0773932, 0.0629668, 0.0510958, 0.0402868" \
          );
        }
        fall_power (energy_7x7) {
          index_1 ("0.02, 0.05, 0.1, 0.2, 0.5, 1.2, 3");
          index_2 ("0.001, 0.003, 0.008, 0.02, 0.05, 0.1, 0.2");
          values ( \
            "-0.00456894, -0.00389787, -0.00334707, -0.00305124, -0.002913, -0.00286388, -0.00283909", \
            "-0.00529467, -0.00461016, -0.00384444, -0.00331539, -0.00303402, -0.00292884, -0.0028743", \
            "-0.0051384, -0.00476721, -0.00413536, -0.00353505, -0.0031497, -0.00299253, -0.00290785", \
            "-0.0034762, -0.00368176, -0.00367084, -0.00340999, -0.00313002, -0.00299067, -0.0029095", \
            "0.0037012, 0.00253655, 0.000927767, -0.00057414, -0.00163132, -0.00213101, -0.00244066", \
            "0.0225674, 0.020458, 0.016782, 0.0118292, 0.00659001, 0.00328344, 0.000842455", \
            "0.073036, 0.0699628, 0.0639829, 0.0541105, 0.0402163, 0.028757, 0.0183901" \
          );
        }
      }
      internal_power () {
        related_pin : "B";
        rise_power (energy_7x7) {
          index_1 ("0.02, 0.05, 0.1, 0.2, 0.5, 1.2, 3");
          index_2 ("0.001, 0.003, 0.008, 0.02, 0.05, 0.1, 0.2");
          values ( \
            "0.029247, 0.0294144, 0.0295272, 0.0295248, 0.0294453, 0.0290523, 0.0270603", \
            "0.0287355, 0.0289752, 0.0292152, 0.0293178, 0.0293043, 0.0289353, 0.0269373", \
            "0.0288636, 0.0289518, 0.029115, 0.0292245, 0.0292353, 0.0288813, 0.0268923", \
            "0.0303699, 0.0300246, 0.0297147, 0.0295014, 0.0293433, 0.0289263, 0.0269073", \
            "0.0374633, 0.0361892, 0.0343178, 0.0323867, 0.0308792, 0.0297992, 0.0273692", \
            "0.0570247, 0.0547066, 0.0505174, 0.0447934, 0.0388111, 0.0348661, 0.0303511", \
            "0.110252, 0.106874, 0.10006, 0.0885085, 0.0723838, 0.0592978, 0.0465028" \
          );
        }
        fall_power (energy_7x7) {
          index_1 ("0.02, 0.05, 0.1, 0.2, 0.5, 1.2, 3");
          index_2 ("0.001, 0.003, 0.008, 0.02, 0.05, 0.1, 0.2");
          values ( \
            "-0.00436382, -0.00379211, -0.00337451, -0.00315566, -0.00305297, -0.00301625, -0.00299774", \
            "-0.00523277, -0.00456275, -0.00386291, -0.00340232, -0.00316322, -0.00307469, -0.003029", \
            "-0.00538298, -0.00492317, -0.00424733, -0.00365501, -0.00328988, -0.00314357, -0.00306533", \
            "-0.00402482, -0.00407948, -0.00391649, -0.00358022, -0.00328418, -0.00314663, -0.00306878", \
            "0.00316668, 0.00207365, 0.000618012, -0.000719664, -0.00170807, -0.00221465, -0.00254889", \
            "0.0230729, 0.0209027, 0.017149, 0.0122005, 0.00700526, 0.00365063, 0.00108935", \
            "0.0766976, 0.0734855, 0.0672137, 0.0569096, 0.0426089, 0.0309035, 0.020198" \
          );
        }
      }
    }
    pin (A) {
      direction : "input";
      capacitance : 0.0032703;
      rise_capacitance : 0.00327046;
      fall_capacitance : 0.00327014;
      max_transition : 3;
    }
    pin (B) {
      direction : "input";
      capacitance : 0.00290563;
      rise_capacitance : 0.00290828;
      fall_capacitance : 0.00290297;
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
    cell_leakage_power : -1.6263e-06;
    pin (L_HI) {
      direction : "output";
      function : "1";
    }
  }
  cell (hv_tielo) {
    area : 5.4432;
    cell_leakage_power : -4.09956e-05;
    pin (L_LO) {
      direction : "output";
      function : "0";
    }
  }
  cell (hv_xor2_1) {
    area : 19.9584;
    cell_leakage_power : 85.424;
    leakage_power () {
      value : 72.2457;
      when : "!A&!B";
    }
    leakage_power () {
      value : 72.4761;
      when : "!A&B";
    }
    leakage_power () {
      value : 83.2389;
      when : "A&!B";
    }
    leakage_power () {
      value : 113.735;
      when : "A&B";
    }
    pin (X) {
      direction : "output";
      function : "(A^B)";
      max_capacitance : 0.0528321;
      timing () {
        related_pin : "A";
        timing_sense : non_unate;
        timing_type : combinational;
        cell_rise (delay_7x7) {
          index_1 ("0.02, 0.05, 0.1, 0.2, 0.5, 1.2, 3");
          index_2 ("0.001, 0.003, 0.008, 0.02, 0.05, 0.1, 0.2");
          values ( \
            "0.267548, 0.343228, 0.526078, 0.966336, 2.08297, 3.95503, 7.70609", \
            "0.274781, 0.350483, 0.533899, 0.97472, 2.0913, 3.9634, 7.71476", \
            "0.285251, 0.360722, 0.545396, 0.988054, 2.10553, 3.97762, 7.7284", \
            "0.298647, 0.374718, 0.562176, 1.00884, 2.12857, 4.00103, 7.75223", \
            "0.3253, 0.396482, 0.583883, 1.03433, 2.15773, 4.03105, 7.78225", \
            "0.363893, 0.463787, 0.672674, 1.12341, 2.23106, 4.09873, 7.84785", \
            "0.610451, 0.748494, 1.01563, 1.51948, 2.63032, 4.44837, 8.15389" \
          );
        }
        rise_transition (delay_7x7) {
          index_1 ("0.02, 0.05, 0.1, 0.2, 0.5, 1.2, 3");
          index_2 ("0.001, 0.003, 0.008, 0.02, 0.05, 0.1, 0.2");
          values ( \
            "0.19614, 0.301979, 0.565258, 1.19572, 2.77083, 5.39612, 10.646", \
            "0.196146, 0.30198, 0.565269, 1.19571, 2.77015, 5.39619, 10.6422", \
            "0.196236, 0.301942, 0.565195, 1.19536, 2.77113, 5.39612, 10.6461", \
            "0.196514, 0.30206, 0.565157, 1.1954, 2.77063, 5.3961, 10.6423", \
            "0.180397, 0.289433, 0.558648, 1.19567, 2.77075, 5.39569, 10.6455", \
            "0.291898, 0.380564, 0.609813, 1.18351, 2.72551, 5.35127, 10.5993", \
            "0.503819, 0.609672, 0.843161, 1.38808, 2.81638, 5.36192, 10.5982" \
          );
        }
        cell_fall (delay_7x7) {
          index_1 ("0.02, 0.05, 0.1, 0.2, 0.5, 1.2, 3");
          index_2 ("0.001, 0.003, 0.008, 0.02, 0.05, 0.1, 0.2");
          values ( \
            "0.320984, 0.357538, 0.426568, 0.556626, 0.840142, 1.59744, 3.11483", \
            "0.31946, 0.355977, 0.425077, 0.555268, 0.844473, 1.6038, 3.12119", \
            "0.321927, 0.358164, 0.427179, 0.557456, 0.856328, 1.61566, 3.13306", \
            "0.337135, 0.372909, 0.441723, 0.572043, 0.881067, 1.64025, 3.15757", \
            "0.402204, 0.439464, 0.509794, 0.641056, 0.958307, 1.71611, 3.23253", \
            "0.555328, 0.594659, 0.668986, 0.805571, 1.14747, 1.89972, 3.4118", \
            "0.901653, 0.947905, 1.03402, 1.18646, 1.52641, 2.39155, 3.89066" \
          );
        }
        fall_transition (delay_7x7) {
          index_1 ("0.02, 0.05, 0.1, 0.2, 0.5, 1.2, 3");
          index_2 ("0.001, 0.003, 0.008, 0.02, 0.05, 0.1, 0.2");
          values ( \
            "0.0806756, 0.108444, 0.170138, 0.308404, 0.661081, 2.16959, 4.27479", \
            "0.0806918, 0.10851, 0.170209, 0.308425, 1.11687, 2.16968, 4.2745", \
            "0.0808005, 0.108623, 0.170311, 0.308458, 1.1168, 2.16971, 4.27482", \
            "0.0810589, 0.108964, 0.170459, 0.308501, 1.11682, 2.16972, 4.27475", \
            "0.0886046, 0.115881, 0.175245, 0.310682, 1.11684, 2.16973, 4.27458", \
            "0.0996015, 0.127313, 0.18707, 0.32183, 1.17806, 2.17125, 4.27504", \
            "0.132607, 0.163032, 0.22482, 0.357431, 1.59165, 2.4165, 4.31534" \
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
            "0.221823, 0.298878, 0.488985, 0.945332, 2.07435, 3.95259, 7.70709", \
            "0.227155, 0.304969, 0.497273, 0.953829, 2.08317, 3.96103, 7.7156", \
            "0.236447, 0.314533, 0.508916, 0.966177, 2.09596, 3.97456, 7.72889", \
            "0.252559, 0.330693, 0.525604, 0.983454, 2.11473, 3.9937, 7.749", \
            "0.304109, 0.385079, 0.572897, 1.02178, 2.14759, 4.02466, 7.77897", \
            "0.440744, 0.528469, 0.726078, 1.16797, 2.27098, 4.13501, 7.88026", \
            "0.75983, 0.875121, 1.11349, 1.59091, 2.6829, 4.4933, 8.19252" \
          );
        }
        rise_transition (delay_7x7) {
          index_1 ("0.02, 0.05, 0.1, 0.2, 0.5, 1.2, 3");
          index_2 ("0.001, 0.003, 0.008, 0.02, 0.05, 0.1, 0.2");
          values ( \
            "0.196029, 0.301874, 0.51846, 1.14915, 2.72543, 5.35204, 10.605", \
            "0.196147, 0.301933, 0.518579, 1.14924, 2.7247, 5.34893, 10.6019", \
            "0.196245, 0.301945, 0.518589, 1.14877, 2.72473, 5.34942, 10.6029", \
            "0.198633, 0.255365, 0.518279, 1.14938, 2.72574, 5.35205, 10.602", \
            "0.23335, 0.32681, 0.57462, 1.1957, 2.77094, 5.39413, 10.6462", \
            "0.319988, 0.41296, 0.64456, 1.22627, 2.77128, 5.39555, 10.6455", \
            "0.52473, 0.630322, 0.864363, 1.4165, 2.85557, 5.40534, 10.6433" \
          );
        }
        cell_fall (delay_7x7) {
          index_1 ("0.02, 0.05, 0.1, 0.2, 0.5, 1.2, 3");
          index_2 ("0.001, 0.003, 0.008, 0.02, 0.05, 0.1, 0.2");
          values ( \
            "0.299285, 0.3355, 0.404487, 0.53486, 0.847141, 1.60645, 3.1238", \
            "0.297679, 0.333927, 0.40308, 0.533651, 0.852416, 1.61173, 3.12915", \
            "0.306802, 0.342907, 0.412039, 0.542674, 0.860387, 1.61973, 3.13714", \
            "0.337927, 0.373793, 0.442834, 0.573502, 0.876361, 1.63563, 3.15301", \
            "0.443726, 0.479957, 0.549402, 0.680458, 0.96467, 1.68471, 3.20137", \
            "0.647876, 0.687081, 0.760764, 0.896925, 1.18617, 1.80498, 3.31805", \
            "1.10302, 1.14837, 1.23114, 1.37599, 1.66982, 2.13102, 3.63351" \
          );
        }
        fall_transition (delay_7x7) {
          index_1 ("0.02, 0.05, 0.1, 0.2, 0.5, 1.2, 3");
          index_2 ("0.001, 0.003, 0.008, 0.02, 0.05, 0.1, 0.2");
          values ( \
            "0.0808314, 0.108593, 0.170088, 0.308159, 1.11686, 2.16972, 4.2743", \
            "0.0807962, 0.108529, 0.169994, 0.308059, 1.1168, 2.16951, 4.27511", \
            "0.0808327, 0.10853, 0.169952, 0.308007, 1.1168, 2.16971, 4.27481", \
            "0.080941, 0.10869, 0.169988, 0.308022, 1.11675, 2.16966, 4.275", \
            "0.0872952, 0.113566, 0.172918, 0.309447, 0.661281, 2.1695, 4.27511", \
            "0.10215, 0.128833, 0.187268, 0.322387, 0.668984, 2.17453, 4.2751", \
            "0.134187, 0.162338, 0.218597, 0.344606, 0.682071, 1.28475, 4.31894" \
          );
        }
      }
      internal_power () {
        related_pin : "A";
        rise_power (energy_7x7) {
          index_1 ("0.02, 0.05, 0.1, 0.2, 0.5, 1.2, 3");
          index_2 ("0.001, 0.003, 0.008, 0.02, 0.05, 0.1, 0.2");
          values ( \
            "0.0219855, 0.0218904, 0.0211002, 0.0196377, 0.0182742, 0.0171432, -0.0244248", \
            "0.0213966, 0.0213078, 0.0205941, 0.0192057, 0.0178602, 0.0166992, -0.0247248", \
            "0.0208054, 0.0206922, 0.0201381, 0.0189831, 0.0177372, 0.0165732, -0.0246558", \
            "0.0201447, 0.0201084, 0.0199005, 0.0192372, 0.0182652, 0.0171612, -0.0235728", \
            "0.0232577, 0.0231938, 0.0231254, 0.0229106, 0.0223751, 0.0214271, -0.0176299", \
            "0.0539516, 0.0521789, 0.0494429, 0.0462506, 0.0433559, 0.0415709, 0.00677993", \
            "0.0930638, 0.089927, 0.0842198, 0.0757625, 0.0648236, 0.0565466, 0.0233546" \
          );
        }
        fall_power (energy_7x7) {
          index_1 ("0.02, 0.05, 0.1, 0.2, 0.5, 1.2, 3");
          index_2 ("0.001, 0.003, 0.008, 0.02, 0.05, 0.1, 0.2");
          values ( \
            "0.0661305, 0.0658017, 0.0652497, 0.0644832, 0.063774, -0.00638257, -0.00638152", \
            "0.0648873, 0.0645381, 0.0639819, 0.0632343, -0.00710102, -0.00709238, -0.00708779", \
            "0.0639783, 0.0635766, 0.0630051, 0.062286, -0.00745145, -0.00743954, -0.00743312", \
            "0.063957, 0.0634842, 0.0629109, 0.0622518, -0.00755986, -0.00758818, -0.00760405", \
            "0.0688154, 0.0682007, 0.0675653, 0.0669263, -0.00674293, -0.00716842, -0.00743692", \
            "0.0846623, 0.0838262, 0.0829568, 0.0822347, -0.00192376, -0.00408235, -0.00562255", \
            "0.130199, 0.128844, 0.127135, 0.125691, 0.0193397, 0.0111791, 0.00443678" \
          );
        }
      }
      internal_power () {
        related_pin : "B";
        rise_power (energy_7x7) {
          index_1 ("0.02, 0.05, 0.1, 0.2, 0.5, 1.2, 3");
          index_2 ("0.001, 0.003, 0.008, 0.02, 0.05, 0.1, 0.2");
          values ( \
            "0.0443534, 0.0444458, 0.0117354, 0.0122385, 0.0121782, 0.0116412, -0.0286068", \
            "0.0438688, 0.0440527, 0.0115182, 0.0120507, 0.0119922, 0.0114792, -0.0286608", \
            "0.0434764, 0.0436903, 0.0112686, 0.0118851, 0.0119382, 0.0114192, -0.0284658", \
            "0.0432724, 0.0106371, 0.0113859, 0.0120822, 0.0122622, 0.0118752, -0.0274608", \
            "0.0459283, 0.0454834, 0.0449389, 0.0444919, 0.0442501, 0.0436891, 0.00501606", \
            "0.0594662, 0.0578117, 0.0550355, 0.0515969, 0.0484019, 0.0461909, 0.00988193", \
            "0.100299, 0.0975194, 0.0920078, 0.0831044, 0.0713906, 0.0622676, 0.0272426" \
          );
        }
        fall_power (energy_7x7) {
          index_1 ("0.02, 0.05, 0.1, 0.2, 0.5, 1.2, 3");
          index_2 ("0.001, 0.003, 0.008, 0.02, 0.05, 0.1, 0.2");
          values ( \
            "0.0621039, 0.0617307, 0.06126, 0.0607374, -0.00401998, -0.00401938, -0.00401899", \
            "0.0606825, 0.0603222, 0.0599076, 0.0594666, -0.00434405, -0.00433715, -0.00433346", \
            "0.060075, 0.0596988, 0.0593013, 0.0588981, -0.00450371, -0.00448916, -0.00448139", \
            "0.0605697, 0.0601632, 0.0597801, 0.0594201, -0.00451897, -0.00453328, -0.00454168", \
            "0.0652316, 0.0646511, 0.0641258, 0.0637097, 0.0633377, -0.00400757, -0.0042704", \
            "0.0786451, 0.0777286, 0.0768127, 0.0761533, 0.0756211, -0.000650673, -0.00223595", \
            "0.115427, 0.113944, 0.112146, 0.110704, 0.109645, 0.109046, 0.00874583" \
          );
        }
      }
    }
    pin (A) {
      direction : "input";
      capacitance : 0.00543312;
      rise_capacitance : 0.00543313;
      fall_capacitance : 0.0054331;
      max_transition : 3;
    }
    pin (B) {
      direction : "input";
      capacitance : 0.00572343;
      rise_capacitance : 0.00572743;
      fall_capacitance : 0.00571943;
      max_transition : 3;
    }
  }
}
