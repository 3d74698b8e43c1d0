/* written by libsentry.characterize from the netlists of signoff extract */

library (sentry_ss_1p08V_125C) {
  delay_model : table_lookup;
  capacitive_load_unit (1,pf);
  current_unit : "1uA";
  leakage_power_unit : "1pW";
  pulling_resistance_unit : "1kohm";
  time_unit : "1ns";
  voltage_unit : "1V";
  default_cell_leakage_power : 0;
  default_fanout_load : 1;
  default_inout_pin_cap : 0.006;
  default_input_pin_cap : 0.006;
  default_leakage_power_density : 0;
  default_max_fanout : 8;
  default_output_pin_cap : 0;
  default_max_capacitance : 0.3;
  default_max_transition : 2.5074;
  input_threshold_pct_fall : 50;
  input_threshold_pct_rise : 50;
  output_threshold_pct_fall : 50;
  output_threshold_pct_rise : 50;
  nom_process : 1;
  nom_temperature : 125;
  nom_voltage : 1.08;
  slew_derate_from_library : 1;
  slew_lower_threshold_pct_fall : 20;
  slew_lower_threshold_pct_rise : 20;
  slew_upper_threshold_pct_fall : 80;
  slew_upper_threshold_pct_rise : 80;
  operating_conditions (sentry_ss_1p08V_125C) {
    process : 1;
    temperature : 125;
    voltage : 1.08;
  }
  default_operating_conditions : sentry_ss_1p08V_125C;
  lu_table_template (delay_template_7x7) {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
    index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
  }
  power_lut_template (power_template_7x7) {
    variable_1 : input_transition_time;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
    index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
  }
  cell (sentry_schmitt_1) {
    area : 12.7008;
    cell_leakage_power : 429.623;
    leakage_power () {
      value : 326.664;
      when : "!A&Y";
    }
    leakage_power () {
      value : 532.581;
      when : "A&!Y";
    }
    pin (Y) {
      direction : "output";
      function : "!A";
      min_capacitance : 0.001;
      max_capacitance : 0.3;
      timing () {
        related_pin : "A";
        timing_sense : negative_unate;
        timing_type : combinational;
        cell_rise (delay_template_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.116694, 0.524984, 0.809398, 1.27995, 2.06801, 3.38161, 5.57108", \
            "0.148163, 0.564009, 0.849071, 1.32003, 2.10835, 3.42209, 5.61164", \
            "0.189059, 0.607932, 0.893497, 1.36482, 2.15338, 3.46727, 5.6569", \
            "0.27636, 0.701537, 0.988027, 1.46004, 2.24908, 3.56328, 5.75312", \
            "0.436693, 0.89258, 1.18083, 1.65423, 2.4443, 3.75922, 5.94951", \
            "0.724163, 1.27219, 1.56506, 2.04184, 2.83437, 4.151, 6.34243", \
            "1.24463, 2.00993, 2.32185, 2.80993, 3.61002, 4.93169, 7.12644" \
          );
        }
        rise_transition (delay_template_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.07331, 0.56545, 0.90904, 1.47743, 2.42928, 4.01578, 6.66007", \
            "0.0738, 0.5659, 0.90943, 1.47777, 2.42956, 4.016, 6.66016", \
            "0.07401, 0.56602, 0.90955, 1.47788, 2.42965, 4.01607, 6.66026", \
            "0.08132, 0.56614, 0.90966, 1.47798, 2.42974, 4.01615, 6.6603", \
            "0.10782, 0.56624, 0.90976, 1.47807, 2.42983, 4.01624, 6.66037", \
            "0.13859, 0.56866, 0.90985, 1.47816, 2.42992, 4.01631, 6.66041", \
            "0.17181, 0.63486, 0.92982, 1.47825, 2.43, 4.01636, 6.66048" \
          );
        }
        cell_fall (delay_template_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.098984, 0.427193, 0.656473, 1.03592, 1.6715, 2.73101, 4.49703", \
            "0.13428, 0.469156, 0.698909, 1.07865, 1.7144, 2.77399, 4.54004", \
            "0.177746, 0.515943, 0.746085, 1.12608, 1.76199, 2.82168, 4.58779", \
            "0.267862, 0.613191, 0.844144, 1.22472, 1.86101, 2.92095, 4.68721", \
            "0.431644, 0.808836, 1.04165, 1.42357, 2.0608, 3.12135, 4.88798", \
            "0.726311, 1.19504, 1.43321, 1.81893, 2.45877, 3.52103, 5.28876", \
            "1.25726, 1.93721, 2.20171, 2.60019, 3.24873, 4.31661, 6.08791" \
          );
        }
        fall_transition (delay_template_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0571, 0.44017, 0.70804, 1.15124, 1.89352, 3.13079, 5.19297", \
            "0.0576, 0.44069, 0.7085, 1.15163, 1.89385, 3.13104, 5.19315", \
            "0.05773, 0.44081, 0.70863, 1.15176, 1.89396, 3.13113, 5.19323", \
            "0.06557, 0.44094, 0.70873, 1.15186, 1.89405, 3.13122, 5.19329", \
            "0.08892, 0.44105, 0.70884, 1.15196, 1.89415, 3.1313, 5.19339", \
            "0.11608, 0.447, 0.70893, 1.15205, 1.89423, 3.13137, 5.19348", \
            "0.14722, 0.52268, 0.74002, 1.15301, 1.89431, 3.13148, 5.1935" \
          );
        }
      }
      internal_power () {
        related_pin : "A";
        rise_power (power_template_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.005878, 0.004712, 0.001334, -0.005215, -0.016783, -0.03658, -0.069876", \
            "0.005503, 0.00491, 0.001544, -0.005029, -0.016632, -0.036462, -0.069779", \
            "0.005766, 0.005449, 0.002057, -0.004577, -0.016244, -0.036127, -0.069482", \
            "0.006608, 0.006859, 0.003388, -0.003405, -0.015239, -0.03526, -0.068713", \
            "0.00836, 0.010043, 0.00647, -0.000658, -0.012889, -0.033251, -0.066957", \
            "0.011785, 0.016591, 0.013292, 0.005681, -0.00742, -0.02864, -0.063018", \
            "0.018005, 0.028237, 0.027282, 0.020141, 0.005693, -0.017546, -0.053762" \
          );
        }
        fall_power (power_template_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.002222, 0.005961, 0.008649, 0.013124, 0.020649, 0.033212, 0.054165", \
            "0.00192, 0.006079, 0.008794, 0.013286, 0.020823, 0.033394, 0.054354", \
            "0.002272, 0.006676, 0.009415, 0.013923, 0.021469, 0.034047, 0.055011", \
            "0.003201, 0.008148, 0.010941, 0.015488, 0.023059, 0.035654, 0.056628", \
            "0.005048, 0.01118, 0.014111, 0.018753, 0.02639, 0.039027, 0.060029", \
            "0.008537, 0.016883, 0.020234, 0.025164, 0.032993, 0.045756, 0.066837", \
            "0.014608, 0.026687, 0.031341, 0.037273, 0.045769, 0.058957, 0.080307" \
          );
        }
      }
    }
    pin (A) {
      direction : "input";
      max_transition : 2.5074;
      capacitance : 0.00363;
      rise_capacitance : 0.00363;
      fall_capacitance : 0.003621;
    }
  }
  cell (sentry_celem2_1) {
    area : 12.7008;
    cell_leakage_power : 735.146;
    leakage_power () {
      value : 793.994;
      when : "!A&!B&!Q";
    }
    leakage_power () {
      value : 871.506;
      when : "!A&B&!Q";
    }
    leakage_power () {
      value : 650.211;
      when : "!A&B&Q";
    }
    leakage_power () {
      value : 884.046;
      when : "A&!B&!Q";
    }
    leakage_power () {
      value : 796.496;
      when : "A&!B&Q";
    }
    leakage_power () {
      value : 414.623;
      when : "A&B&Q";
    }
    statetable ("A B", "IQ") {
      table : "L L : - : L, \
               H H : - : H, \
               L H : - : N, \
               H L : - : N";
    }
    pin (Q) {
      direction : "output";
      function : "IQ";
      internal_node : "IQ";
      min_capacitance : 0.001;
      max_capacitance : 0.3;
      timing () {
        related_pin : "A";
        timing_sense : positive_unate;
        timing_type : combinational;
        when : "B";
        cell_rise (delay_template_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.107964, 0.213558, 0.282798, 0.39661, 0.586666, 0.903081, 1.4302", \
            "0.14027, 0.245796, 0.315078, 0.42891, 0.618965, 0.935356, 1.46244", \
            "0.169983, 0.275504, 0.344864, 0.45877, 0.648882, 0.965306, 1.4924", \
            "0.220008, 0.326647, 0.395998, 0.509945, 0.700111, 1.01658, 1.54369", \
            "0.294098, 0.404782, 0.47442, 0.588493, 0.778636, 1.09513, 1.62227", \
            "0.394356, 0.515892, 0.586225, 0.70101, 0.892074, 1.20923, 1.73677", \
            "0.51749, 0.665242, 0.738446, 0.855014, 1.048, 1.36776, 1.89834" \
          );
        }
        rise_transition (delay_template_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.04322, 0.1785, 0.27498, 0.43493, 0.70291, 1.14962, 1.89416", \
            "0.04321, 0.17846, 0.2749, 0.43482, 0.70278, 1.14948, 1.89402", \
            "0.04387, 0.17848, 0.27489, 0.4348, 0.70276, 1.14945, 1.89398", \
            "0.04863, 0.17911, 0.27505, 0.43481, 0.70274, 1.14943, 1.89395", \
            "0.05884, 0.18259, 0.27709, 0.43582, 0.70306, 1.14942, 1.89395", \
            "0.07887, 0.191, 0.28246, 0.43943, 0.70565, 1.15091, 1.89429", \
            "0.11004, 0.2119, 0.2959, 0.44732, 0.71123, 1.15588, 1.89823" \
          );
        }
      }
      timing () {
        related_pin : "A";
        timing_sense : positive_unate;
        timing_type : combinational;
        when : "!B";
        cell_fall (delay_template_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.149017, 0.259781, 0.327351, 0.437104, 0.619416, 0.922246, 1.42625", \
            "0.180064, 0.290846, 0.358437, 0.468186, 0.650462, 0.953232, 1.45717", \
            "0.209862, 0.320811, 0.3885, 0.498324, 0.68065, 0.983446, 1.48739", \
            "0.267836, 0.380078, 0.447964, 0.557948, 0.740392, 1.04326, 1.54725", \
            "0.365944, 0.486138, 0.555408, 0.666069, 0.848965, 1.15216, 1.65635", \
            "0.530175, 0.665067, 0.738326, 0.85342, 1.04042, 1.34624, 1.85225", \
            "0.810381, 0.970682, 1.05117, 1.17406, 1.37032, 1.68758, 2.20432" \
          );
        }
        fall_transition (delay_template_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.05065, 0.16265, 0.24183, 0.37393, 0.59602, 0.96662, 1.58454", \
            "0.0507, 0.1626, 0.24173, 0.3738, 0.59586, 0.96644, 1.58434", \
            "0.05087, 0.16262, 0.24173, 0.37378, 0.59583, 0.9664, 1.5843", \
            "0.05405, 0.16304, 0.24186, 0.37379, 0.59582, 0.96638, 1.58427", \
            "0.06286, 0.16828, 0.24502, 0.37509, 0.59594, 0.96637, 1.58424", \
            "0.07641, 0.17879, 0.25418, 0.38276, 0.60126, 0.96845, 1.58425", \
            "0.09439, 0.19477, 0.26809, 0.39501, 0.61331, 0.98046, 1.59278" \
          );
        }
      }
      timing () {
        related_pin : "B";
        timing_sense : positive_unate;
        timing_type : combinational;
        when : "A";
        cell_rise (delay_template_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.112421, 0.218454, 0.287638, 0.401362, 0.591336, 0.907684, 1.43475", \
            "0.144983, 0.25086, 0.320207, 0.434017, 0.623992, 0.940291, 1.46729", \
            "0.177132, 0.28286, 0.352337, 0.466302, 0.656382, 0.972711, 1.49971", \
            "0.229867, 0.336667, 0.406084, 0.520111, 0.710305, 1.02672, 1.55374", \
            "0.304346, 0.414522, 0.48447, 0.598977, 0.789147, 1.10564, 1.63273", \
            "0.400538, 0.522632, 0.592766, 0.707717, 0.89936, 1.21713, 1.74471", \
            "0.513531, 0.665793, 0.738885, 0.85552, 1.04891, 1.36944, 1.90121" \
          );
        }
        rise_transition (delay_template_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.04329, 0.1786, 0.27509, 0.43504, 0.703, 1.14969, 1.89421", \
            "0.0432, 0.17849, 0.27495, 0.43488, 0.70286, 1.14956, 1.89411", \
            "0.04391, 0.17846, 0.2749, 0.43482, 0.70278, 1.14949, 1.89402", \
            "0.04966, 0.17949, 0.27511, 0.4348, 0.70273, 1.14941, 1.89394", \
            "0.06241, 0.1836, 0.27828, 0.4368, 0.70353, 1.14939, 1.8939", \
            "0.08615, 0.19227, 0.28344, 0.44087, 0.70734, 1.1522, 1.89481", \
            "0.12024, 0.21575, 0.29776, 0.44842, 0.71266, 1.15795, 1.90021" \
          );
        }
      }
      timing () {
        related_pin : "B";
        timing_sense : positive_unate;
        timing_type : combinational;
        when : "!A";
        cell_fall (delay_template_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.153363, 0.264351, 0.331846, 0.441541, 0.623826, 0.926661, 1.4307", \
            "0.183782, 0.29481, 0.362374, 0.472052, 0.65426, 0.956988, 1.46092", \
            "0.217944, 0.329036, 0.396783, 0.506603, 0.688884, 0.991625, 1.49553", \
            "0.287474, 0.399353, 0.46732, 0.577365, 0.759821, 1.06266, 1.56661", \
            "0.405249, 0.525555, 0.59486, 0.705485, 0.888388, 1.19156, 1.69571", \
            "0.602083, 0.73892, 0.812384, 0.92791, 1.11542, 1.42101, 1.92689", \
            "0.9399, 1.10811, 1.19, 1.31419, 1.51162, 1.82988, 2.34688" \
          );
        }
        fall_transition (delay_template_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.05074, 0.1628, 0.242, 0.37411, 0.59619, 0.96678, 1.58466", \
            "0.05066, 0.1626, 0.24179, 0.37387, 0.59594, 0.96655, 1.58446", \
            "0.05082, 0.16261, 0.24174, 0.3738, 0.59585, 0.96644, 1.58433", \
            "0.05411, 0.16297, 0.24184, 0.37379, 0.5958, 0.96636, 1.58423", \
            "0.06479, 0.16863, 0.24519, 0.37499, 0.59586, 0.96633, 1.58418", \
            "0.08097, 0.17863, 0.25402, 0.38308, 0.60142, 0.96832, 1.58418", \
            "0.10119, 0.19473, 0.26673, 0.39329, 0.61221, 0.97993, 1.59206" \
          );
        }
      }
      internal_power () {
        related_pin : "A";
        rise_power (power_template_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.005305, 0.005968, 0.006194, 0.006519, 0.007027, 0.00785, 0.009208", \
            "0.005245, 0.005904, 0.00614, 0.006473, 0.006987, 0.007814, 0.009174", \
            "0.005252, 0.00591, 0.006159, 0.006505, 0.007028, 0.007862, 0.009225", \
            "0.005343, 0.00599, 0.006257, 0.006621, 0.007162, 0.008006, 0.009376", \
            "0.005591, 0.00621, 0.00649, 0.006876, 0.00744, 0.008306, 0.009691", \
            "0.006146, 0.006725, 0.007009, 0.007411, 0.008002, 0.008899, 0.010309", \
            "0.007281, 0.007813, 0.0081, 0.008512, 0.009124, 0.010054, 0.011508" \
          );
        }
        fall_power (power_template_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.010226, 0.011926, 0.012728, 0.013961, 0.015951, 0.019213, 0.024609", \
            "0.010296, 0.011978, 0.01278, 0.014013, 0.016001, 0.01926, 0.024652", \
            "0.010471, 0.012154, 0.01297, 0.014213, 0.016208, 0.019472, 0.024867", \
            "0.010991, 0.012692, 0.013533, 0.0148, 0.016815, 0.020091, 0.025494", \
            "0.012115, 0.013879, 0.01477, 0.016091, 0.018152, 0.021464, 0.026892", \
            "0.01436, 0.016242, 0.017196, 0.018605, 0.020773, 0.024188, 0.0297", \
            "0.018588, 0.020706, 0.021756, 0.023285, 0.025609, 0.029223, 0.034963" \
          );
        }
      }
      internal_power () {
        related_pin : "B";
        rise_power (power_template_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.005995, 0.006715, 0.006927, 0.007234, 0.007724, 0.008535, 0.009881", \
            "0.005953, 0.006665, 0.00691, 0.007238, 0.007737, 0.008545, 0.009887", \
            "0.005946, 0.006639, 0.006906, 0.00726, 0.007778, 0.008597, 0.009944", \
            "0.006024, 0.006682, 0.006965, 0.007346, 0.007894, 0.008734, 0.010093", \
            "0.006267, 0.006878, 0.007164, 0.007563, 0.008141, 0.009016, 0.010398", \
            "0.006858, 0.007421, 0.007704, 0.008108, 0.008706, 0.009613, 0.011034", \
            "0.008125, 0.008628, 0.008914, 0.009324, 0.009937, 0.010871, 0.012334" \
          );
        }
        fall_power (power_template_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.010078, 0.01182, 0.01261, 0.01383, 0.015809, 0.019064, 0.024456", \
            "0.01007, 0.011791, 0.012594, 0.013819, 0.015797, 0.019047, 0.024433", \
            "0.010291, 0.011988, 0.012814, 0.014059, 0.01605, 0.019305, 0.024693", \
            "0.011012, 0.012694, 0.013548, 0.014826, 0.016845, 0.020117, 0.025514", \
            "0.012509, 0.014249, 0.015143, 0.016474, 0.018546, 0.021861, 0.027286", \
            "0.015353, 0.017241, 0.018196, 0.01961, 0.021787, 0.025209, 0.03072", \
            "0.020593, 0.022797, 0.023869, 0.025417, 0.027759, 0.031387, 0.037133" \
          );
        }
      }
    }
    pin (A) {
      direction : "input";
      max_transition : 2.5074;
      capacitance : 0.00237;
      rise_capacitance : 0.002359;
      fall_capacitance : 0.00237;
    }
    pin (B) {
      direction : "input";
      max_transition : 2.5074;
      capacitance : 0.002959;
      rise_capacitance : 0.002959;
      fall_capacitance : 0.002959;
    }
  }
  cell (sentry_acelem2_1) {
    area : 12.7008;
    cell_leakage_power : 726.951;
    leakage_power () {
      value : 889.293;
      when : "!A&!B&!Q";
    }
    leakage_power () {
      value : 884.159;
      when : "!A&B&!Q";
    }
    leakage_power () {
      value : 650.211;
      when : "!A&B&Q";
    }
    leakage_power () {
      value : 796.468;
      when : "A&!B&Q";
    }
    leakage_power () {
      value : 414.623;
      when : "A&B&Q";
    }
    statetable ("A B", "IQ") {
      table : "L L : - : L, \
               H - : - : H, \
               L H : - : N";
    }
    pin (Q) {
      direction : "output";
      function : "IQ";
      internal_node : "IQ";
      min_capacitance : 0.001;
      max_capacitance : 0.3;
      timing () {
        related_pin : "A";
        timing_sense : positive_unate;
        timing_type : combinational;
        cell_rise (delay_template_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.08431, 0.18605, 0.254375, 0.366951, 0.555148, 0.868593, 1.39085", \
            "0.120209, 0.222005, 0.290515, 0.403236, 0.591537, 0.905048, 1.42734", \
            "0.153913, 0.255488, 0.324082, 0.436911, 0.625305, 0.938883, 1.46122", \
            "0.207473, 0.30949, 0.377988, 0.490819, 0.679262, 0.992898, 1.51528", \
            "0.287122, 0.391864, 0.460516, 0.573449, 0.761854, 1.07553, 1.59796", \
            "0.402186, 0.51577, 0.58471, 0.698152, 0.887401, 1.20174, 1.72459", \
            "0.569281, 0.703875, 0.774384, 0.889131, 1.08007, 1.39674, 1.92237" \
          );
        }
        rise_transition (delay_template_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.03662, 0.17392, 0.2704, 0.43005, 0.69744, 1.14313, 1.88597", \
            "0.03675, 0.17392, 0.27039, 0.43006, 0.69745, 1.14314, 1.88598", \
            "0.03817, 0.17394, 0.27042, 0.43007, 0.69745, 1.14315, 1.88598", \
            "0.04448, 0.1746, 0.27069, 0.43013, 0.69749, 1.14316, 1.886", \
            "0.05795, 0.17769, 0.27257, 0.43129, 0.69798, 1.14323, 1.88603", \
            "0.08178, 0.18664, 0.27773, 0.43476, 0.70061, 1.14491, 1.88655", \
            "0.11609, 0.21059, 0.29238, 0.4428, 0.70638, 1.15009, 1.89066" \
          );
        }
      }
      timing () {
        related_pin : "A";
        timing_sense : positive_unate;
        timing_type : combinational;
        when : "!B";
        cell_fall (delay_template_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.160718, 0.272683, 0.340345, 0.450108, 0.63237, 0.935097, 1.43896", \
            "0.190751, 0.302715, 0.370445, 0.480264, 0.662556, 0.965301, 1.46918", \
            "0.220319, 0.332397, 0.400237, 0.510143, 0.692497, 0.995285, 1.49919", \
            "0.278877, 0.392109, 0.460157, 0.570237, 0.752726, 1.0556, 1.55957", \
            "0.378913, 0.500307, 0.569867, 0.680622, 0.863563, 1.16676, 1.67094", \
            "0.549105, 0.68471, 0.758141, 0.873389, 1.06058, 1.36622, 1.87208", \
            "0.843079, 1.00302, 1.08338, 1.20604, 1.40195, 1.7188, 2.23508" \
          );
        }
        fall_transition (delay_template_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.05152, 0.16319, 0.24219, 0.37411, 0.59607, 0.96659, 1.58442", \
            "0.05154, 0.1632, 0.24219, 0.37411, 0.59607, 0.9666, 1.58443", \
            "0.05167, 0.16322, 0.2422, 0.37412, 0.59608, 0.9666, 1.58443", \
            "0.05468, 0.16363, 0.24233, 0.37415, 0.59608, 0.9666, 1.58443", \
            "0.06322, 0.16915, 0.24574, 0.37557, 0.59623, 0.9666, 1.58444", \
            "0.07627, 0.17939, 0.25491, 0.38364, 0.60195, 0.96889, 1.58446", \
            "0.09378, 0.19502, 0.26853, 0.39552, 0.61392, 0.98118, 1.59326" \
          );
        }
      }
      timing () {
        related_pin : "B";
        timing_sense : positive_unate;
        timing_type : combinational;
        when : "!A";
        cell_fall (delay_template_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.150983, 0.262794, 0.330451, 0.440219, 0.622484, 0.925222, 1.4291", \
            "0.182703, 0.294607, 0.362379, 0.472229, 0.654543, 0.957307, 1.4612", \
            "0.217495, 0.329481, 0.3974, 0.507378, 0.689786, 0.992611, 1.49654", \
            "0.28771, 0.400477, 0.468585, 0.578751, 0.761317, 1.06425, 1.56826", \
            "0.407318, 0.528267, 0.597514, 0.708206, 0.891173, 1.19441, 1.69861", \
            "0.606244, 0.744299, 0.817753, 0.933041, 1.12012, 1.42563, 1.93147", \
            "0.946549, 1.11653, 1.1986, 1.32269, 1.51974, 1.83737, 2.35368" \
          );
        }
        fall_transition (delay_template_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.05153, 0.1632, 0.24219, 0.37412, 0.59607, 0.96659, 1.58443", \
            "0.05155, 0.1632, 0.24219, 0.37412, 0.59609, 0.9666, 1.58444", \
            "0.05171, 0.16323, 0.24221, 0.37412, 0.59608, 0.96659, 1.58443", \
            "0.05471, 0.16363, 0.24234, 0.37415, 0.59608, 0.9666, 1.58443", \
            "0.06552, 0.1687, 0.24524, 0.37514, 0.59615, 0.9666, 1.58443", \
            "0.08189, 0.17914, 0.25404, 0.38263, 0.60099, 0.96821, 1.58444", \
            "0.10245, 0.19597, 0.26744, 0.3934, 0.61173, 0.97913, 1.5915" \
          );
        }
      }
      internal_power () {
        related_pin : "A";
        rise_power (power_template_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.005808, 0.006433, 0.006643, 0.006954, 0.007449, 0.008258, 0.009593", \
            "0.005633, 0.006283, 0.006523, 0.006857, 0.007368, 0.008186, 0.009527", \
            "0.005662, 0.00631, 0.006566, 0.006918, 0.007444, 0.008274, 0.009621", \
            "0.005874, 0.00651, 0.006779, 0.00715, 0.007696, 0.008541, 0.0099", \
            "0.00644, 0.007056, 0.007333, 0.00772, 0.008287, 0.009153, 0.010529", \
            "0.007684, 0.008279, 0.008562, 0.00896, 0.009546, 0.010437, 0.011838", \
            "0.010243, 0.010814, 0.011104, 0.011514, 0.012119, 0.013037, 0.014473" \
          );
        }
        fall_power (power_template_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.011124, 0.012855, 0.01365, 0.014872, 0.016849, 0.020095, 0.025473", \
            "0.011087, 0.012801, 0.013605, 0.014835, 0.016816, 0.020065, 0.025445", \
            "0.011231, 0.012939, 0.013758, 0.015, 0.016992, 0.020247, 0.025632", \
            "0.011732, 0.013453, 0.014297, 0.015565, 0.017577, 0.020847, 0.026241", \
            "0.012878, 0.014663, 0.015558, 0.01688, 0.01894, 0.022248, 0.027668", \
            "0.015257, 0.017158, 0.018116, 0.019526, 0.021692, 0.025101, 0.030602", \
            "0.019801, 0.021926, 0.02298, 0.02451, 0.026829, 0.030432, 0.036152" \
          );
        }
      }
      internal_power () {
        related_pin : "B";
        fall_power (power_template_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.009954, 0.011659, 0.012453, 0.013675, 0.015651, 0.018897, 0.024277", \
            "0.010035, 0.011732, 0.012541, 0.013775, 0.015759, 0.01901, 0.024391", \
            "0.010306, 0.011987, 0.012816, 0.014069, 0.016068, 0.019328, 0.024716", \
            "0.011077, 0.012751, 0.013603, 0.014885, 0.016909, 0.020189, 0.02559", \
            "0.012623, 0.014363, 0.015254, 0.016582, 0.018654, 0.021974, 0.027403", \
            "0.015501, 0.0174, 0.018355, 0.019767, 0.02194, 0.025358, 0.030869", \
            "0.020772, 0.022994, 0.02407, 0.02562, 0.027959, 0.031582, 0.037319" \
          );
        }
      }
    }
    pin (A) {
      direction : "input";
      max_transition : 2.5074;
      capacitance : 0.002793;
      rise_capacitance : 0.00273;
      fall_capacitance : 0.002793;
    }
    pin (B) {
      direction : "input";
      max_transition : 2.5074;
      capacitance : 0.001749;
      rise_capacitance : 0.001305;
      fall_capacitance : 0.001749;
    }
  }
}
