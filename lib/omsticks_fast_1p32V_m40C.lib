/* omsticks_fast_1p32V_m40C: omsticks row cells, NLDM, characterised with ngspice on Magic-extracted
   netlists at mos_ff 1.32 V -40 C by omsticks.views.liberty. */
library (omsticks_fast_1p32V_m40C) {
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
  nom_temperature : -40;
  nom_voltage : 1.32;
  voltage_map (VDD, 1.32);
  voltage_map (VSS, 0);
  operating_conditions (omsticks_fast_1p32V_m40C) {
    process : 1;
    temperature : -40;
    voltage : 1.32;
  }
  default_operating_conditions : omsticks_fast_1p32V_m40C;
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
    cell_leakage_power : 132.244;
    leakage_power () {
      value : 179.385;
      when : "!A";
    }
    leakage_power () {
      value : 85.1035;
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
      capacitance : 0.00357564;
      rise_capacitance : 0.00357033;
      fall_capacitance : 0.00358095;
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
            "0.0331353, 0.0836873, 0.117544, 0.173433, 0.266942, 0.422753, 0.682418", \
            "0.0579081, 0.109173, 0.143099, 0.199056, 0.292623, 0.448471, 0.708156", \
            "0.0725583, 0.12495, 0.158996, 0.214918, 0.308469, 0.464311, 0.723997", \
            "0.0929362, 0.147806, 0.181758, 0.237813, 0.331434, 0.487214, 0.746863", \
            "0.120526, 0.18124, 0.215241, 0.27123, 0.364824, 0.520803, 0.780371", \
            "0.157443, 0.229311, 0.264282, 0.321217, 0.415588, 0.571663, 0.831382", \
            "0.207332, 0.297454, 0.336028, 0.395456, 0.493066, 0.652658, 0.914278" \
          );
        }
        rise_transition (delay_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0108634, 0.0803712, 0.129772, 0.211479, 0.348311, 0.576367, 0.956509", \
            "0.0135292, 0.0805867, 0.12978, 0.21148, 0.348316, 0.576389, 0.956519", \
            "0.0163032, 0.081221, 0.130252, 0.211708, 0.348317, 0.576388, 0.956521", \
            "0.0209898, 0.0822438, 0.130954, 0.212305, 0.34882, 0.576559, 0.956519", \
            "0.0280676, 0.0856288, 0.132807, 0.213432, 0.34969, 0.577214, 0.956941", \
            "0.0387502, 0.0950072, 0.139455, 0.218296, 0.353109, 0.579299, 0.957963", \
            "0.0555544, 0.11594, 0.15642, 0.231951, 0.365533, 0.589909, 0.964827" \
          );
        }
        cell_fall (delay_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0352049, 0.0791111, 0.107719, 0.154884, 0.233766, 0.365187, 0.584188", \
            "0.0590227, 0.104414, 0.133066, 0.180275, 0.25919, 0.390633, 0.609651", \
            "0.072347, 0.119245, 0.148226, 0.195439, 0.27431, 0.405729, 0.624709", \
            "0.0898423, 0.139449, 0.168301, 0.21575, 0.294974, 0.426282, 0.645212", \
            "0.111577, 0.166944, 0.196049, 0.243474, 0.322546, 0.454255, 0.673322", \
            "0.136681, 0.20247, 0.233041, 0.281608, 0.361654, 0.493607, 0.712774", \
            "0.162587, 0.245005, 0.279703, 0.33142, 0.414977, 0.550936, 0.772809" \
          );
        }
        fall_transition (delay_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0102151, 0.0655001, 0.10506, 0.170665, 0.280578, 0.46379, 0.769137", \
            "0.0128609, 0.06597, 0.105156, 0.170674, 0.28058, 0.463789, 0.769146", \
            "0.0156657, 0.0671925, 0.106055, 0.171184, 0.280627, 0.463788, 0.769149", \
            "0.0199638, 0.0686604, 0.107062, 0.172221, 0.281597, 0.464264, 0.769149", \
            "0.0268014, 0.072863, 0.109691, 0.173599, 0.282767, 0.46536, 0.770073", \
            "0.0373738, 0.0829944, 0.117582, 0.179619, 0.286957, 0.468021, 0.771762", \
            "0.054173, 0.103661, 0.135634, 0.195106, 0.301214, 0.48071, 0.780502" \
          );
        }
      }
      internal_power () {
        related_pin : "A";
        rise_power (power_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.00365879, 0.00417767, 0.00421027, 0.00422809, 0.00423733, 0.00424129, 0.00424525", \
            "0.00361663, 0.00401887, 0.00409688, 0.00415443, 0.00419377, 0.00421753, 0.00423205", \
            "0.00410096, 0.00441117, 0.00449645, 0.00456773, 0.00462013, 0.00465577, 0.00467953", \
            "0.00539476, 0.00554479, 0.0056261, 0.00570345, 0.00576985, 0.00581869, 0.00585169", \
            "0.0083796, 0.00827178, 0.00833223, 0.00840246, 0.00847189, 0.00853261, 0.00857881", \
            "0.0148377, 0.0142825, 0.0142926, 0.0143318, 0.0143881, 0.0144462, 0.014499", \
            "0.0283057, 0.0269679, 0.0268756, 0.0268344, 0.0268357, 0.0268648, 0.0269057" \
          );
        }
        fall_power (power_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.00976474, 0.0102558, 0.0102877, 0.0103066, 0.0103179, 0.0103247, 0.0103282", \
            "0.00983694, 0.0103052, 0.0103831, 0.0104385, 0.0104758, 0.0104996, 0.0105139", \
            "0.0103735, 0.0107577, 0.0108474, 0.0109157, 0.0109662, 0.0109993, 0.0110219", \
            "0.0117214, 0.011947, 0.0120378, 0.0121216, 0.0121858, 0.0122311, 0.0122611", \
            "0.0147672, 0.0147181, 0.0147979, 0.0148798, 0.0149547, 0.0150137, 0.0150553", \
            "0.0212859, 0.0207479, 0.0207858, 0.0208474, 0.0209165, 0.0209807, 0.021033", \
            "0.0347918, 0.0334114, 0.0333556, 0.0333497, 0.033379, 0.033426, 0.0334764" \
          );
        }
      }
    }
  }
  cell (om_buf_2) {
    area : 14.5152;
    cell_leakage_power : 221.934;
    leakage_power () {
      value : 299.429;
      when : "!A";
    }
    leakage_power () {
      value : 144.439;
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
      capacitance : 0.00358031;
      rise_capacitance : 0.00357736;
      fall_capacitance : 0.00358327;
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
            "0.0397068, 0.0919031, 0.125843, 0.181785, 0.275331, 0.431159, 0.690837", \
            "0.0686553, 0.121336, 0.155327, 0.21133, 0.304928, 0.460797, 0.720497", \
            "0.087359, 0.141817, 0.175741, 0.231661, 0.325223, 0.481076, 0.74077", \
            "0.113484, 0.171295, 0.20515, 0.261079, 0.354526, 0.510258, 0.769881", \
            "0.149164, 0.213743, 0.247481, 0.303129, 0.396481, 0.55224, 0.811628", \
            "0.197416, 0.273981, 0.308737, 0.364746, 0.45822, 0.613748, 0.873121", \
            "0.262874, 0.357363, 0.396621, 0.454793, 0.550369, 0.708161, 0.968542" \
          );
        }
        rise_transition (delay_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.002, 0.0468, 0.078, 0.1296, 0.216, 0.36, 0.6");
          values ( \
            "0.0122881, 0.0807347, 0.130039, 0.211724, 0.348546, 0.576606, 0.956726", \
            "0.0150149, 0.0808477, 0.130043, 0.211724, 0.348546, 0.576613, 0.956738", \
            "0.018606, 0.0817133, 0.130428, 0.211827, 0.348547, 0.576613, 0.956738", \
            "0.0243949, 0.0836452, 0.131573, 0.212523, 0.348958, 0.576689, 0.956739", \
            "0.0330644, 0.088477, 0.134131, 0.213946, 0.349944, 0.57741, 0.957094", \
            "0.0466377, 0.100709, 0.142361, 0.218952, 0.353016, 0.579331, 0.958146", \
            "0.0680535, 0.126339, 0.163143, 0.234262, 0.364721, 0.588484, 0.964016" \
          );
        }
        cell_fall (delay_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.002, 0.0468, 0.078, 0.1296, 0.216, 0.36, 0.6");
          values ( \
            "0.043375, 0.0901143, 0.118889, 0.166146, 0.245087, 0.376543, 0.595566", \
            "0.0715424, 0.11901, 0.147836, 0.19514, 0.274121, 0.405604, 0.624645", \
            "0.0893855, 0.139081, 0.167987, 0.215192, 0.294115, 0.425564, 0.644586", \
            "0.113104, 0.166348, 0.195336, 0.242733, 0.321701, 0.45296, 0.671869", \
            "0.143381, 0.203084, 0.232337, 0.279546, 0.358396, 0.489879, 0.708646", \
            "0.180196, 0.250751, 0.281673, 0.329638, 0.408782, 0.54008, 0.758862", \
            "0.222112, 0.30874, 0.344334, 0.395447, 0.47709, 0.611062, 0.831431" \
          );
        }
        fall_transition (delay_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.002, 0.0468, 0.078, 0.1296, 0.216, 0.36, 0.6");
          values ( \
            "0.0123575, 0.0669871, 0.106235, 0.171697, 0.281566, 0.464762, 0.770107", \
            "0.0149079, 0.0672274, 0.106296, 0.171705, 0.281568, 0.464763, 0.770111", \
            "0.0185386, 0.0687896, 0.107119, 0.171999, 0.281582, 0.464763, 0.770112", \
            "0.0241507, 0.0716034, 0.109091, 0.173339, 0.282429, 0.46506, 0.770109", \
            "0.0329318, 0.0774952, 0.112755, 0.175432, 0.283992, 0.466295, 0.770922", \
            "0.0463538, 0.090367, 0.122492, 0.182034, 0.28796, 0.468842, 0.772672", \
            "0.0675918, 0.115167, 0.144237, 0.199482, 0.301965, 0.479955, 0.780166" \
          );
        }
      }
      internal_power () {
        related_pin : "A";
        rise_power (power_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.002, 0.0468, 0.078, 0.1296, 0.216, 0.36, 0.6");
          values ( \
            "0.00797208, 0.0090169, 0.009106, 0.0091588, 0.00918916, 0.00920632, 0.00921688", \
            "0.0078973, 0.00859199, 0.00875752, 0.00888424, 0.00897136, 0.00902812, 0.00906244", \
            "0.0084037, 0.0088424, 0.00901492, 0.00916408, 0.0092776, 0.0093568, 0.00940828", \
            "0.00982408, 0.00979834, 0.00994684, 0.0100973, 0.010232, 0.0103349, 0.0104075", \
            "0.0131754, 0.0123535, 0.0124337, 0.0125499, 0.0126792, 0.0127994, 0.0128904", \
            "0.0204559, 0.0182907, 0.0182298, 0.0182523, 0.0183262, 0.0184252, 0.0185216", \
            "0.0354983, 0.0311703, 0.0308411, 0.0306484, 0.0305705, 0.0305758, 0.0306273" \
          );
        }
        fall_power (power_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.002, 0.0468, 0.078, 0.1296, 0.216, 0.36, 0.6");
          values ( \
            "0.0138465, 0.0149297, 0.0150208, 0.0150776, 0.0151127, 0.0151338, 0.0151458", \
            "0.0138294, 0.0146934, 0.0148638, 0.0149888, 0.0150744, 0.0151296, 0.0151635", \
            "0.0144239, 0.0149904, 0.0151771, 0.0153285, 0.0154396, 0.0155147, 0.0155629", \
            "0.0159557, 0.0160129, 0.0161877, 0.0163557, 0.0164913, 0.016589, 0.0166553", \
            "0.0194436, 0.0186196, 0.0187411, 0.0188875, 0.0190329, 0.0191527, 0.0192392", \
            "0.0268287, 0.0245618, 0.0245598, 0.0246326, 0.0247431, 0.0248588, 0.0249581", \
            "0.0418969, 0.0373766, 0.0371171, 0.037002, 0.0369919, 0.0370438, 0.0371212" \
          );
        }
      }
    }
  }
  cell (om_buf_4) {
    area : 19.9584;
    cell_leakage_power : 401.319;
    leakage_power () {
      value : 539.516;
      when : "!A";
    }
    leakage_power () {
      value : 263.122;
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
      capacitance : 0.0035836;
      rise_capacitance : 0.00357955;
      fall_capacitance : 0.00358765;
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
            "0.0537671, 0.109564, 0.143724, 0.199793, 0.293418, 0.449304, 0.70901", \
            "0.0862409, 0.141823, 0.17601, 0.23213, 0.325804, 0.481725, 0.741457", \
            "0.111378, 0.168815, 0.202847, 0.258884, 0.352527, 0.508436, 0.768165", \
            "0.146994, 0.208902, 0.242859, 0.29868, 0.392024, 0.547759, 0.807391", \
            "0.196011, 0.265738, 0.299771, 0.355222, 0.448284, 0.603689, 0.862932", \
            "0.262735, 0.345023, 0.380747, 0.436231, 0.528776, 0.683656, 0.942549", \
            "0.353619, 0.45298, 0.494519, 0.552824, 0.646281, 0.8018, 1.06059" \
          );
        }
        rise_transition (delay_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.004, 0.0936, 0.156, 0.2592, 0.432, 0.72, 1.2");
          values ( \
            "0.0172183, 0.0837543, 0.132592, 0.214059, 0.350823, 0.57886, 0.958975", \
            "0.0183173, 0.0838564, 0.132609, 0.214055, 0.35082, 0.578861, 0.958976", \
            "0.0230081, 0.0847065, 0.132851, 0.214096, 0.350825, 0.578865, 0.958973", \
            "0.0304358, 0.0881768, 0.134692, 0.214842, 0.351069, 0.578866, 0.958976", \
            "0.0419484, 0.0958365, 0.139306, 0.217303, 0.352337, 0.579579, 0.959214", \
            "0.0598656, 0.112703, 0.150979, 0.223963, 0.355856, 0.581665, 0.960409", \
            "0.0879269, 0.144724, 0.17834, 0.243456, 0.368249, 0.589574, 0.965369" \
          );
        }
        cell_fall (delay_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.004, 0.0936, 0.156, 0.2592, 0.432, 0.72, 1.2");
          values ( \
            "0.0606749, 0.112812, 0.142167, 0.189726, 0.26884, 0.4004, 0.619484", \
            "0.091845, 0.143826, 0.173226, 0.220835, 0.299986, 0.43157, 0.650671", \
            "0.116885, 0.170547, 0.1999, 0.247451, 0.32657, 0.458141, 0.677237", \
            "0.15105, 0.20926, 0.238934, 0.286521, 0.365327, 0.496668, 0.715629", \
            "0.195541, 0.26096, 0.291319, 0.338885, 0.417642, 0.54887, 0.767318", \
            "0.251591, 0.328083, 0.360659, 0.409063, 0.487621, 0.618297, 0.836603", \
            "0.319608, 0.411227, 0.449251, 0.501501, 0.58195, 0.713661, 0.932176" \
          );
        }
        fall_transition (delay_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.004, 0.0936, 0.156, 0.2592, 0.432, 0.72, 1.2");
          values ( \
            "0.018454, 0.0723243, 0.110774, 0.175578, 0.285119, 0.468205, 0.773514", \
            "0.0190093, 0.0723868, 0.110801, 0.175585, 0.285118, 0.468211, 0.773521", \
            "0.0235305, 0.0735778, 0.111295, 0.175722, 0.285143, 0.46821, 0.773519", \
            "0.0313052, 0.0783256, 0.114426, 0.177316, 0.285741, 0.468269, 0.773521", \
            "0.043096, 0.0872915, 0.120814, 0.181394, 0.288169, 0.46965, 0.774118", \
            "0.0611405, 0.104537, 0.134272, 0.190354, 0.293335, 0.4728, 0.776157", \
            "0.0889116, 0.135225, 0.162124, 0.212315, 0.308928, 0.483085, 0.782679" \
          );
        }
      }
      internal_power () {
        related_pin : "A";
        rise_power (power_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.004, 0.0936, 0.156, 0.2592, 0.432, 0.72, 1.2");
          values ( \
            "0.0172671, 0.019044, 0.0193001, 0.0194677, 0.0195759, 0.0196419, 0.0196776", \
            "0.0172414, 0.018347, 0.0186942, 0.0189753, 0.0191773, 0.0193119, 0.0194004", \
            "0.0180622, 0.0184025, 0.0187338, 0.0190427, 0.0192921, 0.0194717, 0.0195852", \
            "0.0201886, 0.0191733, 0.0194109, 0.0196908, 0.0199627, 0.0201818, 0.0203376", \
            "0.0249873, 0.0216365, 0.0216615, 0.0218147, 0.0220311, 0.0222555, 0.0224364", \
            "0.0348747, 0.0277916, 0.0274194, 0.0272768, 0.0273045, 0.0274313, 0.0275976", \
            "0.0543708, 0.0416463, 0.0405441, 0.0398115, 0.0393984, 0.0392347, 0.0392268" \
          );
        }
        fall_power (power_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.004, 0.0936, 0.156, 0.2592, 0.432, 0.72, 1.2");
          values ( \
            "0.022815, 0.0246304, 0.024897, 0.0250764, 0.0251933, 0.0252648, 0.0253083", \
            "0.0228155, 0.0240868, 0.024451, 0.0247324, 0.0249316, 0.0250627, 0.0251458", \
            "0.0237639, 0.0241743, 0.0245465, 0.0248698, 0.0251184, 0.0252912, 0.0254047", \
            "0.0261572, 0.0249982, 0.0252971, 0.0256194, 0.0259022, 0.0261177, 0.0262672", \
            "0.0312612, 0.0275093, 0.0276202, 0.0278422, 0.0281042, 0.0283386, 0.0285196", \
            "0.0413434, 0.0336446, 0.0333747, 0.0333437, 0.0334579, 0.0336376, 0.0338158", \
            "0.0607978, 0.0473614, 0.046347, 0.0457711, 0.0455146, 0.0454689, 0.0455377" \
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
    cell_leakage_power : 42.5527;
    leakage_power () {
      value : 59.342;
      when : "!A";
    }
    leakage_power () {
      value : 25.7634;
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
      capacitance : 0.00351649;
      rise_capacitance : 0.0035228;
      fall_capacitance : 0.00351017;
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
            "0.016156, 0.06565, 0.0995295, 0.15543, 0.24895, 0.404773, 0.664443", \
            "0.0303398, 0.0972377, 0.131154, 0.187139, 0.280745, 0.436632, 0.696352", \
            "0.0371958, 0.127453, 0.162872, 0.218817, 0.312399, 0.468283, 0.728012", \
            "0.0455659, 0.170924, 0.220392, 0.282726, 0.37626, 0.532044, 0.791697", \
            "0.0546988, 0.227468, 0.298544, 0.388798, 0.503344, 0.660345, 0.919771", \
            "0.0622659, 0.297855, 0.397798, 0.52745, 0.694397, 0.90497, 1.17647", \
            "0.0636656, 0.381797, 0.519669, 0.701224, 0.939967, 1.24694, 1.63488" \
          );
        }
        rise_transition (delay_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.00990473, 0.0793714, 0.128755, 0.210491, 0.347332, 0.575409, 0.955538", \
            "0.0255261, 0.0829425, 0.129055, 0.210494, 0.347335, 0.575409, 0.955537", \
            "0.035737, 0.0983001, 0.1376, 0.211923, 0.347333, 0.575406, 0.955537", \
            "0.0524161, 0.137453, 0.171667, 0.233338, 0.353358, 0.57541, 0.955536", \
            "0.0797055, 0.199682, 0.247219, 0.308011, 0.405378, 0.596601, 0.956105", \
            "0.126147, 0.293602, 0.361983, 0.449188, 0.560933, 0.718093, 1.02049", \
            "0.208889, 0.439156, 0.535783, 0.660912, 0.822664, 1.0279, 1.29501" \
          );
        }
        cell_fall (delay_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0155733, 0.0574283, 0.0859906, 0.13313, 0.212003, 0.343416, 0.56241", \
            "0.0311895, 0.0906937, 0.119314, 0.166525, 0.245464, 0.376929, 0.595959", \
            "0.0397418, 0.12155, 0.152676, 0.199834, 0.278745, 0.410211, 0.629236", \
            "0.0515226, 0.166591, 0.211077, 0.266882, 0.345862, 0.477201, 0.696162", \
            "0.0672282, 0.228511, 0.293046, 0.374407, 0.477204, 0.612043, 0.830689", \
            "0.0879982, 0.311533, 0.403746, 0.521978, 0.67288, 0.862147, 1.1006", \
            "0.115602, 0.421584, 0.551243, 0.719715, 0.938413, 1.21673, 1.56606" \
          );
        }
        fall_transition (delay_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.00833745, 0.0637135, 0.103409, 0.169051, 0.278975, 0.462186, 0.767542", \
            "0.0226999, 0.0679131, 0.104058, 0.169051, 0.278975, 0.462185, 0.767542", \
            "0.0328134, 0.0836051, 0.113462, 0.171442, 0.278973, 0.462188, 0.767543", \
            "0.0495271, 0.12057, 0.148158, 0.194368, 0.287301, 0.462222, 0.767542", \
            "0.0772038, 0.179512, 0.21866, 0.268515, 0.341796, 0.488456, 0.770057", \
            "0.124201, 0.271284, 0.328285, 0.400324, 0.492136, 0.613858, 0.842953", \
            "0.207758, 0.417038, 0.499606, 0.604494, 0.738461, 0.907429, 1.12344" \
          );
        }
      }
      internal_power () {
        related_pin : "A";
        rise_power (power_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.00485429, 0.00536727, 0.00541941, 0.00545412, 0.0054763, 0.00549082, 0.00549874", \
            "0.00523936, 0.00520992, 0.00528226, 0.00535525, 0.0054169, 0.00546178, 0.00549214", \
            "0.00583848, 0.00534628, 0.00533849, 0.00536555, 0.00540898, 0.0054499, 0.0054829", \
            "0.0072068, 0.00598093, 0.00577884, 0.00564064, 0.00556474, 0.0055357, 0.0055291", \
            "0.0101711, 0.00783593, 0.00727823, 0.00677122, 0.0063541, 0.00605314, 0.00585514", \
            "0.0163536, 0.0124621, 0.0113073, 0.0101263, 0.00899014, 0.00799618, 0.0072055", \
            "0.029021, 0.0231283, 0.0210391, 0.0187294, 0.0162937, 0.0138939, 0.0117027" \
          );
        }
        fall_power (power_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "-0.0014249, -0.000889186, -0.000841083, -0.000809667, -0.000789628, -0.000777171, -0.000769354", \
            "-0.00122587, -0.00111268, -0.00102287, -0.000943588, -0.000882279, -0.000839343, -0.000810913", \
            "-0.000677227, -0.00104457, -0.00101256, -0.000959, -0.000903433, -0.000857914, -0.000824664", \
            "0.000641257, -0.000538762, -0.000683612, -0.00076442, -0.000795484, -0.000799011, -0.000792374", \
            "0.00355906, 0.00110344, 0.000595359, 0.000165923, -0.000161651, -0.000385894, -0.000529952", \
            "0.00970943, 0.00541838, 0.00424548, 0.00311698, 0.00209378, 0.00124496, 0.000595637", \
            "0.0223538, 0.0157291, 0.013449, 0.0110337, 0.00863074, 0.00639466, 0.00445101" \
          );
        }
      }
    }
  }
  cell (om_inv_2) {
    area : 10.8864;
    cell_leakage_power : 85.1054;
    leakage_power () {
      value : 118.684;
      when : "!A";
    }
    leakage_power () {
      value : 51.5268;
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
      capacitance : 0.00688297;
      rise_capacitance : 0.0068915;
      fall_capacitance : 0.00687445;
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
            "0.015291, 0.0648026, 0.0986703, 0.154568, 0.248088, 0.403908, 0.663577", \
            "0.0281659, 0.0964183, 0.130319, 0.186295, 0.279896, 0.435775, 0.695491", \
            "0.0343825, 0.126512, 0.162058, 0.217991, 0.311559, 0.467432, 0.727155", \
            "0.0419067, 0.169636, 0.219382, 0.281909, 0.375436, 0.531208, 0.79085", \
            "0.0498557, 0.225705, 0.297146, 0.387698, 0.502477, 0.659524, 0.918939", \
            "0.0558733, 0.295465, 0.395875, 0.525923, 0.693198, 0.904028, 1.17565", \
            "0.0553901, 0.378584, 0.517067, 0.69913, 0.938301, 1.24563, 1.63385" \
          );
        }
        rise_transition (delay_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.002, 0.0468, 0.078, 0.1296, 0.216, 0.36, 0.6");
          values ( \
            "0.00931198, 0.0783686, 0.127792, 0.209515, 0.346355, 0.574428, 0.954561", \
            "0.024281, 0.0821267, 0.128115, 0.209504, 0.346351, 0.574428, 0.954558", \
            "0.0340008, 0.0976617, 0.136787, 0.211002, 0.34635, 0.574431, 0.954557", \
            "0.0499483, 0.136705, 0.171046, 0.232584, 0.352477, 0.57443, 0.954557", \
            "0.0763267, 0.198628, 0.246401, 0.307381, 0.404668, 0.595755, 0.95514", \
            "0.121545, 0.292051, 0.360789, 0.448287, 0.560252, 0.717423, 1.01969", \
            "0.203021, 0.436988, 0.53408, 0.659596, 0.821662, 1.02716, 1.29437" \
          );
        }
        cell_fall (delay_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.002, 0.0468, 0.078, 0.1296, 0.216, 0.36, 0.6");
          values ( \
            "0.014718, 0.0567026, 0.0852534, 0.132394, 0.211264, 0.342674, 0.561668", \
            "0.0292318, 0.08999, 0.118594, 0.165802, 0.244735, 0.376194, 0.595221", \
            "0.0371426, 0.120699, 0.151972, 0.199118, 0.278024, 0.409482, 0.6285", \
            "0.0479982, 0.165419, 0.210155, 0.266153, 0.345152, 0.476481, 0.695435", \
            "0.0625133, 0.226883, 0.29177, 0.373406, 0.47642, 0.611337, 0.829973", \
            "0.08174, 0.309295, 0.401967, 0.520575, 0.671786, 0.861294, 1.09989", \
            "0.107431, 0.418508, 0.548786, 0.717763, 0.93688, 1.21554, 1.56513" \
          );
        }
        fall_transition (delay_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.002, 0.0468, 0.078, 0.1296, 0.216, 0.36, 0.6");
          values ( \
            "0.00752952, 0.0629477, 0.102616, 0.168258, 0.278185, 0.461403, 0.76676", \
            "0.0216752, 0.0672932, 0.103328, 0.168262, 0.278188, 0.461404, 0.766755", \
            "0.0314, 0.0831383, 0.11288, 0.17073, 0.27819, 0.461402, 0.766755", \
            "0.0473615, 0.120026, 0.147722, 0.193807, 0.286617, 0.461439, 0.766757", \
            "0.0741249, 0.17865, 0.218032, 0.268024, 0.341284, 0.487804, 0.769306", \
            "0.119892, 0.270038, 0.327328, 0.399611, 0.491611, 0.613389, 0.842347", \
            "0.202142, 0.415208, 0.498217, 0.603435, 0.737674, 0.906847, 1.12299" \
          );
        }
      }
      internal_power () {
        related_pin : "A";
        rise_power (power_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.002, 0.0468, 0.078, 0.1296, 0.216, 0.36, 0.6");
          values ( \
            "0.00894705, 0.00994794, 0.0100484, 0.0101144, 0.010158, 0.0101844, 0.0102002", \
            "0.00979548, 0.00966533, 0.00979891, 0.00993619, 0.010051, 0.0101355, 0.0101923", \
            "0.0110288, 0.0099552, 0.00992695, 0.00996919, 0.0100444, 0.0101184, 0.0101778", \
            "0.0138163, 0.0112439, 0.0108259, 0.0105368, 0.0103718, 0.0103005, 0.0102794", \
            "0.0198041, 0.0149785, 0.013846, 0.0128164, 0.011969, 0.0113526, 0.0109447", \
            "0.0322401, 0.0242631, 0.0219297, 0.0195484, 0.0172596, 0.0152571, 0.0136639", \
            "0.0576504, 0.0456409, 0.0414301, 0.0367837, 0.0318904, 0.0270738, 0.0226768" \
          );
        }
        fall_power (power_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.002, 0.0468, 0.078, 0.1296, 0.216, 0.36, 0.6");
          values ( \
            "-0.00329601, -0.00222827, -0.00213511, -0.00207466, -0.00203623, -0.00201242, -0.00199769", \
            "-0.00280269, -0.00264725, -0.00247744, -0.00232745, -0.0022113, -0.00213016, -0.00207657", \
            "-0.00165979, -0.0024934, -0.00244205, -0.00234643, -0.00224515, -0.00216145, -0.00210015", \
            "0.00103899, -0.00145964, -0.00176447, -0.00194027, -0.00201539, -0.0020335, -0.00202863", \
            "0.00694715, 0.00185229, 0.00081678, -5.84878e-05, -0.000728968, -0.00119154, -0.00149201", \
            "0.0193281, 0.0105203, 0.00814606, 0.00586815, 0.00380394, 0.00209014, 0.000776479", \
            "0.0447004, 0.0311968, 0.0265966, 0.0217337, 0.0169033, 0.0124122, 0.00850824" \
          );
        }
      }
    }
  }
  cell (om_inv_4) {
    area : 14.5152;
    cell_leakage_power : 170.211;
    leakage_power () {
      value : 237.368;
      when : "!A";
    }
    leakage_power () {
      value : 103.054;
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
      capacitance : 0.0136583;
      rise_capacitance : 0.0136764;
      fall_capacitance : 0.0136403;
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
            "0.0153969, 0.0648911, 0.0987603, 0.154658, 0.248178, 0.403998, 0.663667", \
            "0.0284127, 0.0965052, 0.130406, 0.186383, 0.279985, 0.435865, 0.69558", \
            "0.0346954, 0.126612, 0.162144, 0.218079, 0.311648, 0.467521, 0.727244", \
            "0.0423163, 0.169775, 0.219491, 0.281995, 0.375524, 0.531296, 0.790939", \
            "0.0504064, 0.225897, 0.297297, 0.387817, 0.502569, 0.659611, 0.919027", \
            "0.0566019, 0.295727, 0.396086, 0.526089, 0.693327, 0.904129, 1.17574", \
            "0.0563331, 0.37894, 0.517353, 0.699359, 0.938482, 1.24577, 1.63396" \
          );
        }
        rise_transition (delay_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.004, 0.0936, 0.156, 0.2592, 0.432, 0.72, 1.2");
          values ( \
            "0.00939081, 0.0784824, 0.1279, 0.209625, 0.346465, 0.574538, 0.95467", \
            "0.0244407, 0.0822174, 0.128221, 0.209615, 0.346462, 0.574537, 0.954667", \
            "0.0342359, 0.0977362, 0.13688, 0.211104, 0.346458, 0.57454, 0.954667", \
            "0.0502459, 0.13679, 0.171118, 0.23267, 0.352577, 0.57454, 0.954666", \
            "0.07671, 0.198749, 0.246491, 0.307453, 0.404748, 0.595851, 0.955247", \
            "0.122074, 0.292227, 0.360924, 0.448387, 0.560329, 0.717499, 1.01978", \
            "0.203679, 0.437232, 0.534269, 0.659745, 0.821775, 1.02724, 1.29444" \
          );
        }
        cell_fall (delay_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.004, 0.0936, 0.156, 0.2592, 0.432, 0.72, 1.2");
          values ( \
            "0.0148116, 0.0567785, 0.0853297, 0.132471, 0.211341, 0.342751, 0.561745", \
            "0.0294684, 0.0900638, 0.118669, 0.165878, 0.244811, 0.376271, 0.595298", \
            "0.0374303, 0.120791, 0.152046, 0.199194, 0.2781, 0.409559, 0.628576", \
            "0.0483896, 0.165546, 0.210253, 0.26623, 0.345227, 0.476556, 0.695511", \
            "0.0630519, 0.227061, 0.291909, 0.373514, 0.476503, 0.611411, 0.830048", \
            "0.082447, 0.309542, 0.402161, 0.520728, 0.671904, 0.861385, 1.09997", \
            "0.108363, 0.418848, 0.549056, 0.717976, 0.937046, 1.21566, 1.56523" \
          );
        }
        fall_transition (delay_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.004, 0.0936, 0.156, 0.2592, 0.432, 0.72, 1.2");
          values ( \
            "0.00757569, 0.0630346, 0.102705, 0.168347, 0.278273, 0.46149, 0.766847", \
            "0.0217915, 0.0673647, 0.103411, 0.16835, 0.278276, 0.461491, 0.766842", \
            "0.0315733, 0.0831884, 0.112947, 0.17081, 0.278278, 0.461489, 0.766843", \
            "0.0476337, 0.12009, 0.147774, 0.193869, 0.286693, 0.461527, 0.766845", \
            "0.0744716, 0.178747, 0.218104, 0.268077, 0.341342, 0.487879, 0.76939", \
            "0.120383, 0.270179, 0.327435, 0.39969, 0.491671, 0.613442, 0.842417", \
            "0.202788, 0.415413, 0.498375, 0.603556, 0.737764, 0.906914, 1.12305" \
          );
        }
      }
      internal_power () {
        related_pin : "A";
        rise_power (power_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.004, 0.0936, 0.156, 0.2592, 0.432, 0.72, 1.2");
          values ( \
            "0.0179771, 0.0199819, 0.0201839, 0.0203172, 0.020403, 0.0204558, 0.0204849", \
            "0.0196582, 0.0194117, 0.019681, 0.0199555, 0.0201865, 0.0203568, 0.0204717", \
            "0.0221163, 0.0199885, 0.0199344, 0.0200202, 0.020172, 0.0203225, 0.0204453", \
            "0.0276783, 0.0225625, 0.0217296, 0.0211528, 0.0208254, 0.0206855, 0.0206433", \
            "0.039642, 0.0300258, 0.0277647, 0.0257094, 0.0240172, 0.0227869, 0.0219765", \
            "0.0644984, 0.048589, 0.0439267, 0.0391695, 0.0345943, 0.0305921, 0.0274017", \
            "0.115302, 0.0913345, 0.0829182, 0.073632, 0.0638495, 0.0542214, 0.0454329" \
          );
        }
        fall_power (power_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.004, 0.0936, 0.156, 0.2592, 0.432, 0.72, 1.2");
          values ( \
            "-0.00640938, -0.00427634, -0.00408962, -0.00396837, -0.00389128, -0.00384346, -0.00381384", \
            "-0.00544302, -0.00511859, -0.00477758, -0.00447625, -0.00424298, -0.00407999, -0.00397225", \
            "-0.00316796, -0.00481392, -0.00470919, -0.00451613, -0.00431202, -0.00414347, -0.00402002", \
            "0.00221579, -0.00275058, -0.00335746, -0.00370661, -0.00385474, -0.00388918, -0.00387804", \
            "0.0140158, 0.00386774, 0.00180061, 5.32024e-05, -0.00128506, -0.00220789, -0.00280676", \
            "0.0387596, 0.0211954, 0.0164532, 0.0119018, 0.00777682, 0.00435211, 0.0017273", \
            "0.0894858, 0.0625362, 0.0533448, 0.0436262, 0.0339705, 0.024992, 0.0171872" \
          );
        }
      }
    }
  }
  cell (om_pchg) {
    area : 16.3296;
    cell_leakage_power : 186.523;
    leakage_power () {
      value : 263.985;
      when : "!CLK";
    }
    leakage_power () {
      value : 109.062;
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
      capacitance : 0.0144664;
      rise_capacitance : 0.014492;
      fall_capacitance : 0.0144407;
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
            "0.0148462, 0.0595896, 0.0901252, 0.140538, 0.224876, 0.365395, 0.599569", \
            "0.0268648, 0.0911579, 0.121745, 0.172227, 0.256635, 0.397208, 0.63142", \
            "0.0323237, 0.119989, 0.153395, 0.203856, 0.288242, 0.428806, 0.663018", \
            "0.0383636, 0.159984, 0.207591, 0.267366, 0.351965, 0.492448, 0.72659", \
            "0.0433571, 0.210991, 0.279326, 0.366058, 0.475973, 0.620395, 0.854387", \
            "0.0435652, 0.272325, 0.368391, 0.492845, 0.653106, 0.855142, 1.11021", \
            "0.0316256, 0.340543, 0.473242, 0.647603, 0.876585, 1.17101, 1.54318" \
          );
        }
        rise_transition (delay_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.004, 0.0936, 0.156, 0.2592, 0.432, 0.72, 1.2");
          values ( \
            "0.00913638, 0.071118, 0.11571, 0.189472, 0.313011, 0.518907, 0.862063", \
            "0.0237611, 0.0759158, 0.116505, 0.189483, 0.313017, 0.518906, 0.862057", \
            "0.0336681, 0.0927073, 0.126795, 0.192159, 0.313017, 0.518903, 0.862055", \
            "0.0496238, 0.131402, 0.163377, 0.216829, 0.322104, 0.518942, 0.862058", \
            "0.0761063, 0.191583, 0.236864, 0.294591, 0.380065, 0.547223, 0.864773", \
            "0.121605, 0.283121, 0.34818, 0.431147, 0.537308, 0.679314, 0.94281", \
            "0.203595, 0.425984, 0.518178, 0.63713, 0.790788, 0.985823, 1.23563" \
          );
        }
        cell_fall (delay_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.004, 0.0936, 0.156, 0.2592, 0.432, 0.72, 1.2");
          values ( \
            "0.0150977, 0.0571127, 0.085683, 0.132834, 0.211712, 0.343128, 0.562125", \
            "0.0302628, 0.0903419, 0.11897, 0.166203, 0.24515, 0.376625, 0.595663", \
            "0.0387974, 0.12116, 0.15235, 0.199507, 0.278429, 0.409904, 0.628936", \
            "0.0510075, 0.166249, 0.210754, 0.2666, 0.345574, 0.476906, 0.695867", \
            "0.068235, 0.228811, 0.293105, 0.374314, 0.477043, 0.611842, 0.830452", \
            "0.0929091, 0.314312, 0.405636, 0.523075, 0.673409, 0.86233, 1.1006", \
            "0.129628, 0.431276, 0.558982, 0.72534, 0.942051, 1.21883, 1.56715" \
          );
        }
        fall_transition (delay_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.004, 0.0936, 0.156, 0.2592, 0.432, 0.72, 1.2");
          values ( \
            "0.00781394, 0.0632012, 0.102881, 0.168522, 0.278447, 0.46166, 0.767017", \
            "0.0218488, 0.067466, 0.103553, 0.168523, 0.278448, 0.46166, 0.767014", \
            "0.0314487, 0.0831651, 0.113011, 0.170942, 0.278449, 0.461657, 0.767016", \
            "0.0474048, 0.119833, 0.147639, 0.193869, 0.286792, 0.461695, 0.767016", \
            "0.0740966, 0.177812, 0.217414, 0.267666, 0.341178, 0.487913, 0.769531", \
            "0.119787, 0.267738, 0.325224, 0.397975, 0.490542, 0.612859, 0.842267", \
            "0.20198, 0.410475, 0.493186, 0.598649, 0.73375, 0.904123, 1.1214" \
          );
        }
      }
      internal_power () {
        related_pin : "CLK";
        rise_power (power_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.004, 0.0936, 0.156, 0.2592, 0.432, 0.72, 1.2");
          values ( \
            "0.0193491, 0.0213652, 0.0215737, 0.0217123, 0.0218008, 0.0218549, 0.0218839", \
            "0.021135, 0.0208226, 0.0210906, 0.0213652, 0.0215975, 0.0217691, 0.0218839", \
            "0.0237581, 0.0214813, 0.0213995, 0.0214694, 0.0216094, 0.0217532, 0.0218707", \
            "0.0296821, 0.0242797, 0.0233795, 0.0227406, 0.0223644, 0.0221836, 0.0221083", \
            "0.0423852, 0.0323251, 0.0299108, 0.0277078, 0.0258756, 0.0245239, 0.0236131", \
            "0.068759, 0.0522571, 0.0473071, 0.0422383, 0.0373504, 0.0330498, 0.0295927", \
            "0.122621, 0.0979885, 0.0891392, 0.0792934, 0.0688838, 0.0586116, 0.0492079" \
          );
        }
        fall_power (power_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.004, 0.0936, 0.156, 0.2592, 0.432, 0.72, 1.2");
          values ( \
            "-0.00712671, -0.00479822, -0.00457906, -0.00443564, -0.00434406, -0.00428706, -0.0042518", \
            "-0.00607089, -0.00576387, -0.00538511, -0.0050396, -0.00476547, -0.00457133, -0.00444199", \
            "-0.00365415, -0.00541361, -0.00531159, -0.00509743, -0.00485977, -0.00465742, -0.00450669", \
            "0.00205474, -0.00313389, -0.00380823, -0.00420374, -0.00436767, -0.00439461, -0.00436652", \
            "0.0145645, 0.00404512, 0.0018372, -6.04277e-05, -0.00153234, -0.00254843, -0.00319954", \
            "0.0407895, 0.022645, 0.0176686, 0.0128392, 0.00840292, 0.00467416, 0.0017967", \
            "0.0945479, 0.0667651, 0.0571956, 0.0470194, 0.0368188, 0.0272207, 0.0187772" \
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
    cell_leakage_power : 37.6224;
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
    cell_leakage_power : 59.9382;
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
