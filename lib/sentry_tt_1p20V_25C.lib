/* written by libsentry.characterize from the netlists of signoff extract */

library (sentry_tt_1p20V_25C) {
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
  nom_temperature : 25;
  nom_voltage : 1.2;
  slew_derate_from_library : 1;
  slew_lower_threshold_pct_fall : 20;
  slew_lower_threshold_pct_rise : 20;
  slew_upper_threshold_pct_fall : 80;
  slew_upper_threshold_pct_rise : 80;
  operating_conditions (sentry_tt_1p20V_25C) {
    process : 1;
    temperature : 25;
    voltage : 1.2;
  }
  default_operating_conditions : sentry_tt_1p20V_25C;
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
    cell_leakage_power : 50.6919;
    leakage_power () {
      value : 63.0058;
      when : "!A&Y";
    }
    leakage_power () {
      value : 38.378;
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
            "0.07556, 0.336498, 0.517149, 0.81596, 1.31634, 2.15036, 3.54047", \
            "0.110179, 0.376428, 0.557756, 0.857027, 1.35771, 2.19192, 3.58214", \
            "0.152423, 0.421769, 0.603625, 0.903299, 1.40426, 2.23865, 3.62899", \
            "0.233333, 0.515428, 0.698192, 0.998608, 1.50012, 2.3349, 3.72549", \
            "0.380085, 0.703062, 0.887832, 1.1898, 1.69252, 2.52815, 3.91932", \
            "0.645939, 1.07092, 1.26267, 1.56936, 2.07533, 2.91322, 4.30591", \
            "1.10542, 1.73825, 1.98674, 2.31512, 2.83299, 3.67846, 5.07601" \
          );
        }
        rise_transition (delay_template_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.04671, 0.36259, 0.58318, 0.94812, 1.5593, 2.57796, 4.27577", \
            "0.04707, 0.36286, 0.58343, 0.94834, 1.55946, 2.5781, 4.27587", \
            "0.04995, 0.36293, 0.58349, 0.9484, 1.55952, 2.57814, 4.27591", \
            "0.0637, 0.363, 0.58356, 0.94846, 1.55958, 2.57819, 4.27595", \
            "0.07998, 0.36307, 0.58361, 0.94852, 1.55963, 2.57824, 4.27599", \
            "0.0973, 0.38707, 0.58713, 0.94857, 1.55968, 2.57829, 4.27604", \
            "0.12008, 0.48224, 0.65614, 0.9707, 1.55973, 2.57834, 4.27606" \
          );
        }
        cell_fall (delay_template_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.06165, 0.256863, 0.392634, 0.617287, 0.993579, 1.62084, 2.66636", \
            "0.10055, 0.300798, 0.437006, 0.661933, 1.0384, 1.66577, 2.71135", \
            "0.144606, 0.348494, 0.485126, 0.710348, 1.08701, 1.7145, 2.76016", \
            "0.225774, 0.444887, 0.582471, 0.808367, 1.18549, 1.81328, 2.85912", \
            "0.372722, 0.63581, 0.775999, 1.00375, 1.38213, 2.01074, 3.05711", \
            "0.637211, 1.00565, 1.15599, 1.38982, 1.77231, 2.40356, 3.4516", \
            "1.10168, 1.66006, 1.87453, 2.14429, 2.54146, 3.18231, 4.23634" \
          );
        }
        fall_transition (delay_template_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.03389, 0.26186, 0.42138, 0.68533, 1.12743, 1.86434, 3.09257", \
            "0.03408, 0.26215, 0.42165, 0.68557, 1.12764, 1.8645, 3.0927", \
            "0.03779, 0.26222, 0.42172, 0.68564, 1.1277, 1.86456, 3.09274", \
            "0.04967, 0.2623, 0.42179, 0.6857, 1.12775, 1.86461, 3.09278", \
            "0.06376, 0.26368, 0.42185, 0.68575, 1.1278, 1.86466, 3.09283", \
            "0.07967, 0.29646, 0.43225, 0.68581, 1.12786, 1.8647, 3.09287", \
            "0.09996, 0.38887, 0.51633, 0.72669, 1.13127, 1.86475, 3.09291" \
          );
        }
      }
      internal_power () {
        related_pin : "A";
        rise_power (power_template_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.007324, 0.012046, 0.014781, 0.01896, 0.025642, 0.036492, 0.054371", \
            "0.007228, 0.012585, 0.015404, 0.019641, 0.026361, 0.037235, 0.055129", \
            "0.008105, 0.013918, 0.0168, 0.021081, 0.027828, 0.038716, 0.056618", \
            "0.010073, 0.016933, 0.019941, 0.024308, 0.031107, 0.042024, 0.059941", \
            "0.014074, 0.022958, 0.026284, 0.030865, 0.037793, 0.048778, 0.066731", \
            "0.021386, 0.034027, 0.03841, 0.043712, 0.051059, 0.062262, 0.080319", \
            "0.032924, 0.052634, 0.059774, 0.067689, 0.076753, 0.088873, 0.107363" \
          );
        }
        fall_power (power_template_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.002603, 0.007534, 0.010966, 0.016642, 0.026147, 0.041984, 0.068375", \
            "0.002817, 0.008452, 0.011936, 0.017645, 0.027172, 0.043024, 0.069424", \
            "0.003878, 0.010117, 0.013659, 0.019408, 0.02896, 0.044829, 0.071239", \
            "0.006052, 0.013589, 0.017276, 0.023123, 0.032741, 0.04865, 0.075086", \
            "0.010233, 0.020196, 0.024308, 0.030448, 0.040261, 0.056295, 0.082809", \
            "0.017571, 0.031778, 0.037257, 0.044398, 0.054874, 0.071329, 0.098105", \
            "0.02926, 0.050899, 0.05918, 0.069383, 0.082271, 0.100291, 0.128037" \
          );
        }
      }
    }
    pin (A) {
      direction : "input";
      max_transition : 2.5074;
      capacitance : 0.00379;
      rise_capacitance : 0.00379;
      fall_capacitance : 0.00379;
    }
  }
  cell (sentry_celem2_1) {
    area : 12.7008;
    cell_leakage_power : 156.295;
    leakage_power () {
      value : 163.136;
      when : "!A&!B&!Q";
    }
    leakage_power () {
      value : 157.289;
      when : "!A&B&!Q";
    }
    leakage_power () {
      value : 181.103;
      when : "!A&B&Q";
    }
    leakage_power () {
      value : 159.499;
      when : "A&!B&!Q";
    }
    leakage_power () {
      value : 154.03;
      when : "A&!B&Q";
    }
    leakage_power () {
      value : 122.712;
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
            "0.069075, 0.136741, 0.181042, 0.253829, 0.375366, 0.57769, 0.914746", \
            "0.098023, 0.165673, 0.210052, 0.282905, 0.40449, 0.606836, 0.943891", \
            "0.121561, 0.18966, 0.234057, 0.306952, 0.428578, 0.630957, 0.968033", \
            "0.156676, 0.226585, 0.271125, 0.344041, 0.465678, 0.668087, 1.00519", \
            "0.203898, 0.278494, 0.323325, 0.396652, 0.518717, 0.721336, 1.0586", \
            "0.259083, 0.345675, 0.391525, 0.465572, 0.588567, 0.792537, 1.1311", \
            "0.312991, 0.422662, 0.47285, 0.549486, 0.674723, 0.881362, 1.22338" \
          );
        }
        rise_transition (delay_template_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.02805, 0.1155, 0.17793, 0.28147, 0.45496, 0.74417, 1.22621", \
            "0.02831, 0.1155, 0.17792, 0.28143, 0.4549, 0.7441, 1.22614", \
            "0.03066, 0.11576, 0.17796, 0.28143, 0.4549, 0.7441, 1.22613", \
            "0.03579, 0.11732, 0.17881, 0.28182, 0.45497, 0.74409, 1.22612", \
            "0.04593, 0.12111, 0.18126, 0.28348, 0.45611, 0.74462, 1.22615", \
            "0.06236, 0.13064, 0.18709, 0.28695, 0.45879, 0.74696, 1.22783", \
            "0.08363, 0.15133, 0.20176, 0.29542, 0.46371, 0.7512, 1.23219" \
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
            "0.098589, 0.168835, 0.210969, 0.279081, 0.391946, 0.57922, 0.890783", \
            "0.127065, 0.197419, 0.23963, 0.307794, 0.420684, 0.607958, 0.919499", \
            "0.155082, 0.225867, 0.268191, 0.336448, 0.449406, 0.636724, 0.948291", \
            "0.20402, 0.278728, 0.321559, 0.390108, 0.503275, 0.690738, 1.0024", \
            "0.286467, 0.369027, 0.414236, 0.485124, 0.600017, 0.788503, 1.10087", \
            "0.427035, 0.522756, 0.57197, 0.647349, 0.767754, 0.962299, 1.27925", \
            "0.672068, 0.788648, 0.844892, 0.928049, 1.05752, 1.26335, 1.59479" \
          );
        }
        fall_transition (delay_template_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.03333, 0.10189, 0.15013, 0.23068, 0.36622, 0.59252, 0.96987", \
            "0.03331, 0.10187, 0.15012, 0.23065, 0.36617, 0.59244, 0.96977", \
            "0.03452, 0.10202, 0.15019, 0.23066, 0.36617, 0.59243, 0.96975", \
            "0.0391, 0.10434, 0.15139, 0.231, 0.36618, 0.59242, 0.96974", \
            "0.04626, 0.11026, 0.15655, 0.23498, 0.36837, 0.59287, 0.96974", \
            "0.05583, 0.11911, 0.16447, 0.24229, 0.37555, 0.59916, 0.97282", \
            "0.06711, 0.13142, 0.17572, 0.25243, 0.38541, 0.61029, 0.98558" \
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
            "0.071912, 0.139903, 0.18417, 0.256899, 0.378373, 0.580654, 0.917675", \
            "0.103579, 0.171346, 0.215795, 0.288669, 0.410216, 0.612498, 0.949493", \
            "0.129594, 0.197739, 0.242201, 0.315158, 0.436789, 0.639131, 0.976146", \
            "0.1667, 0.236266, 0.281096, 0.35408, 0.475746, 0.678153, 1.01522", \
            "0.214704, 0.288883, 0.333635, 0.407123, 0.529638, 0.732353, 1.06962", \
            "0.269397, 0.35683, 0.402393, 0.47637, 0.599526, 0.803921, 1.14307", \
            "0.321667, 0.434516, 0.484959, 0.561814, 0.687482, 0.8947, 1.23745" \
          );
        }
        rise_transition (delay_template_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.02804, 0.11557, 0.17801, 0.28155, 0.45503, 0.74422, 1.22626", \
            "0.02835, 0.11551, 0.17792, 0.28143, 0.45492, 0.74412, 1.22616", \
            "0.03108, 0.11581, 0.17794, 0.28143, 0.45491, 0.74409, 1.22613", \
            "0.03731, 0.11792, 0.17939, 0.28223, 0.455, 0.74409, 1.22611", \
            "0.04929, 0.12155, 0.18179, 0.28438, 0.45695, 0.74516, 1.22615", \
            "0.06715, 0.13177, 0.18755, 0.2874, 0.45962, 0.74811, 1.22876", \
            "0.0894, 0.15409, 0.20317, 0.29588, 0.4641, 0.75196, 1.23339" \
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
            "0.101212, 0.171614, 0.213698, 0.281771, 0.394619, 0.581901, 0.893492", \
            "0.132806, 0.20324, 0.245466, 0.313609, 0.426458, 0.613692, 0.925209", \
            "0.167649, 0.238274, 0.280647, 0.348931, 0.461885, 0.64918, 0.960723", \
            "0.229708, 0.304198, 0.346934, 0.415488, 0.528662, 0.716113, 1.02775", \
            "0.334588, 0.417527, 0.462781, 0.533902, 0.648579, 0.836952, 1.14923", \
            "0.515159, 0.614101, 0.663746, 0.739479, 0.860197, 1.05502, 1.37143", \
            "0.835892, 0.960874, 1.01931, 1.10449, 1.23568, 1.44266, 1.77457" \
          );
        }
        fall_transition (delay_template_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.03329, 0.10194, 0.15025, 0.23081, 0.36634, 0.59263, 0.96996", \
            "0.03336, 0.10188, 0.15011, 0.23064, 0.36618, 0.59244, 0.96979", \
            "0.03422, 0.102, 0.15014, 0.23064, 0.36616, 0.59242, 0.96974", \
            "0.03984, 0.10424, 0.15118, 0.23085, 0.36617, 0.59241, 0.96973", \
            "0.04847, 0.11017, 0.15656, 0.23488, 0.36818, 0.59257, 0.96973", \
            "0.05944, 0.11883, 0.16354, 0.24125, 0.37496, 0.59849, 0.97215", \
            "0.07139, 0.13154, 0.1744, 0.25012, 0.38275, 0.60788, 0.98347" \
          );
        }
      }
      internal_power () {
        related_pin : "A";
        rise_power (power_template_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.006555, 0.00749, 0.007826, 0.008312, 0.009076, 0.010315, 0.012358", \
            "0.00651, 0.007434, 0.007796, 0.008306, 0.009088, 0.010339, 0.012389", \
            "0.006603, 0.007513, 0.007895, 0.008427, 0.009227, 0.010491, 0.012551", \
            "0.006857, 0.007724, 0.008125, 0.008684, 0.009513, 0.010801, 0.012876", \
            "0.007454, 0.008243, 0.008649, 0.00923, 0.010093, 0.011417, 0.013523", \
            "0.008693, 0.009376, 0.009776, 0.010363, 0.011251, 0.012618, 0.014774", \
            "0.011117, 0.011661, 0.012056, 0.012646, 0.013549, 0.014951, 0.017166" \
          );
        }
        fall_power (power_template_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.013192, 0.015639, 0.016813, 0.018617, 0.021526, 0.026293, 0.03418", \
            "0.013498, 0.01593, 0.017122, 0.018938, 0.021854, 0.026624, 0.034511", \
            "0.014097, 0.01653, 0.017748, 0.01959, 0.022526, 0.027309, 0.035204", \
            "0.015404, 0.0179, 0.019174, 0.021073, 0.024058, 0.028878, 0.036797", \
            "0.018033, 0.020643, 0.022001, 0.024014, 0.027125, 0.032053, 0.040054", \
            "0.023003, 0.025852, 0.027321, 0.029485, 0.032802, 0.037986, 0.046247", \
            "0.032129, 0.035431, 0.03709, 0.039488, 0.0431, 0.048669, 0.057435" \
          );
        }
      }
      internal_power () {
        related_pin : "B";
        rise_power (power_template_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.007495, 0.008513, 0.008832, 0.009294, 0.010033, 0.011252, 0.013281", \
            "0.007434, 0.008409, 0.008792, 0.009308, 0.010078, 0.01131, 0.013341", \
            "0.007506, 0.008439, 0.008844, 0.009395, 0.0102, 0.011454, 0.013497", \
            "0.007754, 0.008608, 0.009021, 0.0096, 0.010445, 0.011739, 0.013808", \
            "0.008381, 0.009136, 0.00954, 0.010125, 0.011001, 0.012339, 0.014453", \
            "0.009755, 0.010386, 0.010776, 0.011356, 0.012244, 0.013616, 0.015782", \
            "0.012485, 0.012962, 0.013343, 0.013922, 0.014816, 0.016217, 0.018435" \
          );
        }
        fall_power (power_template_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.012965, 0.015465, 0.016623, 0.018409, 0.021304, 0.026061, 0.033942", \
            "0.013239, 0.015689, 0.016887, 0.018701, 0.021608, 0.026368, 0.034246", \
            "0.014069, 0.016476, 0.017709, 0.019561, 0.022498, 0.027276, 0.035163", \
            "0.015863, 0.018307, 0.019585, 0.021496, 0.024493, 0.029316, 0.037232", \
            "0.019299, 0.021877, 0.023229, 0.025247, 0.028365, 0.033299, 0.0413", \
            "0.025658, 0.028559, 0.030036, 0.032208, 0.035532, 0.040723, 0.04898", \
            "0.037327, 0.040851, 0.042575, 0.045035, 0.0487, 0.054306, 0.063089" \
          );
        }
      }
    }
    pin (A) {
      direction : "input";
      max_transition : 2.5074;
      capacitance : 0.002483;
      rise_capacitance : 0.00247;
      fall_capacitance : 0.002483;
    }
    pin (B) {
      direction : "input";
      max_transition : 2.5074;
      capacitance : 0.003081;
      rise_capacitance : 0.003077;
      fall_capacitance : 0.003081;
    }
  }
  cell (sentry_acelem2_1) {
    area : 12.7008;
    cell_leakage_power : 159.028;
    leakage_power () {
      value : 177.798;
      when : "!A&!B&!Q";
    }
    leakage_power () {
      value : 159.499;
      when : "!A&B&!Q";
    }
    leakage_power () {
      value : 181.103;
      when : "!A&B&Q";
    }
    leakage_power () {
      value : 154.03;
      when : "A&!B&Q";
    }
    leakage_power () {
      value : 122.712;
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
            "0.054847, 0.119961, 0.163623, 0.235551, 0.355773, 0.556001, 0.889616", \
            "0.088572, 0.153604, 0.197434, 0.269512, 0.38985, 0.590156, 0.923821", \
            "0.11457, 0.179688, 0.223494, 0.295598, 0.41598, 0.616327, 0.950025", \
            "0.153705, 0.219828, 0.263709, 0.335819, 0.456206, 0.656584, 0.990317", \
            "0.210803, 0.280354, 0.324319, 0.396716, 0.51749, 0.718078, 1.05196", \
            "0.293872, 0.372196, 0.416613, 0.489507, 0.611029, 0.812777, 1.14781", \
            "0.418705, 0.514403, 0.561121, 0.635727, 0.759157, 0.963141, 1.30096" \
          );
        }
        rise_transition (delay_template_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.02373, 0.11261, 0.17504, 0.27838, 0.45142, 0.73988, 1.22068", \
            "0.02469, 0.11263, 0.17506, 0.27837, 0.45144, 0.7399, 1.22069", \
            "0.02773, 0.11291, 0.17514, 0.27841, 0.45145, 0.7399, 1.22069", \
            "0.03439, 0.11422, 0.17597, 0.27888, 0.45159, 0.73993, 1.2207", \
            "0.04641, 0.11789, 0.17813, 0.28044, 0.45274, 0.74053, 1.2208", \
            "0.06419, 0.1281, 0.1839, 0.28374, 0.45547, 0.74296, 1.22252", \
            "0.08668, 0.15065, 0.19961, 0.29232, 0.46036, 0.7474, 1.22716" \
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
            "0.10544, 0.176455, 0.218674, 0.28683, 0.399704, 0.58696, 0.898482", \
            "0.133428, 0.204477, 0.246795, 0.315026, 0.427953, 0.615243, 0.926785", \
            "0.16163, 0.23305, 0.275485, 0.343813, 0.456812, 0.64415, 0.955723", \
            "0.211433, 0.286966, 0.329911, 0.398538, 0.511753, 0.699242, 1.01091", \
            "0.297083, 0.380084, 0.42543, 0.496467, 0.611419, 0.799856, 1.11218", \
            "0.445357, 0.540752, 0.589862, 0.66509, 0.785306, 0.979689, 1.29635", \
            "0.708353, 0.823391, 0.879103, 0.961615, 1.09026, 1.29509, 1.62545" \
          );
        }
        fall_transition (delay_template_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.03372, 0.10225, 0.15045, 0.23091, 0.36638, 0.59262, 0.96993", \
            "0.03387, 0.1023, 0.15044, 0.2309, 0.36637, 0.59261, 0.96993", \
            "0.0348, 0.10243, 0.15048, 0.2309, 0.36638, 0.59262, 0.96993", \
            "0.03946, 0.10486, 0.15179, 0.23125, 0.36641, 0.59262, 0.96993", \
            "0.04618, 0.11063, 0.15705, 0.23551, 0.36877, 0.59311, 0.96992", \
            "0.05535, 0.11913, 0.1646, 0.24256, 0.37595, 0.59958, 0.97313", \
            "0.0663, 0.13121, 0.17569, 0.25252, 0.38547, 0.61035, 0.98576" \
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
            "0.099069, 0.169991, 0.21221, 0.280367, 0.393243, 0.580503, 0.892029", \
            "0.131815, 0.202817, 0.245183, 0.313454, 0.426411, 0.613718, 0.925274", \
            "0.167016, 0.238212, 0.280697, 0.349084, 0.462134, 0.649507, 0.961103", \
            "0.229975, 0.304763, 0.347578, 0.416203, 0.529444, 0.716956, 1.02865", \
            "0.335942, 0.419501, 0.464717, 0.535655, 0.650256, 0.83863, 1.15091", \
            "0.517674, 0.617578, 0.667305, 0.742963, 0.863439, 1.05785, 1.3741", \
            "0.839872, 0.966112, 1.02474, 1.10994, 1.24095, 1.44756, 1.77892" \
          );
        }
        fall_transition (delay_template_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.03381, 0.10228, 0.15044, 0.2309, 0.36637, 0.59261, 0.96992", \
            "0.03378, 0.10231, 0.15045, 0.2309, 0.36638, 0.59262, 0.96993", \
            "0.03464, 0.10243, 0.15048, 0.23091, 0.36637, 0.59262, 0.96993", \
            "0.04015, 0.10442, 0.1514, 0.23112, 0.3664, 0.59262, 0.96993", \
            "0.04888, 0.11036, 0.15651, 0.23472, 0.36809, 0.59275, 0.96993", \
            "0.06008, 0.11946, 0.16387, 0.24125, 0.37462, 0.59814, 0.97201", \
            "0.07223, 0.13259, 0.1752, 0.25054, 0.38277, 0.60758, 0.98294" \
          );
        }
      }
      internal_power () {
        related_pin : "A";
        rise_power (power_template_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.007118, 0.007998, 0.008312, 0.008777, 0.009521, 0.010738, 0.012749", \
            "0.006991, 0.007887, 0.008252, 0.008764, 0.009541, 0.010781, 0.012806", \
            "0.007224, 0.008089, 0.008471, 0.009006, 0.009808, 0.011065, 0.013104", \
            "0.007832, 0.008667, 0.009059, 0.009615, 0.010442, 0.011724, 0.013781", \
            "0.00924, 0.010019, 0.010414, 0.010982, 0.011833, 0.013144, 0.015229", \
            "0.012178, 0.012892, 0.013284, 0.013858, 0.014727, 0.016069, 0.018194", \
            "0.018106, 0.018728, 0.01912, 0.019702, 0.020589, 0.021964, 0.024138" \
          );
        }
        fall_power (power_template_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.014233, 0.01672, 0.017891, 0.019686, 0.022584, 0.027337, 0.035209", \
            "0.014415, 0.016879, 0.018074, 0.019891, 0.022805, 0.027569, 0.035447", \
            "0.01499, 0.017452, 0.018675, 0.020518, 0.023453, 0.028232, 0.03612", \
            "0.016327, 0.018854, 0.020134, 0.022035, 0.025021, 0.029837, 0.03775", \
            "0.019122, 0.021763, 0.023127, 0.025143, 0.028251, 0.033173, 0.041166", \
            "0.024479, 0.027345, 0.02882, 0.030985, 0.034294, 0.039462, 0.047702", \
            "0.034522, 0.037795, 0.039446, 0.041835, 0.04543, 0.050967, 0.059686" \
          );
        }
      }
      internal_power () {
        related_pin : "B";
        fall_power (power_template_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.012713, 0.015172, 0.016341, 0.018135, 0.021033, 0.025787, 0.033659", \
            "0.01316, 0.01559, 0.016797, 0.018625, 0.021548, 0.026317, 0.034199", \
            "0.014054, 0.016449, 0.017683, 0.019543, 0.022495, 0.027285, 0.035181", \
            "0.015917, 0.018354, 0.019629, 0.02154, 0.024542, 0.029373, 0.037298", \
            "0.019406, 0.021993, 0.023343, 0.025355, 0.028469, 0.033402, 0.041406", \
            "0.025802, 0.028726, 0.030206, 0.032377, 0.035696, 0.040878, 0.049126", \
            "0.037514, 0.041069, 0.0428, 0.045263, 0.048926, 0.054524, 0.063293" \
          );
        }
      }
    }
    pin (A) {
      direction : "input";
      max_transition : 2.5074;
      capacitance : 0.002919;
      rise_capacitance : 0.002856;
      fall_capacitance : 0.002919;
    }
    pin (B) {
      direction : "input";
      max_transition : 2.5074;
      capacitance : 0.001809;
      rise_capacitance : 0.001363;
      fall_capacitance : 0.001809;
    }
  }
}
