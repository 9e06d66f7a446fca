/* omsticks_typ_1p20V_25C: omsticks row cells, NLDM, characterised with ngspice on Magic-extracted
   netlists at mos_tt 1.20 V 25 C by omsticks.views.liberty. */
library (omsticks_typ_1p20V_25C) {
  delay_model : table_lookup;
  capacitive_load_unit (1,pf);
  current_unit : "1uA";
  leakage_power_unit : "1pW";
  time_unit : "1ns";
  voltage_unit : "1V";
  pulling_resistance_unit : "1kohm";
  input_threshold_pct_fall : 50;
  input_threshold_pct_rise : 50;
  output_threshold_pct_fall : 50;
  output_threshold_pct_rise : 50;
  slew_lower_threshold_pct_fall : 20;
  slew_lower_threshold_pct_rise : 20;
  slew_upper_threshold_pct_fall : 80;
  slew_upper_threshold_pct_rise : 80;
  slew_derate_from_library : 1;
  default_cell_leakage_power : 0;
  default_fanout_load : 1;
  default_inout_pin_cap : 0.002;
  default_input_pin_cap : 0.002;
  default_output_pin_cap : 0;
  default_max_transition : 2.5074;
  nom_process : 1;
  nom_temperature : 25;
  nom_voltage : 1.2;
  voltage_map (VDD, 1.2);
  voltage_map (VSS, 0);
  operating_conditions (omsticks_typ_1p20V_25C) {
    process : 1;
    temperature : 25;
    voltage : 1.2;
  }
  default_operating_conditions : omsticks_typ_1p20V_25C;
  lu_table_template (delay_7x7) {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
    index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
  }
  power_lut_template (power_7x7) {
    variable_1 : input_transition_time;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
    index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
  }
  cell (om_buf_1) {
    area : 12.7008;
    cell_leakage_power : 86.6449;
    leakage_power () {
      value : 96.324;
      when : "!A";
    }
    leakage_power () {
      value : 76.9657;
      when : "A";
    }
    pg_pin (VDD) {
      voltage_name : VDD;
      pg_type : primary_power;
    }
    pg_pin (VSS) {
      voltage_name : VSS;
      pg_type : primary_ground;
    }
    pin (A) {
      direction : input;
      related_power_pin : "VDD";
      related_ground_pin : "VSS";
      capacitance : 0.00341624;
      rise_capacitance : 0.00341217;
      fall_capacitance : 0.00342031;
    }
    pin (Y) {
      direction : output;
      related_power_pin : "VDD";
      related_ground_pin : "VSS";
      function : "A";
      max_capacitance : 0.3;
      timing () {
        related_pin : "A";
        timing_sense : positive_unate;
        timing_type : combinational;
        cell_rise (delay_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0466192, 0.12574, 0.179089, 0.267172, 0.414585, 0.660247, 1.06966", \
            "0.0782267, 0.157505, 0.210999, 0.299208, 0.446711, 0.692426, 1.10187", \
            "0.100077, 0.1803, 0.233769, 0.321988, 0.469515, 0.715249, 1.12471", \
            "0.130882, 0.213178, 0.266817, 0.355001, 0.502463, 0.74817, 1.15762", \
            "0.172121, 0.25969, 0.313063, 0.401295, 0.548964, 0.794508, 1.20386", \
            "0.226117, 0.325774, 0.379066, 0.467097, 0.614491, 0.860214, 1.26957", \
            "0.296728, 0.419771, 0.474637, 0.563609, 0.711839, 0.95774, 1.36702" \
          );
        }
        rise_transition (delay_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0159284, 0.125342, 0.202477, 0.330057, 0.543686, 0.89975, 1.49322", \
            "0.0174308, 0.125361, 0.202466, 0.330055, 0.543692, 0.899763, 1.49323", \
            "0.0205781, 0.125719, 0.202544, 0.330052, 0.543691, 0.899766, 1.49323", \
            "0.0263443, 0.126825, 0.203378, 0.330546, 0.543766, 0.899765, 1.49323", \
            "0.03582, 0.128831, 0.204575, 0.331642, 0.544694, 0.900234, 1.49323", \
            "0.049832, 0.135489, 0.208067, 0.333575, 0.546209, 0.901423, 1.49414", \
            "0.0707204, 0.154424, 0.22057, 0.34157, 0.551707, 0.904962, 1.4962" \
          );
        }
        cell_fall (delay_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0510791, 0.117016, 0.160043, 0.231, 0.349698, 0.547459, 0.877014", \
            "0.0820305, 0.148535, 0.191664, 0.2627, 0.381454, 0.579248, 0.908825", \
            "0.103023, 0.171654, 0.214746, 0.285772, 0.404522, 0.602318, 0.931898", \
            "0.131567, 0.203092, 0.246644, 0.317936, 0.436542, 0.634258, 0.963789", \
            "0.167801, 0.245218, 0.288571, 0.359856, 0.479044, 0.676853, 1.00618", \
            "0.2115, 0.301023, 0.34487, 0.416054, 0.534892, 0.732876, 1.06289", \
            "0.261235, 0.372356, 0.419266, 0.492197, 0.612425, 0.810992, 1.14065" \
          );
        }
        fall_transition (delay_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0150407, 0.0963465, 0.1544, 0.250581, 0.411695, 0.680251, 1.12786", \
            "0.0164589, 0.096417, 0.154407, 0.250581, 0.411695, 0.680255, 1.12787", \
            "0.0196421, 0.0973298, 0.15469, 0.250589, 0.4117, 0.680256, 1.12787", \
            "0.0252699, 0.0995261, 0.15648, 0.25178, 0.412143, 0.680257, 1.12787", \
            "0.0342757, 0.102888, 0.158475, 0.253638, 0.413921, 0.681538, 1.12817", \
            "0.0478896, 0.111784, 0.163992, 0.2565, 0.415937, 0.683724, 1.13004", \
            "0.0685496, 0.132828, 0.180037, 0.267984, 0.423828, 0.688638, 1.13334" \
          );
        }
      }
      internal_power () {
        related_pin : "A";
        rise_power (power_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.00314132, 0.0035181, 0.0035337, 0.00354018, 0.00354282, 0.00354282, 0.00354162", \
            "0.00280897, 0.00318414, 0.00323706, 0.00327294, 0.00329562, 0.00330882, 0.00331362", \
            "0.00286594, 0.0031989, 0.00326346, 0.00331302, 0.00334722, 0.00336882, 0.00338082", \
            "0.00316402, 0.00342822, 0.00349974, 0.00356106, 0.00360882, 0.00364122, 0.00366042", \
            "0.00399271, 0.00415314, 0.00422022, 0.00428778, 0.00434682, 0.00439122, 0.00441882", \
            "0.00594203, 0.00594606, 0.00600162, 0.00606378, 0.00612642, 0.00618042, 0.00621162", \
            "0.0102366, 0.0099657, 0.00999282, 0.0100381, 0.0100924, 0.0101488, 0.0101332" \
          );
        }
        fall_power (power_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.007932, 0.00831408, 0.00833152, 0.00834137, 0.00834702, 0.00834989, 0.00835148", \
            "0.00767518, 0.00808909, 0.00813806, 0.00817073, 0.00819181, 0.00820429, 0.00821195", \
            "0.00773974, 0.0081274, 0.00819041, 0.00823585, 0.00826661, 0.00828562, 0.00829758", \
            "0.00805301, 0.00837697, 0.00845236, 0.00851146, 0.00855377, 0.00858218, 0.00860078", \
            "0.00889614, 0.00911225, 0.00918942, 0.00926021, 0.00931608, 0.0093553, 0.00938302", \
            "0.0108607, 0.0109025, 0.0109731, 0.0110449, 0.01111, 0.0111614, 0.0112026", \
            "0.0151739, 0.0149083, 0.0149537, 0.0150148, 0.0150799, 0.0151393, 0.0152159" \
          );
        }
      }
    }
  }
  cell (om_buf_2) {
    area : 14.5152;
    cell_leakage_power : 134.807;
    leakage_power () {
      value : 161.127;
      when : "!A";
    }
    leakage_power () {
      value : 108.486;
      when : "A";
    }
    pg_pin (VDD) {
      voltage_name : VDD;
      pg_type : primary_power;
    }
    pg_pin (VSS) {
      voltage_name : VSS;
      pg_type : primary_ground;
    }
    pin (A) {
      direction : input;
      related_power_pin : "VDD";
      related_ground_pin : "VSS";
      capacitance : 0.00341781;
      rise_capacitance : 0.00341423;
      fall_capacitance : 0.00342139;
    }
    pin (Y) {
      direction : output;
      related_power_pin : "VDD";
      related_ground_pin : "VSS";
      function : "A";
      max_capacitance : 0.6;
      timing () {
        related_pin : "A";
        timing_sense : positive_unate;
        timing_type : combinational;
        cell_rise (delay_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.002, 0.0468, 0.078, 0.1296, 0.216, 0.36, 0.6");
          values ( \
            "0.0562009, 0.13729, 0.190749, 0.278907, 0.426368, 0.672062, 1.0815", \
            "0.0903303, 0.171211, 0.224788, 0.313051, 0.460593, 0.706332, 1.1158", \
            "0.117475, 0.199393, 0.25293, 0.341202, 0.488769, 0.734531, 1.14401", \
            "0.156256, 0.241521, 0.29498, 0.383037, 0.53049, 0.776197, 1.18566", \
            "0.208866, 0.301343, 0.354506, 0.442493, 0.589823, 0.835216, 1.24449", \
            "0.278574, 0.38562, 0.438503, 0.525902, 0.672776, 0.918049, 1.32698", \
            "0.370845, 0.503195, 0.558235, 0.645658, 0.792331, 1.03716, 1.44573" \
          );
        }
        rise_transition (delay_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.002, 0.0468, 0.078, 0.1296, 0.216, 0.36, 0.6");
          values ( \
            "0.0176716, 0.125516, 0.202573, 0.330133, 0.543748, 0.899808, 1.49327", \
            "0.018592, 0.125515, 0.20258, 0.330131, 0.543752, 0.899819, 1.49328", \
            "0.022678, 0.125703, 0.202591, 0.330132, 0.543751, 0.899819, 1.49328", \
            "0.0301324, 0.127291, 0.203359, 0.330441, 0.543755, 0.899819, 1.49328", \
            "0.0418204, 0.131053, 0.205464, 0.331787, 0.544652, 0.900155, 1.49328", \
            "0.0591684, 0.141072, 0.210792, 0.334583, 0.546631, 0.901544, 1.49412", \
            "0.0854038, 0.166165, 0.227313, 0.343871, 0.552, 0.905115, 1.49638" \
          );
        }
        cell_fall (delay_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.002, 0.0468, 0.078, 0.1296, 0.216, 0.36, 0.6");
          values ( \
            "0.0637469, 0.13394, 0.177214, 0.248323, 0.367115, 0.56493, 0.89452", \
            "0.0966038, 0.166814, 0.210178, 0.281355, 0.400191, 0.598037, 0.927646", \
            "0.123599, 0.195347, 0.238701, 0.309883, 0.428734, 0.626591, 0.956209", \
            "0.161102, 0.237158, 0.280819, 0.351824, 0.470496, 0.668253, 0.997811", \
            "0.209791, 0.293495, 0.337131, 0.408309, 0.527263, 0.724661, 1.05392", \
            "0.270254, 0.367771, 0.412142, 0.483036, 0.601404, 0.798949, 1.12834", \
            "0.342613, 0.462761, 0.510876, 0.583175, 0.701793, 0.899043, 1.22787" \
          );
        }
        fall_transition (delay_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.002, 0.0468, 0.078, 0.1296, 0.216, 0.36, 0.6");
          values ( \
            "0.0184412, 0.0987489, 0.156357, 0.252342, 0.413402, 0.681933, 1.12954", \
            "0.018889, 0.0987844, 0.156367, 0.252348, 0.413407, 0.681939, 1.12954", \
            "0.0228908, 0.0992632, 0.156487, 0.252363, 0.413407, 0.681939, 1.12954", \
            "0.0300591, 0.10252, 0.158347, 0.2532, 0.413515, 0.681941, 1.12954", \
            "0.0416803, 0.10834, 0.162265, 0.256016, 0.415444, 0.682929, 1.12959", \
            "0.0589986, 0.120938, 0.170438, 0.260561, 0.418532, 0.685541, 1.13159", \
            "0.0852255, 0.147685, 0.190947, 0.274181, 0.426714, 0.690542, 1.1353" \
          );
        }
      }
      internal_power () {
        related_pin : "A";
        rise_power (power_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.002, 0.0468, 0.078, 0.1296, 0.216, 0.36, 0.6");
          values ( \
            "0.00652904, 0.00736487, 0.00742127, 0.00745199, 0.00746879, 0.00747839, 0.00747959", \
            "0.00616673, 0.00689843, 0.00701519, 0.00709679, 0.00714959, 0.00718079, 0.00719519", \
            "0.00618861, 0.00681203, 0.00694835, 0.00705599, 0.00713279, 0.00718199, 0.00720839", \
            "0.00647489, 0.00691835, 0.00706091, 0.00718919, 0.00729119, 0.00736319, 0.00740519", \
            "0.00735309, 0.00750155, 0.00762983, 0.00776279, 0.00788399, 0.00797879, 0.00803759", \
            "0.00949223, 0.00914771, 0.00923519, 0.00934679, 0.00946679, 0.00957719, 0.00964199", \
            "0.014273, 0.0130515, 0.0130584, 0.013116, 0.013206, 0.0133092, 0.0132588" \
          );
        }
        fall_power (power_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.002, 0.0468, 0.078, 0.1296, 0.216, 0.36, 0.6");
          values ( \
            "0.0111412, 0.0120243, 0.0120846, 0.0121215, 0.0121434, 0.0121561, 0.0121638", \
            "0.0108396, 0.0116685, 0.0117792, 0.0118545, 0.0119031, 0.0119332, 0.0119517", \
            "0.0108759, 0.0116099, 0.0117473, 0.011849, 0.0119186, 0.0119633, 0.0119916", \
            "0.0111904, 0.0117358, 0.0118912, 0.0120187, 0.0121129, 0.0121772, 0.0122193", \
            "0.0121136, 0.012327, 0.0124788, 0.0126222, 0.0127406, 0.0128271, 0.0128888", \
            "0.0143139, 0.0139627, 0.0140814, 0.0142157, 0.0143448, 0.0144521, 0.0145399", \
            "0.0191437, 0.0178371, 0.0178785, 0.0179689, 0.0180822, 0.0181949, 0.0183551" \
          );
        }
      }
    }
  }
  cell (om_buf_4) {
    area : 19.9584;
    cell_leakage_power : 231.131;
    leakage_power () {
      value : 290.734;
      when : "!A";
    }
    leakage_power () {
      value : 171.528;
      when : "A";
    }
    pg_pin (VDD) {
      voltage_name : VDD;
      pg_type : primary_power;
    }
    pg_pin (VSS) {
      voltage_name : VSS;
      pg_type : primary_ground;
    }
    pin (A) {
      direction : input;
      related_power_pin : "VDD";
      related_ground_pin : "VSS";
      capacitance : 0.00341904;
      rise_capacitance : 0.00341518;
      fall_capacitance : 0.0034229;
    }
    pin (Y) {
      direction : output;
      related_power_pin : "VDD";
      related_ground_pin : "VSS";
      function : "A";
      max_capacitance : 1.2;
      timing () {
        related_pin : "A";
        timing_sense : positive_unate;
        timing_type : combinational;
        cell_rise (delay_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.004, 0.0936, 0.156, 0.2592, 0.432, 0.72, 1.2");
          values ( \
            "0.0771311, 0.162509, 0.21619, 0.304502, 0.452066, 0.69782, 1.1073", \
            "0.112133, 0.19727, 0.251013, 0.339395, 0.487017, 0.73281, 1.14231", \
            "0.145531, 0.230728, 0.28447, 0.372879, 0.52054, 0.766365, 1.17589", \
            "0.196652, 0.285946, 0.339336, 0.427506, 0.575067, 0.820843, 1.23035", \
            "0.267908, 0.366611, 0.41975, 0.507483, 0.65444, 0.899771, 1.30902", \
            "0.363799, 0.479716, 0.533093, 0.620009, 0.766302, 1.01102, 1.41941", \
            "0.492126, 0.634751, 0.692018, 0.778867, 0.92391, 1.16746, 1.57506" \
          );
        }
        rise_transition (delay_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.004, 0.0936, 0.156, 0.2592, 0.432, 0.72, 1.2");
          values ( \
            "0.0247152, 0.129347, 0.205941, 0.333344, 0.546914, 0.902946, 1.49639", \
            "0.0249298, 0.129343, 0.205954, 0.333344, 0.546913, 0.902954, 1.49639", \
            "0.027563, 0.129462, 0.205974, 0.33334, 0.546916, 0.902954, 1.49639", \
            "0.0368998, 0.131219, 0.206543, 0.333417, 0.546918, 0.902952, 1.49639", \
            "0.0518251, 0.137905, 0.210147, 0.335051, 0.547582, 0.90308, 1.49639", \
            "0.0747335, 0.153802, 0.219602, 0.340071, 0.550389, 0.904679, 1.49709", \
            "0.109389, 0.188322, 0.243927, 0.353897, 0.557415, 0.909055, 1.49984" \
          );
        }
        cell_fall (delay_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.004, 0.0936, 0.156, 0.2592, 0.432, 0.72, 1.2");
          values ( \
            "0.0905654, 0.168824, 0.212957, 0.284526, 0.403583, 0.60156, 0.931247", \
            "0.123883, 0.202021, 0.246205, 0.317817, 0.436904, 0.634901, 0.964601", \
            "0.156547, 0.234697, 0.27892, 0.350572, 0.469695, 0.667719, 0.997437", \
            "0.207955, 0.290305, 0.334434, 0.405909, 0.524916, 0.722881, 1.05257", \
            "0.277215, 0.368918, 0.413753, 0.485305, 0.60395, 0.801305, 1.13062", \
            "0.365835, 0.473122, 0.519576, 0.591261, 0.709467, 0.906557, 1.23517", \
            "0.475993, 0.606565, 0.657955, 0.731721, 0.84963, 1.04566, 1.3735" \
          );
        }
        fall_transition (delay_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.004, 0.0936, 0.156, 0.2592, 0.432, 0.72, 1.2");
          values ( \
            "0.0277546, 0.107036, 0.163528, 0.258635, 0.419276, 0.68768, 1.13523", \
            "0.0277759, 0.10707, 0.163538, 0.258638, 0.419279, 0.687683, 1.13523", \
            "0.0291395, 0.107243, 0.163605, 0.258657, 0.419281, 0.687683, 1.13523", \
            "0.038222, 0.110086, 0.164963, 0.259038, 0.419329, 0.687688, 1.13523", \
            "0.053505, 0.119693, 0.171566, 0.26284, 0.421002, 0.6882, 1.13524", \
            "0.0768753, 0.138384, 0.185121, 0.271601, 0.426383, 0.691398, 1.13699", \
            "0.111931, 0.173677, 0.213676, 0.291133, 0.43792, 0.698314, 1.14184" \
          );
        }
      }
      internal_power () {
        related_pin : "A";
        rise_power (power_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.004, 0.0936, 0.156, 0.2592, 0.432, 0.72, 1.2");
          values ( \
            "0.0137442, 0.0153423, 0.0155295, 0.0156495, 0.0157239, 0.0157683, 0.0157899", \
            "0.0134593, 0.0148275, 0.0150831, 0.0152715, 0.0153987, 0.0154779, 0.0155139", \
            "0.0134546, 0.0145491, 0.0148347, 0.0150711, 0.0152451, 0.0153615, 0.0154299", \
            "0.0138361, 0.0144663, 0.0147495, 0.0150171, 0.0152391, 0.0154023, 0.0155019", \
            "0.0150543, 0.0148707, 0.0150987, 0.0153543, 0.0156015, 0.0158067, 0.0159339", \
            "0.0180447, 0.0163803, 0.0164847, 0.0166635, 0.0168867, 0.0171075, 0.0172419", \
            "0.0245025, 0.0202863, 0.0201603, 0.0201747, 0.0202875, 0.0204627, 0.0202779" \
          );
        }
        fall_power (power_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.004, 0.0936, 0.156, 0.2592, 0.432, 0.72, 1.2");
          values ( \
            "0.0180813, 0.0197691, 0.0199654, 0.0200954, 0.0201771, 0.0202275, 0.0202585", \
            "0.0178228, 0.0193437, 0.0195957, 0.0197745, 0.0198933, 0.0199682, 0.0200149", \
            "0.0178381, 0.0191146, 0.0194115, 0.0196412, 0.0198037, 0.0199106, 0.019979", \
            "0.0182996, 0.0190424, 0.019358, 0.0196328, 0.0198453, 0.0199941, 0.0200946", \
            "0.0196774, 0.0194414, 0.0197215, 0.0200094, 0.0202608, 0.020453, 0.0205941", \
            "0.0228693, 0.0209366, 0.021098, 0.0213292, 0.0215781, 0.0218004, 0.0219926", \
            "0.0294589, 0.0248073, 0.0247297, 0.0248047, 0.0249715, 0.025172, 0.025519" \
          );
        }
      }
    }
  }
  cell (om_fill_1) {
    area : 1.8144;
    cell_footprint : fill;
    cell_leakage_power : 0;
    dont_touch : true;
    dont_use : true;
    is_filler_cell : true;
    pg_pin (VDD) {
      voltage_name : VDD;
      pg_type : primary_power;
    }
    pg_pin (VSS) {
      voltage_name : VSS;
      pg_type : primary_ground;
    }
  }
  cell (om_fill_2) {
    area : 3.6288;
    cell_footprint : fill;
    cell_leakage_power : 0;
    dont_touch : true;
    dont_use : true;
    is_filler_cell : true;
    pg_pin (VDD) {
      voltage_name : VDD;
      pg_type : primary_power;
    }
    pg_pin (VSS) {
      voltage_name : VSS;
      pg_type : primary_ground;
    }
  }
  cell (om_fill_4) {
    area : 7.2576;
    cell_footprint : fill;
    cell_leakage_power : 0;
    dont_touch : true;
    dont_use : true;
    is_filler_cell : true;
    pg_pin (VDD) {
      voltage_name : VDD;
      pg_type : primary_power;
    }
    pg_pin (VSS) {
      voltage_name : VSS;
      pg_type : primary_ground;
    }
  }
  cell (om_fill_8) {
    area : 14.5152;
    cell_footprint : fill;
    cell_leakage_power : 0;
    dont_touch : true;
    dont_use : true;
    is_filler_cell : true;
    pg_pin (VDD) {
      voltage_name : VDD;
      pg_type : primary_power;
    }
    pg_pin (VSS) {
      voltage_name : VSS;
      pg_type : primary_ground;
    }
  }
  cell (om_inv_1) {
    area : 7.2576;
    cell_leakage_power : 38.4829;
    leakage_power () {
      value : 31.5207;
      when : "!A";
    }
    leakage_power () {
      value : 45.445;
      when : "A";
    }
    pg_pin (VDD) {
      voltage_name : VDD;
      pg_type : primary_power;
    }
    pg_pin (VSS) {
      voltage_name : VSS;
      pg_type : primary_ground;
    }
    pin (A) {
      direction : input;
      related_power_pin : "VDD";
      related_ground_pin : "VSS";
      capacitance : 0.00336545;
      rise_capacitance : 0.00336822;
      fall_capacitance : 0.00336268;
    }
    pin (Y) {
      direction : output;
      related_power_pin : "VDD";
      related_ground_pin : "VSS";
      function : "!A";
      max_capacitance : 0.3;
      timing () {
        related_pin : "A";
        timing_sense : negative_unate;
        timing_type : combinational;
        cell_rise (delay_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0215771, 0.0996252, 0.152974, 0.24108, 0.388521, 0.6342, 1.04363", \
            "0.0441646, 0.133146, 0.186677, 0.274957, 0.422534, 0.668314, 1.07781", \
            "0.0559459, 0.166854, 0.220373, 0.308681, 0.456313, 0.702151, 1.11169", \
            "0.0709348, 0.229788, 0.288409, 0.376692, 0.524304, 0.770155, 1.17972", \
            "0.0887669, 0.318806, 0.405389, 0.512639, 0.661045, 0.906799, 1.31629", \
            "0.107827, 0.434919, 0.563873, 0.724278, 0.924298, 1.18048, 1.58982", \
            "0.124043, 0.579204, 0.766871, 1.00531, 1.30562, 1.67726, 2.1374" \
          );
        }
        rise_transition (delay_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0132802, 0.123978, 0.201124, 0.328707, 0.542352, 0.898428, 1.49189", \
            "0.0306258, 0.124019, 0.201119, 0.328706, 0.542354, 0.898422, 1.49189", \
            "0.0439901, 0.13128, 0.202, 0.328711, 0.542352, 0.89842, 1.49189", \
            "0.0648017, 0.163706, 0.221443, 0.333618, 0.542353, 0.898422, 1.49189", \
            "0.0974833, 0.240759, 0.294201, 0.382731, 0.561175, 0.898699, 1.49189", \
            "0.150238, 0.362003, 0.439904, 0.537466, 0.678167, 0.958335, 1.49954", \
            "0.239455, 0.545491, 0.663657, 0.808964, 0.990252, 1.22636, 1.66259" \
          );
        }
        cell_fall (delay_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0199453, 0.0827619, 0.125688, 0.196595, 0.315264, 0.513005, 0.842552", \
            "0.0431552, 0.118007, 0.161086, 0.232123, 0.350883, 0.548691, 0.878278", \
            "0.0563465, 0.153383, 0.196402, 0.267441, 0.386234, 0.584069, 0.91368", \
            "0.0743424, 0.216316, 0.267629, 0.338698, 0.457395, 0.655198, 0.984803", \
            "0.0981806, 0.306996, 0.383743, 0.478206, 0.600668, 0.798163, 1.12758", \
            "0.129112, 0.431489, 0.54719, 0.689846, 0.866489, 1.08513, 1.41378", \
            "0.168675, 0.597298, 0.768701, 0.983707, 1.25174, 1.58081, 1.98517" \
          );
        }
        fall_transition (delay_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0100028, 0.0934221, 0.151613, 0.247846, 0.408984, 0.677547, 1.12516", \
            "0.026037, 0.0938974, 0.151616, 0.247845, 0.408979, 0.677539, 1.12516", \
            "0.0386285, 0.102686, 0.153726, 0.247838, 0.408983, 0.677538, 1.12516", \
            "0.0589712, 0.137021, 0.176038, 0.256007, 0.409028, 0.67754, 1.12516", \
            "0.0914791, 0.208711, 0.250369, 0.310294, 0.435387, 0.680378, 1.12516", \
            "0.14437, 0.323009, 0.385235, 0.461805, 0.561758, 0.753946, 1.14287", \
            "0.233861, 0.501212, 0.598046, 0.714897, 0.858187, 1.03803, 1.33014" \
          );
        }
      }
      internal_power () {
        related_pin : "A";
        rise_power (power_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.00396256, 0.00433453, 0.00436357, 0.00438217, 0.00439405, 0.00440125, 0.00440365", \
            "0.00391657, 0.00416329, 0.00423949, 0.00430153, 0.00434725, 0.00437725, 0.00439645", \
            "0.00404926, 0.00410497, 0.00417385, 0.00424405, 0.00430405, 0.00434845, 0.00437725", \
            "0.00441773, 0.00415273, 0.00416653, 0.00420733, 0.00426085, 0.00431245, 0.00435085", \
            "0.00529927, 0.00451717, 0.00440461, 0.00433609, 0.00431365, 0.00432445, 0.00434365", \
            "0.00725781, 0.00564709, 0.00530161, 0.00499633, 0.00475405, 0.00459205, 0.00448285", \
            "0.011424, 0.00854977, 0.00779161, 0.00704053, 0.00633565, 0.00573445, 0.00504925" \
          );
        }
        fall_power (power_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "-0.000959998, -0.000584761, -0.000560182, -0.000544651, -0.000534848, -0.000528679, -0.000525003", \
            "-0.00110187, -0.000764768, -0.000688998, -0.000631954, -0.000592171, -0.000565887, -0.000549283", \
            "-0.00098799, -0.000839319, -0.000758542, -0.000686972, -0.000631342, -0.000592112, -0.000566198", \
            "-0.000637585, -0.000827743, -0.000787665, -0.000729964, -0.000671149, -0.000622562, -0.000587272", \
            "0.000227926, -0.000514584, -0.000598267, -0.000634966, -0.000633572, -0.000612284, -0.000587258", \
            "0.00217483, 0.000554548, 0.000229029, -4.37622e-05, -0.000245606, -0.000373202, -0.000444615", \
            "0.00633438, 0.00338555, 0.00262521, 0.00189197, 0.00122644, 0.000677819, 0.000266501" \
          );
        }
      }
    }
  }
  cell (om_inv_2) {
    area : 10.8864;
    cell_leakage_power : 76.9656;
    leakage_power () {
      value : 63.0413;
      when : "!A";
    }
    leakage_power () {
      value : 90.8899;
      when : "A";
    }
    pg_pin (VDD) {
      voltage_name : VDD;
      pg_type : primary_power;
    }
    pg_pin (VSS) {
      voltage_name : VSS;
      pg_type : primary_ground;
    }
    pin (A) {
      direction : input;
      related_power_pin : "VDD";
      related_ground_pin : "VSS";
      capacitance : 0.00656637;
      rise_capacitance : 0.00657737;
      fall_capacitance : 0.00655538;
    }
    pin (Y) {
      direction : output;
      related_power_pin : "VDD";
      related_ground_pin : "VSS";
      function : "!A";
      max_capacitance : 0.6;
      timing () {
        related_pin : "A";
        timing_sense : negative_unate;
        timing_type : combinational;
        cell_rise (delay_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.002, 0.0468, 0.078, 0.1296, 0.216, 0.36, 0.6");
          values ( \
            "0.0201925, 0.0981954, 0.151545, 0.239647, 0.387084, 0.63276, 1.04219", \
            "0.0412101, 0.131759, 0.185278, 0.273544, 0.421113, 0.666883, 1.07638", \
            "0.0518802, 0.165493, 0.218987, 0.307281, 0.4549, 0.700729, 1.11026", \
            "0.0653935, 0.22811, 0.287051, 0.375319, 0.522913, 0.768746, 1.17831", \
            "0.0812731, 0.316416, 0.403545, 0.511205, 0.659675, 0.905412, 1.31489", \
            "0.0977717, 0.431493, 0.561223, 0.72224, 0.92273, 1.17911, 1.58844", \
            "0.110672, 0.574397, 0.763082, 1.00237, 1.30337, 1.67554, 2.13604" \
          );
        }
        rise_transition (delay_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.002, 0.0468, 0.078, 0.1296, 0.216, 0.36, 0.6");
          values ( \
            "0.0119224, 0.12235, 0.199478, 0.327075, 0.54072, 0.896792, 1.49026", \
            "0.0290234, 0.122424, 0.199485, 0.327078, 0.540717, 0.89679, 1.49026", \
            "0.0416725, 0.129915, 0.200463, 0.327076, 0.540719, 0.896791, 1.49026", \
            "0.0614317, 0.162698, 0.220176, 0.332146, 0.540718, 0.896789, 1.49026", \
            "0.0926159, 0.239539, 0.293274, 0.381561, 0.559759, 0.89709, 1.49026", \
            "0.143447, 0.360132, 0.438525, 0.536424, 0.677094, 0.957004, 1.49799", \
            "0.230284, 0.542611, 0.661526, 0.807411, 0.989106, 1.22537, 1.66134" \
          );
        }
        cell_fall (delay_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.002, 0.0468, 0.078, 0.1296, 0.216, 0.36, 0.6");
          values ( \
            "0.0187246, 0.0815877, 0.124518, 0.195422, 0.314087, 0.511828, 0.841375", \
            "0.0405002, 0.11687, 0.159937, 0.230961, 0.349717, 0.547518, 0.877104", \
            "0.0526663, 0.152263, 0.195264, 0.266294, 0.385076, 0.582904, 0.912511", \
            "0.0691969, 0.214822, 0.266462, 0.337569, 0.456252, 0.654043, 0.983639", \
            "0.0910724, 0.304846, 0.382092, 0.476935, 0.599546, 0.797025, 1.12643", \
            "0.119396, 0.428366, 0.544795, 0.688019, 0.865095, 1.08402, 1.41265", \
            "0.155594, 0.592829, 0.765225, 0.981044, 1.24972, 1.57928, 1.98399" \
          );
        }
        fall_transition (delay_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.002, 0.0468, 0.078, 0.1296, 0.216, 0.36, 0.6");
          values ( \
            "0.009216, 0.0922074, 0.150384, 0.246612, 0.407751, 0.676317, 1.12393", \
            "0.0248542, 0.0927278, 0.150375, 0.246612, 0.407754, 0.676312, 1.12393", \
            "0.0368476, 0.101732, 0.152617, 0.246617, 0.407752, 0.676312, 1.12393", \
            "0.0562331, 0.136436, 0.175193, 0.254948, 0.407811, 0.67631, 1.12393", \
            "0.0873012, 0.207813, 0.249695, 0.309542, 0.434406, 0.679216, 1.12393", \
            "0.138318, 0.321561, 0.384212, 0.461059, 0.561105, 0.753046, 1.14177", \
            "0.225378, 0.498906, 0.596386, 0.713723, 0.857349, 1.03741, 1.32932" \
          );
        }
      }
      internal_power () {
        related_pin : "A";
        rise_power (power_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.002, 0.0468, 0.078, 0.1296, 0.216, 0.36, 0.6");
          values ( \
            "0.0072253, 0.00798831, 0.00804411, 0.00808011, 0.00810291, 0.00811611, 0.00812211", \
            "0.0072064, 0.00766479, 0.00781011, 0.00792891, 0.00801531, 0.00807411, 0.00810891", \
            "0.00749433, 0.00756003, 0.00768891, 0.00782211, 0.00793491, 0.00801771, 0.00807291", \
            "0.00826281, 0.00766923, 0.00768771, 0.00775971, 0.00785931, 0.00795411, 0.00802491", \
            "0.0100711, 0.00841263, 0.00817731, 0.00803091, 0.00797571, 0.00798771, 0.00801891", \
            "0.0140478, 0.0106899, 0.00998691, 0.00936651, 0.00887211, 0.00853731, 0.00830811", \
            "0.0224491, 0.0165204, 0.0149861, 0.0134705, 0.0120497, 0.0108353, 0.00946011" \
          );
        }
        fall_power (power_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.002, 0.0468, 0.078, 0.1296, 0.216, 0.36, 0.6");
          values ( \
            "-0.00235462, -0.00157947, -0.00153181, -0.00150189, -0.00148311, -0.00147133, -0.00146444", \
            "-0.00256482, -0.00192428, -0.0017782, -0.00166882, -0.00159268, -0.00154264, -0.00151101", \
            "-0.00231096, -0.00206233, -0.00190851, -0.00177226, -0.0016665, -0.00159208, -0.00154296", \
            "-0.00157519, -0.00202416, -0.0019538, -0.00184766, -0.00173814, -0.00164748, -0.00158144", \
            "0.00020478, -0.00138082, -0.00155917, -0.00164331, -0.00165094, -0.00161764, -0.0015749", \
            "0.00416084, 0.000776984, 0.000112821, -0.000444672, -0.000859789, -0.0011262, -0.00127908", \
            "0.0125515, 0.00646635, 0.00492581, 0.00344433, 0.00210068, 0.000991771, 0.00015756" \
          );
        }
      }
    }
  }
  cell (om_inv_4) {
    area : 14.5152;
    cell_leakage_power : 153.931;
    leakage_power () {
      value : 126.083;
      when : "!A";
    }
    leakage_power () {
      value : 181.78;
      when : "A";
    }
    pg_pin (VDD) {
      voltage_name : VDD;
      pg_type : primary_power;
    }
    pg_pin (VSS) {
      voltage_name : VSS;
      pg_type : primary_ground;
    }
    pin (A) {
      direction : input;
      related_power_pin : "VDD";
      related_ground_pin : "VSS";
      capacitance : 0.0130294;
      rise_capacitance : 0.0130499;
      fall_capacitance : 0.0130088;
    }
    pin (Y) {
      direction : output;
      related_power_pin : "VDD";
      related_ground_pin : "VSS";
      function : "!A";
      max_capacitance : 1.2;
      timing () {
        related_pin : "A";
        timing_sense : negative_unate;
        timing_type : combinational;
        cell_rise (delay_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.004, 0.0936, 0.156, 0.2592, 0.432, 0.72, 1.2");
          values ( \
            "0.0203414, 0.098345, 0.151694, 0.239796, 0.387234, 0.63291, 1.04234", \
            "0.0415514, 0.131905, 0.185425, 0.273692, 0.421261, 0.667032, 1.07652", \
            "0.0523441, 0.165637, 0.219133, 0.307428, 0.455047, 0.700877, 1.11041", \
            "0.0660195, 0.228289, 0.287194, 0.375463, 0.523059, 0.768893, 1.17845", \
            "0.0821181, 0.316674, 0.403743, 0.511357, 0.659819, 0.905557, 1.31504", \
            "0.098903, 0.431866, 0.56151, 0.722458, 0.922896, 1.17925, 1.58859", \
            "0.112189, 0.574924, 0.763496, 1.00269, 1.30361, 1.67572, 2.13618" \
          );
        }
        rise_transition (delay_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.004, 0.0936, 0.156, 0.2592, 0.432, 0.72, 1.2");
          values ( \
            "0.0120861, 0.122528, 0.199663, 0.327258, 0.540901, 0.896973, 1.49044", \
            "0.0292231, 0.122597, 0.199668, 0.32726, 0.540897, 0.896972, 1.49044", \
            "0.0419268, 0.130072, 0.200634, 0.327256, 0.540901, 0.896972, 1.49044", \
            "0.0618233, 0.162811, 0.220321, 0.332312, 0.540898, 0.89697, 1.49044", \
            "0.0931847, 0.239677, 0.293378, 0.381693, 0.559919, 0.897269, 1.49044", \
            "0.144221, 0.360344, 0.438679, 0.536542, 0.677216, 0.957153, 1.49816", \
            "0.231326, 0.542932, 0.661764, 0.807587, 0.989235, 1.22548, 1.66148" \
          );
        }
        cell_fall (delay_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.004, 0.0936, 0.156, 0.2592, 0.432, 0.72, 1.2");
          values ( \
            "0.0188589, 0.0817103, 0.124639, 0.195544, 0.314209, 0.511951, 0.841497", \
            "0.0408072, 0.11699, 0.160056, 0.231082, 0.349838, 0.54764, 0.877226", \
            "0.0530895, 0.152381, 0.195384, 0.266414, 0.385197, 0.583024, 0.912632", \
            "0.0697778, 0.214983, 0.266585, 0.337688, 0.456371, 0.654164, 0.98376", \
            "0.0918863, 0.305078, 0.382268, 0.47707, 0.599664, 0.797144, 1.12655", \
            "0.120501, 0.428707, 0.545055, 0.688215, 0.865243, 1.08414, 1.41277", \
            "0.157076, 0.593318, 0.765603, 0.981332, 1.24993, 1.57944, 1.98412" \
          );
        }
        fall_transition (delay_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.004, 0.0936, 0.156, 0.2592, 0.432, 0.72, 1.2");
          values ( \
            "0.00931769, 0.0923423, 0.150522, 0.24675, 0.407886, 0.676454, 1.12407", \
            "0.024996, 0.0928606, 0.150508, 0.246747, 0.40789, 0.676448, 1.12407", \
            "0.0370361, 0.101831, 0.152739, 0.246753, 0.40789, 0.676449, 1.12407", \
            "0.0565588, 0.136505, 0.175292, 0.255066, 0.407945, 0.676446, 1.12407", \
            "0.0877975, 0.207918, 0.249773, 0.309629, 0.434517, 0.679345, 1.12407", \
            "0.139021, 0.321726, 0.38433, 0.461145, 0.561179, 0.753148, 1.14189", \
            "0.22635, 0.499167, 0.596573, 0.713857, 0.857445, 1.03748, 1.32942" \
          );
        }
      }
      internal_power () {
        related_pin : "A";
        rise_power (power_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.004, 0.0936, 0.156, 0.2592, 0.432, 0.72, 1.2");
          values ( \
            "0.014536, 0.0160534, 0.0161662, 0.0162382, 0.0162826, 0.0163102, 0.0163186", \
            "0.0144812, 0.0154042, 0.0156958, 0.0159334, 0.0161086, 0.016225, 0.0162946", \
            "0.0150523, 0.015193, 0.0154522, 0.0157186, 0.0159466, 0.0161122, 0.0162226", \
            "0.0165821, 0.015409, 0.0154474, 0.0155938, 0.0157918, 0.0159826, 0.0161266", \
            "0.0201884, 0.0168922, 0.0164254, 0.0161326, 0.0160246, 0.0160486, 0.0161146", \
            "0.0281283, 0.0214438, 0.0200398, 0.0188002, 0.017815, 0.0171466, 0.0166906", \
            "0.0449157, 0.0330994, 0.0300334, 0.0270046, 0.0241666, 0.0217414, 0.0189946" \
          );
        }
        fall_power (power_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.004, 0.0936, 0.156, 0.2592, 0.432, 0.72, 1.2");
          values ( \
            "-0.00454498, -0.00300242, -0.0029069, -0.0028469, -0.00280921, -0.00278552, -0.00277169", \
            "-0.00498045, -0.00369423, -0.00340141, -0.0031819, -0.00302912, -0.00292864, -0.00286514", \
            "-0.00447857, -0.00397209, -0.00366332, -0.00338967, -0.00317745, -0.00302793, -0.00292927", \
            "-0.00301492, -0.00389822, -0.00375595, -0.00354229, -0.00332201, -0.00313963, -0.00300685", \
            "0.000533924, -0.00261481, -0.0029695, -0.00313598, -0.00314953, -0.0030814, -0.0029948", \
            "0.00843213, 0.00169685, 0.000371194, -0.000741545, -0.00156977, -0.00210074, -0.00240485", \
            "0.0251974, 0.0130697, 0.00999293, 0.00703306, 0.00434821, 0.00213251, 0.000466053" \
          );
        }
      }
    }
  }
  cell (om_pchg) {
    area : 16.3296;
    cell_leakage_power : 166.012;
    leakage_power () {
      value : 134.344;
      when : "!CLK";
    }
    leakage_power () {
      value : 197.68;
      when : "CLK";
    }
    pg_pin (VDD) {
      voltage_name : VDD;
      pg_type : primary_power;
    }
    pg_pin (VSS) {
      voltage_name : VSS;
      pg_type : primary_ground;
    }
    pin (CLK) {
      direction : input;
      related_power_pin : "VDD";
      related_ground_pin : "VSS";
      capacitance : 0.0138025;
      rise_capacitance : 0.0138164;
      fall_capacitance : 0.0137885;
    }
    pin (PCHB) {
      direction : output;
      related_power_pin : "VDD";
      related_ground_pin : "VSS";
      function : "!CLK";
      max_capacitance : 1.2;
      timing () {
        related_pin : "CLK";
        timing_sense : negative_unate;
        timing_type : combinational;
        cell_rise (delay_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.004, 0.0936, 0.156, 0.2592, 0.432, 0.72, 1.2");
          values ( \
            "0.0196226, 0.0899603, 0.138063, 0.217494, 0.350423, 0.571921, 0.941049", \
            "0.0397348, 0.123502, 0.171761, 0.251345, 0.384391, 0.605973, 0.975161", \
            "0.0496981, 0.157171, 0.205417, 0.285025, 0.418113, 0.639741, 1.00897", \
            "0.0618384, 0.216946, 0.273251, 0.352914, 0.485991, 0.707626, 1.07687", \
            "0.0751093, 0.29928, 0.3829, 0.486184, 0.622406, 0.843987, 1.21316", \
            "0.0864873, 0.404694, 0.529132, 0.683807, 0.876358, 1.11687, 1.48605", \
            "0.0893105, 0.53185, 0.712599, 0.942188, 1.23144, 1.58913, 2.0306" \
          );
        }
        rise_transition (delay_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.004, 0.0936, 0.156, 0.2592, 0.432, 0.72, 1.2");
          values ( \
            "0.0113317, 0.110936, 0.180556, 0.295699, 0.488486, 0.809807, 1.34534", \
            "0.0285893, 0.11136, 0.180562, 0.295702, 0.488489, 0.809809, 1.34535", \
            "0.0410952, 0.120472, 0.182543, 0.2957, 0.48849, 0.809807, 1.34535", \
            "0.0607047, 0.155649, 0.205333, 0.303481, 0.488488, 0.809809, 1.34535", \
            "0.0918729, 0.230944, 0.281897, 0.358712, 0.514153, 0.811848, 1.34535", \
            "0.142698, 0.348038, 0.422799, 0.515886, 0.64212, 0.885084, 1.36075", \
            "0.229688, 0.526013, 0.63932, 0.778625, 0.95183, 1.17226, 1.54905" \
          );
        }
        cell_fall (delay_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.004, 0.0936, 0.156, 0.2592, 0.432, 0.72, 1.2");
          values ( \
            "0.0192368, 0.0822285, 0.125169, 0.196086, 0.314759, 0.512503, 0.842052", \
            "0.0416664, 0.117413, 0.160519, 0.231575, 0.350353, 0.548174, 0.877769", \
            "0.0543661, 0.152778, 0.19581, 0.266871, 0.385686, 0.583537, 0.913162", \
            "0.0720676, 0.215548, 0.267027, 0.338124, 0.456835, 0.654654, 0.984273", \
            "0.0962574, 0.306156, 0.383029, 0.477623, 0.60014, 0.797629, 1.12706", \
            "0.129307, 0.431388, 0.546871, 0.689421, 0.866045, 1.08472, 1.41332", \
            "0.175064, 0.600744, 0.770888, 0.984856, 1.25217, 1.58083, 1.985" \
          );
        }
        fall_transition (delay_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.004, 0.0936, 0.156, 0.2592, 0.432, 0.72, 1.2");
          values ( \
            "0.0094554, 0.0925922, 0.150782, 0.247011, 0.408146, 0.676714, 1.12433", \
            "0.025112, 0.0930939, 0.150772, 0.247002, 0.408148, 0.676703, 1.12433", \
            "0.0371451, 0.101984, 0.152945, 0.24701, 0.408149, 0.676705, 1.12433", \
            "0.0564694, 0.136463, 0.175377, 0.255244, 0.408196, 0.676703, 1.12433", \
            "0.0874687, 0.207554, 0.249577, 0.309599, 0.434636, 0.679563, 1.12433", \
            "0.138201, 0.320194, 0.383248, 0.460498, 0.560873, 0.75314, 1.14206", \
            "0.224904, 0.494832, 0.592853, 0.711102, 0.855705, 1.03652, 1.3291" \
          );
        }
      }
      internal_power () {
        related_pin : "CLK";
        rise_power (power_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.004, 0.0936, 0.156, 0.2592, 0.432, 0.72, 1.2");
          values ( \
            "0.015578, 0.0171489, 0.0172653, 0.0173397, 0.0173865, 0.0174153, 0.0174345", \
            "0.0155545, 0.0164865, 0.0167865, 0.0170313, 0.0172113, 0.0173325, 0.0174105", \
            "0.0161686, 0.0162813, 0.0165441, 0.0168153, 0.0170481, 0.0172221, 0.0173385", \
            "0.0178091, 0.0165417, 0.0165681, 0.0167073, 0.0169029, 0.0170937, 0.0172425", \
            "0.0216664, 0.0181689, 0.0176577, 0.0173277, 0.0171909, 0.0171957, 0.0172665", \
            "0.0301288, 0.0231009, 0.0215937, 0.0202545, 0.0191793, 0.0184365, 0.0179745", \
            "0.0479799, 0.0356805, 0.0324045, 0.0291597, 0.0261093, 0.0234849, 0.0211065" \
          );
        }
        fall_power (power_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.004, 0.0936, 0.156, 0.2592, 0.432, 0.72, 1.2");
          values ( \
            "-0.00506777, -0.00336416, -0.00325149, -0.00318037, -0.00313553, -0.00310738, -0.00309089", \
            "-0.00550855, -0.00416296, -0.00383031, -0.00357599, -0.00339645, -0.00327734, -0.00320186", \
            "-0.00496709, -0.00446876, -0.00412981, -0.00381916, -0.00357263, -0.00339637, -0.00327904", \
            "-0.00340697, -0.00436756, -0.00422711, -0.00399609, -0.00374633, -0.00353314, -0.00337509", \
            "0.000363531, -0.00293584, -0.00333718, -0.00353668, -0.00355989, -0.00348113, -0.00337517", \
            "0.00874931, 0.0017584, 0.000337131, -0.000878233, -0.00179945, -0.00239471, -0.00273069", \
            "0.0265461, 0.0140015, 0.0107651, 0.00761547, 0.00471819, 0.00229343, 0.000452346" \
          );
        }
      }
    }
  }
  cell (om_tap) {
    area : 3.6288;
    cell_footprint : tap;
    cell_leakage_power : 0;
    dont_touch : true;
    dont_use : true;
    pg_pin (VDD) {
      voltage_name : VDD;
      pg_type : primary_power;
    }
    pg_pin (VSS) {
      voltage_name : VSS;
      pg_type : primary_ground;
    }
  }
  cell (om_tiehi) {
    area : 7.2576;
    cell_leakage_power : 13.5233;
    pg_pin (VDD) {
      voltage_name : VDD;
      pg_type : primary_power;
    }
    pg_pin (VSS) {
      voltage_name : VSS;
      pg_type : primary_ground;
    }
    pin (HI) {
      direction : output;
      related_power_pin : "VDD";
      related_ground_pin : "VSS";
      function : "1";
    }
  }
  cell (om_tielo) {
    area : 7.2576;
    cell_leakage_power : 15.494;
    pg_pin (VDD) {
      voltage_name : VDD;
      pg_type : primary_power;
    }
    pg_pin (VSS) {
      voltage_name : VSS;
      pg_type : primary_ground;
    }
    pin (LO) {
      direction : output;
      related_power_pin : "VDD";
      related_ground_pin : "VSS";
      function : "0";
    }
  }
}
