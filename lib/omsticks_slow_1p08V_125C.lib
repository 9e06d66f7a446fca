/* omsticks_slow_1p08V_125C: omsticks row cells, NLDM, characterised with ngspice on Magic-extracted
   netlists at mos_ss 1.08 V 125 C by omsticks.views.liberty. */
library (omsticks_slow_1p08V_125C) {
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
  nom_temperature : 125;
  nom_voltage : 1.08;
  voltage_map (VDD, 1.08);
  voltage_map (VSS, 0);
  operating_conditions (omsticks_slow_1p08V_125C) {
    process : 1;
    temperature : 125;
    voltage : 1.08;
  }
  default_operating_conditions : omsticks_slow_1p08V_125C;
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
    cell_leakage_power : 480.869;
    leakage_power () {
      value : 482.631;
      when : "!A";
    }
    leakage_power () {
      value : 479.107;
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
      capacitance : 0.00326474;
      rise_capacitance : 0.00326271;
      fall_capacitance : 0.00326676;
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
            "0.0710872, 0.194662, 0.278074, 0.415852, 0.646472, 1.0308, 1.67132", \
            "0.105949, 0.229548, 0.313144, 0.451054, 0.681754, 1.06612, 1.70667", \
            "0.136659, 0.260538, 0.344205, 0.482194, 0.712957, 1.09737, 1.73794", \
            "0.181917, 0.307824, 0.391373, 0.529329, 0.7601, 1.14453, 1.78512", \
            "0.24449, 0.375271, 0.459046, 0.597099, 0.827637, 1.21195, 1.85247", \
            "0.326801, 0.470371, 0.553638, 0.691445, 0.922235, 1.30641, 1.94662", \
            "0.433429, 0.604806, 0.688293, 0.825869, 1.05629, 1.4404, 2.08083" \
          );
        }
        rise_transition (delay_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0247487, 0.194112, 0.313247, 0.510303, 0.840286, 1.39029, 2.30697", \
            "0.0249882, 0.194111, 0.313238, 0.51031, 0.840299, 1.3903, 2.30698", \
            "0.0276326, 0.194115, 0.313246, 0.510305, 0.840301, 1.3903, 2.30698", \
            "0.0340345, 0.194991, 0.313574, 0.510312, 0.840299, 1.3903, 2.30698", \
            "0.0462098, 0.197288, 0.315308, 0.511522, 0.840763, 1.3903, 2.30698", \
            "0.065673, 0.20285, 0.318244, 0.51388, 0.842681, 1.39157, 2.3073", \
            "0.0943522, 0.220173, 0.327872, 0.519131, 0.846445, 1.39451, 2.30929" \
          );
        }
        cell_fall (delay_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0771095, 0.186546, 0.258722, 0.377837, 0.577133, 0.9092, 1.46202", \
            "0.111182, 0.220864, 0.293165, 0.412365, 0.611714, 0.943814, 1.49664", \
            "0.14147, 0.251991, 0.324367, 0.44363, 0.643026, 0.975157, 1.528", \
            "0.184736, 0.298974, 0.371237, 0.490434, 0.689806, 1.02193, 1.57475", \
            "0.242168, 0.36198, 0.43483, 0.554733, 0.753779, 1.08569, 1.63836", \
            "0.313144, 0.445404, 0.517975, 0.637394, 0.837188, 1.16962, 1.72175", \
            "0.396204, 0.553725, 0.627506, 0.746944, 0.946371, 1.27853, 1.83141" \
          );
        }
        fall_transition (delay_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0238936, 0.160236, 0.257008, 0.417256, 0.685638, 1.13298, 1.87857", \
            "0.0242745, 0.160251, 0.257016, 0.417259, 0.685648, 1.13298, 1.87857", \
            "0.0270084, 0.160306, 0.25702, 0.417261, 0.685645, 1.13298, 1.87857", \
            "0.0332103, 0.162127, 0.257807, 0.417303, 0.685649, 1.13299, 1.87857", \
            "0.0446963, 0.165934, 0.261002, 0.419652, 0.686797, 1.133, 1.87857", \
            "0.0631341, 0.173436, 0.265091, 0.422932, 0.69003, 1.13562, 1.87961", \
            "0.0910934, 0.1929, 0.277452, 0.429949, 0.694475, 1.13978, 1.88301" \
          );
        }
      }
      internal_power () {
        related_pin : "A";
        rise_power (power_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.00265306, 0.00293068, 0.00293835, 0.00294051, 0.00294083, 0.00293975, 0.00280043", \
            "0.00236794, 0.00265334, 0.00268314, 0.00270086, 0.00271079, 0.00271511, 0.00256391", \
            "0.00231338, 0.00258951, 0.00263055, 0.00265895, 0.00267731, 0.00268703, 0.00252179", \
            "0.00236149, 0.00260852, 0.00265841, 0.00269783, 0.00272591, 0.00274427, 0.00254879", \
            "0.0026232, 0.00281685, 0.00287182, 0.00291988, 0.00295811, 0.00298511, 0.00270971", \
            "0.00332784, 0.00344325, 0.00349336, 0.00354477, 0.00359099, 0.00362555, 0.00308771", \
            "0.00496079, 0.00495363, 0.00499359, 0.0050397, 0.00508787, 0.00511811, 0.00318275" \
          );
        }
        fall_power (power_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.00636683, 0.00664863, 0.00665907, 0.00666465, 0.00666739, 0.00666873, 0.00667299", \
            "0.00611393, 0.00642265, 0.00645001, 0.00646719, 0.00647726, 0.00648298, 0.0064983", \
            "0.00606364, 0.00637567, 0.006415, 0.00644179, 0.00645862, 0.00646878, 0.00649526", \
            "0.00610699, 0.00639599, 0.00644739, 0.00648556, 0.00651154, 0.00652798, 0.00657725", \
            "0.00635309, 0.00658751, 0.00664793, 0.00669683, 0.00673334, 0.0067583, 0.00685957", \
            "0.00702811, 0.00717315, 0.00723297, 0.00728908, 0.00733575, 0.00737072, 0.00763087", \
            "0.00861828, 0.00862373, 0.00867445, 0.00872949, 0.00878181, 0.00883016, 0.00991022" \
          );
        }
      }
    }
  }
  cell (om_buf_2) {
    area : 14.5152;
    cell_leakage_power : 722.075;
    leakage_power () {
      value : 865.235;
      when : "!A";
    }
    leakage_power () {
      value : 578.916;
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
      capacitance : 0.00326499;
      rise_capacitance : 0.00326242;
      fall_capacitance : 0.00326756;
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
            "0.0865957, 0.213167, 0.296758, 0.434655, 0.665351, 1.04973, 1.69028", \
            "0.122014, 0.248409, 0.33212, 0.470111, 0.700866, 1.08527, 1.72584", \
            "0.15684, 0.283106, 0.366893, 0.504969, 0.735788, 1.12024, 1.76084", \
            "0.212155, 0.340875, 0.424508, 0.562542, 0.79337, 1.17784, 1.81846", \
            "0.28998, 0.426122, 0.509621, 0.647251, 0.877718, 1.262, 1.90251", \
            "0.394191, 0.547161, 0.629982, 0.767234, 0.997468, 1.38107, 2.02105", \
            "0.530929, 0.716769, 0.799962, 0.936194, 1.16542, 1.54855, 2.18803" \
          );
        }
        rise_transition (delay_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.002, 0.0468, 0.078, 0.1296, 0.216, 0.36, 0.6");
          values ( \
            "0.0275902, 0.194345, 0.313375, 0.510405, 0.840371, 1.39036, 2.30703", \
            "0.0278215, 0.194338, 0.313379, 0.510405, 0.840379, 1.39037, 2.30703", \
            "0.0293955, 0.19436, 0.31338, 0.510408, 0.840378, 1.39037, 2.30703", \
            "0.0378142, 0.194944, 0.313442, 0.510409, 0.840378, 1.39037, 2.30703", \
            "0.0530351, 0.198583, 0.315377, 0.511318, 0.840577, 1.39037, 2.30703", \
            "0.0770355, 0.207906, 0.320487, 0.514584, 0.842697, 1.39143, 2.30716", \
            "0.112537, 0.23296, 0.334958, 0.521987, 0.847551, 1.39489, 2.30934" \
          );
        }
        cell_fall (delay_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.002, 0.0468, 0.078, 0.1296, 0.216, 0.36, 0.6");
          values ( \
            "0.0960897, 0.211501, 0.284005, 0.403322, 0.602743, 0.934888, 1.48775", \
            "0.130554, 0.245911, 0.318499, 0.437873, 0.637332, 0.969499, 1.52237", \
            "0.164644, 0.280132, 0.352804, 0.472249, 0.67176, 1.00396, 1.55684", \
            "0.219247, 0.338035, 0.410608, 0.530018, 0.729527, 1.06174, 1.61461", \
            "0.29385, 0.420753, 0.493683, 0.613014, 0.812055, 1.14399, 1.69667", \
            "0.388967, 0.53163, 0.604504, 0.723597, 0.922892, 1.25449, 1.80636", \
            "0.504324, 0.675815, 0.750495, 0.869184, 1.06749, 1.39866, 1.95058" \
          );
        }
        fall_transition (delay_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.002, 0.0468, 0.078, 0.1296, 0.216, 0.36, 0.6");
          values ( \
            "0.0290382, 0.163329, 0.259602, 0.419657, 0.687983, 1.1353, 1.88086", \
            "0.0291717, 0.163329, 0.259604, 0.41966, 0.687986, 1.1353, 1.88086", \
            "0.0301689, 0.163386, 0.259619, 0.419661, 0.687989, 1.1353, 1.88086", \
            "0.0381733, 0.164616, 0.259901, 0.419686, 0.687989, 1.1353, 1.88086", \
            "0.0527438, 0.170636, 0.26366, 0.421553, 0.688596, 1.1353, 1.88086", \
            "0.0763012, 0.182647, 0.271309, 0.42674, 0.692249, 1.13752, 1.8815", \
            "0.111552, 0.209712, 0.289285, 0.437077, 0.698722, 1.14283, 1.88526" \
          );
        }
      }
      internal_power () {
        related_pin : "A";
        rise_power (power_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.002, 0.0468, 0.078, 0.1296, 0.216, 0.36, 0.6");
          values ( \
            "0.00527564, 0.00590445, 0.00593998, 0.00595942, 0.00597022, 0.00597562, 0.00569806", \
            "0.00501834, 0.00560702, 0.00567484, 0.0057175, 0.00574234, 0.0057553, 0.00544966", \
            "0.00491709, 0.00546716, 0.00555593, 0.00561922, 0.00566026, 0.0056851, 0.00535138", \
            "0.00492988, 0.00539944, 0.00550355, 0.0055879, 0.00564946, 0.00568942, 0.00528982", \
            "0.00518007, 0.00551101, 0.00561911, 0.00571858, 0.00579958, 0.0058579, 0.00528334", \
            "0.00592601, 0.00603373, 0.00612682, 0.00622834, 0.0063223, 0.00639574, 0.00523582", \
            "0.00771765, 0.00744064, 0.00750317, 0.00758482, 0.00767662, 0.00773278, 0.00340414" \
          );
        }
        fall_power (power_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.002, 0.0468, 0.078, 0.1296, 0.216, 0.36, 0.6");
          values ( \
            "0.00885807, 0.00952979, 0.00957119, 0.00959582, 0.00961006, 0.0096184, 0.00963182", \
            "0.00862571, 0.00927731, 0.00934175, 0.00938264, 0.00940727, 0.0094218, 0.00945666", \
            "0.00853274, 0.00916283, 0.00925048, 0.00931087, 0.0093497, 0.00937361, 0.00943249", \
            "0.00854646, 0.00909767, 0.00920765, 0.00929094, 0.00934917, 0.00938703, 0.00949493", \
            "0.00879331, 0.00918896, 0.00931113, 0.00941473, 0.00949436, 0.00954998, 0.00977177", \
            "0.00952845, 0.00966032, 0.00977381, 0.00988683, 0.00998464, 0.01006, 0.0106322", \
            "0.0112919, 0.0109878, 0.0110695, 0.0111693, 0.0112715, 0.0113722, 0.0137969" \
          );
        }
      }
    }
  }
  cell (om_buf_4) {
    area : 19.9584;
    cell_leakage_power : 1204.61;
    leakage_power () {
      value : 1630.46;
      when : "!A";
    }
    leakage_power () {
      value : 778.756;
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
      capacitance : 0.00326573;
      rise_capacitance : 0.00326281;
      fall_capacitance : 0.00326865;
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
            "0.120775, 0.25389, 0.337814, 0.475937, 0.706781, 1.09125, 1.73187", \
            "0.156507, 0.289442, 0.373433, 0.511602, 0.742479, 1.12696, 1.76758", \
            "0.192673, 0.325402, 0.409448, 0.547684, 0.778623, 1.16315, 1.8038", \
            "0.260836, 0.394333, 0.478309, 0.616572, 0.847556, 1.23213, 1.87282", \
            "0.362385, 0.505252, 0.588575, 0.726158, 0.956757, 1.34113, 1.98171", \
            "0.502355, 0.666061, 0.74905, 0.885826, 1.11536, 1.49853, 2.13838", \
            "0.689875, 0.891276, 0.976099, 1.11159, 1.33954, 1.72148, 2.35968" \
          );
        }
        rise_transition (delay_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.004, 0.0936, 0.156, 0.2592, 0.432, 0.72, 1.2");
          values ( \
            "0.0390662, 0.200595, 0.318972, 0.515778, 0.845667, 1.39561, 2.31226", \
            "0.0391355, 0.200599, 0.31898, 0.515778, 0.845675, 1.39562, 2.31226", \
            "0.0393608, 0.200623, 0.318984, 0.515776, 0.845675, 1.39562, 2.31226", \
            "0.0460257, 0.200894, 0.319033, 0.515782, 0.845675, 1.39562, 2.31226", \
            "0.0647917, 0.205455, 0.320757, 0.516224, 0.845684, 1.39562, 2.31226", \
            "0.0952704, 0.220945, 0.329543, 0.520549, 0.847671, 1.39629, 2.31226", \
            "0.141717, 0.258014, 0.353109, 0.533413, 0.854859, 1.40048, 2.31441" \
          );
        }
        cell_fall (delay_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.004, 0.0936, 0.156, 0.2592, 0.432, 0.72, 1.2");
          values ( \
            "0.137012, 0.263896, 0.337442, 0.457334, 0.657102, 0.989457, 1.54242", \
            "0.171737, 0.298522, 0.372112, 0.492032, 0.691818, 1.02419, 1.57715", \
            "0.206886, 0.333563, 0.40721, 0.527187, 0.727017, 1.05941, 1.6124", \
            "0.274346, 0.401496, 0.475181, 0.595211, 0.795098, 1.12754, 1.68053", \
            "0.375323, 0.511709, 0.585315, 0.704766, 0.904262, 1.23649, 1.78932", \
            "0.50993, 0.665048, 0.739652, 0.859109, 1.05808, 1.38893, 1.94074", \
            "0.680027, 0.86735, 0.945424, 1.06514, 1.2628, 1.59294, 2.14354" \
          );
        }
        fall_transition (delay_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.004, 0.0936, 0.156, 0.2592, 0.432, 0.72, 1.2");
          values ( \
            "0.0432828, 0.175358, 0.270089, 0.429096, 0.69701, 1.1442, 1.8897", \
            "0.0432947, 0.175382, 0.270095, 0.429105, 0.697013, 1.1442, 1.8897", \
            "0.0434206, 0.175407, 0.270108, 0.429104, 0.697015, 1.1442, 1.8897", \
            "0.0479986, 0.175856, 0.270256, 0.42914, 0.697016, 1.1442, 1.8897", \
            "0.0662512, 0.182546, 0.273564, 0.430263, 0.69713, 1.1442, 1.8897", \
            "0.0966701, 0.201489, 0.2866, 0.438117, 0.700923, 1.14569, 1.88978", \
            "0.143525, 0.240251, 0.314858, 0.456002, 0.71193, 1.1526, 1.89382" \
          );
        }
      }
      internal_power () {
        related_pin : "A";
        rise_power (power_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.004, 0.0936, 0.156, 0.2592, 0.432, 0.72, 1.2");
          values ( \
            "0.0109145, 0.0121435, 0.0122742, 0.0123584, 0.0124092, 0.0124394, 0.0118692", \
            "0.0107316, 0.0118767, 0.0120387, 0.0121467, 0.0122137, 0.0122526, 0.0116208", \
            "0.0106156, 0.0116553, 0.0118476, 0.0119923, 0.0120895, 0.01215, 0.0114588", \
            "0.0105984, 0.0114393, 0.0116553, 0.0118378, 0.0119761, 0.012069, 0.0112212", \
            "0.0109036, 0.0113983, 0.01161, 0.0118141, 0.011989, 0.0121186, 0.0108648", \
            "0.0118942, 0.0117795, 0.0119469, 0.0121402, 0.0123314, 0.0124869, 0.00983876", \
            "0.0143418, 0.0130906, 0.0131641, 0.0132958, 0.0134643, 0.0135529, 0.00308876" \
          );
        }
        fall_power (power_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.004, 0.0936, 0.156, 0.2592, 0.432, 0.72, 1.2");
          values ( \
            "0.0142891, 0.0156185, 0.0157602, 0.0158513, 0.0159089, 0.0159441, 0.0159885", \
            "0.0141171, 0.01539, 0.0155527, 0.0156605, 0.0157289, 0.0157706, 0.0158571", \
            "0.0140148, 0.0151976, 0.0153942, 0.0155338, 0.0156268, 0.0156853, 0.0158231", \
            "0.0140098, 0.014987, 0.0152208, 0.0154052, 0.0155382, 0.0156269, 0.0158759", \
            "0.014352, 0.0149175, 0.0151609, 0.0153797, 0.0155552, 0.0156819, 0.0161932", \
            "0.0154064, 0.0152385, 0.0154434, 0.0156655, 0.0158694, 0.0160346, 0.0173723", \
            "0.017899, 0.0164593, 0.0165611, 0.0167262, 0.0169188, 0.0171324, 0.0230236" \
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
    cell_leakage_power : 239.553;
    leakage_power () {
      value : 100.016;
      when : "!A";
    }
    leakage_power () {
      value : 379.09;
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
      capacitance : 0.00321519;
      rise_capacitance : 0.00321623;
      fall_capacitance : 0.00321415;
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
            "0.0300803, 0.15169, 0.235081, 0.372868, 0.603503, 0.987842, 1.62837", \
            "0.060391, 0.186869, 0.270523, 0.408519, 0.6393, 1.02374, 1.66432", \
            "0.07914, 0.222106, 0.305825, 0.443916, 0.674791, 1.05931, 1.69995", \
            "0.103997, 0.293451, 0.377117, 0.515227, 0.74617, 1.13075, 1.77146", \
            "0.13446, 0.419331, 0.520223, 0.658714, 0.889578, 1.27415, 1.91487", \
            "0.169143, 0.59428, 0.748604, 0.936716, 1.17701, 1.56138, 2.20189", \
            "0.204107, 0.822975, 1.05916, 1.34838, 1.70324, 2.13685, 2.77707" \
          );
        }
        rise_transition (delay_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0207534, 0.191786, 0.310949, 0.508027, 0.838024, 1.38803, 2.30471", \
            "0.0351744, 0.191787, 0.310942, 0.508028, 0.838023, 1.38803, 2.30471", \
            "0.0519864, 0.192225, 0.310948, 0.508026, 0.838025, 1.38803, 2.30471", \
            "0.0794018, 0.209945, 0.314931, 0.508028, 0.838023, 1.38803, 2.30471", \
            "0.122112, 0.281518, 0.362001, 0.525449, 0.838188, 1.38803, 2.30471", \
            "0.188565, 0.431845, 0.517311, 0.640724, 0.895851, 1.39515, 2.30471", \
            "0.296194, 0.669957, 0.799186, 0.957193, 1.16337, 1.55577, 2.34685" \
          );
        }
        cell_fall (delay_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0281533, 0.13321, 0.205246, 0.324282, 0.523531, 0.855572, 1.40895", \
            "0.0586866, 0.169407, 0.241669, 0.360872, 0.560235, 0.89235, 1.44577", \
            "0.0784245, 0.205615, 0.277926, 0.3972, 0.596632, 0.928796, 1.48225", \
            "0.10612, 0.279072, 0.351171, 0.470387, 0.669833, 1.00203, 1.55552", \
            "0.143171, 0.404778, 0.497109, 0.617926, 0.817036, 1.14908, 1.7025", \
            "0.191389, 0.58472, 0.726122, 0.898353, 1.11291, 1.444, 1.99685", \
            "0.253453, 0.832464, 1.04968, 1.31492, 1.63995, 2.03628, 2.58795" \
          );
        }
        fall_transition (delay_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0167147, 0.155816, 0.252743, 0.41304, 0.681442, 1.12879, 1.87439", \
            "0.0304736, 0.155818, 0.25274, 0.413041, 0.681438, 1.12879, 1.87439", \
            "0.0462693, 0.156861, 0.252738, 0.413041, 0.681438, 1.12879, 1.87439", \
            "0.0726031, 0.176422, 0.258615, 0.413042, 0.68144, 1.1288, 1.87439", \
            "0.114663, 0.249593, 0.308966, 0.435162, 0.682875, 1.1288, 1.87439", \
            "0.181106, 0.391563, 0.462595, 0.556398, 0.749679, 1.14207, 1.87439", \
            "0.288859, 0.620613, 0.730174, 0.862326, 1.02856, 1.31831, 1.93357" \
          );
        }
      }
      internal_power () {
        related_pin : "A";
        rise_power (power_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0032076, 0.00343754, 0.00345104, 0.00345946, 0.00346464, 0.00346788, 0.0033372", \
            "0.00306602, 0.00333785, 0.00338559, 0.00341993, 0.00344304, 0.00345816, 0.00331992", \
            "0.0030792, 0.00327543, 0.00333429, 0.00338256, 0.0034182, 0.00344196, 0.00329292", \
            "0.00317905, 0.00322348, 0.00327586, 0.00333072, 0.00337824, 0.00341496, 0.00323568", \
            "0.00346773, 0.00326182, 0.00326981, 0.00329962, 0.00334152, 0.00338148, 0.00310176", \
            "0.00416869, 0.0035504, 0.00346119, 0.00340449, 0.00338364, 0.00338688, 0.00266328", \
            "0.00575202, 0.00444366, 0.00417226, 0.00393196, 0.00373896, 0.003564, -0.000644756" \
          );
        }
        fall_power (power_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "-0.000585993, -0.000355741, -0.000343622, -0.000336067, -0.0003313, -0.000328441, -0.000326939", \
            "-0.000779105, -0.000460035, -0.000414056, -0.000382047, -0.000360703, -0.000347213, -0.000339016", \
            "-0.000774994, -0.000525473, -0.000464712, -0.000417885, -0.000384562, -0.00036258, -0.000348743", \
            "-0.000674595, -0.000586364, -0.00052485, -0.000467112, -0.000420322, -0.000386669, -0.000364304", \
            "-0.000373628, -0.000558091, -0.000537797, -0.000498671, -0.000453539, -0.000413646, -0.000383624", \
            "0.000352619, -0.000257215, -0.000342912, -0.000391884, -0.000405754, -0.000396996, -0.000380128", \
            "0.00197018, 0.000698054, 0.000417324, 0.000169781, -2.54258e-05, -0.000157699, -0.000236526" \
          );
        }
      }
    }
  }
  cell (om_inv_2) {
    area : 10.8864;
    cell_leakage_power : 478.996;
    leakage_power () {
      value : 199.822;
      when : "!A";
    }
    leakage_power () {
      value : 758.17;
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
      capacitance : 0.00627262;
      rise_capacitance : 0.00627557;
      fall_capacitance : 0.00626967;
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
            "0.0276352, 0.149294, 0.232683, 0.370468, 0.6011, 0.985436, 1.62596", \
            "0.0565533, 0.184521, 0.268158, 0.406137, 0.63691, 1.02134, 1.66192", \
            "0.0737004, 0.219783, 0.30348, 0.441554, 0.672412, 1.05692, 1.69755", \
            "0.0961229, 0.291162, 0.374808, 0.512891, 0.743812, 1.12838, 1.76907", \
            "0.123298, 0.416213, 0.51783, 0.656415, 0.887253, 1.2718, 1.9125", \
            "0.153673, 0.589674, 0.745118, 0.934069, 1.17472, 1.55906, 2.19955", \
            "0.183084, 0.816169, 1.05398, 1.34449, 1.70031, 2.13456, 2.77477" \
          );
        }
        rise_transition (delay_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.002, 0.0468, 0.078, 0.1296, 0.216, 0.36, 0.6");
          values ( \
            "0.0180227, 0.189053, 0.308216, 0.505294, 0.835292, 1.3853, 2.30198", \
            "0.0334346, 0.189056, 0.308212, 0.505297, 0.835293, 1.3853, 2.30198", \
            "0.0494237, 0.189595, 0.308214, 0.505295, 0.835295, 1.3853, 2.30198", \
            "0.0754201, 0.207856, 0.312443, 0.505296, 0.835294, 1.3853, 2.30198", \
            "0.115793, 0.280112, 0.360099, 0.523102, 0.83549, 1.3853, 2.30198", \
            "0.179119, 0.42975, 0.515749, 0.639017, 0.893663, 1.39257, 2.30198", \
            "0.282694, 0.666595, 0.796799, 0.955452, 1.16185, 1.55375, 2.34439" \
          );
        }
        cell_fall (delay_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.002, 0.0468, 0.078, 0.1296, 0.216, 0.36, 0.6");
          values ( \
            "0.0259356, 0.131114, 0.203146, 0.322177, 0.521424, 0.853464, 1.40684", \
            "0.0551456, 0.16734, 0.239589, 0.358781, 0.558138, 0.890249, 1.44367", \
            "0.0734164, 0.203575, 0.275864, 0.395124, 0.594543, 0.9267, 1.48015", \
            "0.0988477, 0.277072, 0.349144, 0.468336, 0.667763, 0.999948, 1.55343", \
            "0.132686, 0.401895, 0.494903, 0.615912, 0.814995, 1.14702, 1.70042", \
            "0.176643, 0.580454, 0.722899, 0.895907, 1.11091, 1.44197, 1.9948", \
            "0.233127, 0.826127, 1.04489, 1.31132, 1.63724, 2.03422, 2.58593" \
          );
        }
        fall_transition (delay_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.002, 0.0468, 0.078, 0.1296, 0.216, 0.36, 0.6");
          values ( \
            "0.0145299, 0.153604, 0.250525, 0.410817, 0.679228, 1.12657, 1.87217", \
            "0.0290746, 0.153595, 0.250523, 0.410819, 0.679223, 1.12657, 1.87217", \
            "0.0441326, 0.154795, 0.250522, 0.41082, 0.679222, 1.12657, 1.87217", \
            "0.0692284, 0.174864, 0.256678, 0.410821, 0.679222, 1.12657, 1.87217", \
            "0.109219, 0.2485, 0.307607, 0.433363, 0.680743, 1.12658, 1.87217", \
            "0.172577, 0.389903, 0.461388, 0.555233, 0.748038, 1.14004, 1.87217", \
            "0.276224, 0.617853, 0.728252, 0.860961, 1.02756, 1.31683, 1.93167" \
          );
        }
      }
      internal_power () {
        related_pin : "A";
        rise_power (power_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.002, 0.0468, 0.078, 0.1296, 0.216, 0.36, 0.6");
          values ( \
            "0.00580842, 0.00629166, 0.00631779, 0.00633421, 0.00634393, 0.00634933, 0.00609121", \
            "0.005577, 0.00610233, 0.00619403, 0.00625969, 0.00630397, 0.00633313, 0.00605881", \
            "0.00561854, 0.00598483, 0.00609737, 0.00618949, 0.00625753, 0.00630181, 0.00600697", \
            "0.00583813, 0.00589098, 0.00598904, 0.00609229, 0.00618301, 0.00625105, 0.00589681", \
            "0.00644356, 0.00597878, 0.00598785, 0.00604045, 0.00611605, 0.00619165, 0.00563437", \
            "0.00788786, 0.00656771, 0.00638162, 0.00626077, 0.00621109, 0.00621109, 0.00477361", \
            "0.0111134, 0.00836904, 0.00781597, 0.00732673, 0.00693361, 0.00657721, -0.00177875" \
          );
        }
        fall_power (power_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.002, 0.0468, 0.078, 0.1296, 0.216, 0.36, 0.6");
          values ( \
            "-0.00157105, -0.00108119, -0.00105768, -0.00104315, -0.00103407, -0.00102871, -0.00102582", \
            "-0.001909, -0.00128176, -0.00119274, -0.00113116, -0.00109036, -0.0010646, -0.001049", \
            "-0.00187897, -0.00140602, -0.00128906, -0.00119923, -0.00113571, -0.00109383, -0.00106748", \
            "-0.00165522, -0.00151778, -0.00140117, -0.00129154, -0.00120284, -0.00113912, -0.00109673", \
            "-0.00102456, -0.0014485, -0.0014158, -0.00134518, -0.00126195, -0.00118785, -0.00113187", \
            "0.000466719, -0.00083286, -0.00101306, -0.00111957, -0.00115589, -0.00114614, -0.00111882", \
            "0.00375247, 0.00109365, 0.000521209, 1.67138e-05, -0.00038267, -0.00065616, -0.000821953" \
          );
        }
      }
    }
  }
  cell (om_inv_4) {
    area : 14.5152;
    cell_leakage_power : 958.001;
    leakage_power () {
      value : 399.66;
      when : "!A";
    }
    leakage_power () {
      value : 1516.34;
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
      capacitance : 0.0124399;
      rise_capacitance : 0.0124456;
      fall_capacitance : 0.0124343;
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
            "0.027895, 0.149542, 0.232932, 0.370718, 0.601349, 0.985686, 1.62621", \
            "0.056988, 0.184767, 0.268405, 0.406385, 0.637159, 1.02159, 1.66217", \
            "0.0743047, 0.220028, 0.303726, 0.441799, 0.67266, 1.05717, 1.6978", \
            "0.097003, 0.291403, 0.375051, 0.513135, 0.744058, 1.12863, 1.76932", \
            "0.124558, 0.416545, 0.518083, 0.656657, 0.887496, 1.27204, 1.91275", \
            "0.155411, 0.590169, 0.745491, 0.934349, 1.17496, 1.55931, 2.19979", \
            "0.185457, 0.816908, 1.05454, 1.34491, 1.70062, 2.13481, 2.77501" \
          );
        }
        rise_transition (delay_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.004, 0.0936, 0.156, 0.2592, 0.432, 0.72, 1.2");
          values ( \
            "0.018372, 0.189351, 0.308518, 0.505595, 0.835595, 1.3856, 2.30228", \
            "0.0336333, 0.18936, 0.308516, 0.505599, 0.835594, 1.3856, 2.30228", \
            "0.0497087, 0.189891, 0.308514, 0.505598, 0.835597, 1.3856, 2.30228", \
            "0.0758883, 0.208089, 0.312722, 0.505597, 0.835596, 1.3856, 2.30228", \
            "0.116534, 0.280277, 0.360316, 0.523361, 0.83579, 1.3856, 2.30228", \
            "0.18021, 0.429988, 0.515928, 0.63921, 0.893909, 1.39286, 2.30228", \
            "0.284242, 0.666972, 0.797071, 0.95565, 1.16203, 1.55397, 2.34467" \
          );
        }
        cell_fall (delay_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.004, 0.0936, 0.156, 0.2592, 0.432, 0.72, 1.2");
          values ( \
            "0.0261784, 0.131333, 0.203365, 0.322397, 0.521643, 0.853683, 1.40706", \
            "0.0555393, 0.167556, 0.239807, 0.359, 0.558357, 0.890468, 1.44389", \
            "0.073971, 0.203789, 0.27608, 0.395341, 0.594761, 0.926918, 1.48037", \
            "0.0996773, 0.277283, 0.349357, 0.46855, 0.667979, 1.00016, 1.55365", \
            "0.133867, 0.402203, 0.495137, 0.616124, 0.815209, 1.14723, 1.70064", \
            "0.178313, 0.580917, 0.723245, 0.896167, 1.11112, 1.44218, 1.99501", \
            "0.235427, 0.826817, 1.04541, 1.31171, 1.63753, 2.03444, 2.58614" \
          );
        }
        fall_transition (delay_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.004, 0.0936, 0.156, 0.2592, 0.432, 0.72, 1.2");
          values ( \
            "0.0148247, 0.153851, 0.250771, 0.411063, 0.679474, 1.12682, 1.87241", \
            "0.0292317, 0.153845, 0.25077, 0.411063, 0.679468, 1.12682, 1.87241", \
            "0.0443467, 0.155028, 0.250769, 0.411064, 0.679468, 1.12682, 1.87241", \
            "0.0696138, 0.175045, 0.256897, 0.411065, 0.679468, 1.12682, 1.87241", \
            "0.109847, 0.248626, 0.307763, 0.433563, 0.680979, 1.12682, 1.87241", \
            "0.173558, 0.390094, 0.461527, 0.555366, 0.748224, 1.14027, 1.87241", \
            "0.277664, 0.618164, 0.728472, 0.861117, 1.02767, 1.317, 1.93188" \
          );
        }
      }
      internal_power () {
        related_pin : "A";
        rise_power (power_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.004, 0.0936, 0.156, 0.2592, 0.432, 0.72, 1.2");
          values ( \
            "0.0116934, 0.0126522, 0.0127041, 0.0127375, 0.012757, 0.0127689, 0.0122494", \
            "0.0112194, 0.0122721, 0.0124557, 0.0125885, 0.0126771, 0.0127343, 0.0121846", \
            "0.011299, 0.0120355, 0.0122613, 0.0124459, 0.012582, 0.0126727, 0.0120874", \
            "0.0117338, 0.0118465, 0.0120442, 0.0122515, 0.012433, 0.0125701, 0.0118606", \
            "0.0129384, 0.0120204, 0.0120399, 0.0121446, 0.012298, 0.0124503, 0.0113314", \
            "0.0158172, 0.0131955, 0.012825, 0.0125842, 0.0124859, 0.0124881, 0.00961418", \
            "0.022255, 0.0167951, 0.0156913, 0.014715, 0.0139299, 0.0132181, -0.00350782" \
          );
        }
        fall_power (power_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.004, 0.0936, 0.156, 0.2592, 0.432, 0.72, 1.2");
          values ( \
            "-0.00299852, -0.00202753, -0.00198041, -0.00195127, -0.00193303, -0.00192225, -0.00191646", \
            "-0.00368451, -0.00242977, -0.00225139, -0.00212788, -0.00204599, -0.00199428, -0.00196297", \
            "-0.00362932, -0.00267932, -0.00244478, -0.0022646, -0.00213704, -0.00205295, -0.00200009", \
            "-0.00318672, -0.00290443, -0.00267029, -0.00245012, -0.00227199, -0.00214399, -0.00205888", \
            "-0.00193196, -0.00276809, -0.00270138, -0.00255897, -0.00239137, -0.0022423, -0.00212971", \
            "0.00104175, -0.00153945, -0.0018982, -0.00210972, -0.00218096, -0.00216024, -0.00210456", \
            "0.00760188, 0.00231034, 0.0011677, 0.000160518, -0.000636681, -0.00118213, -0.00151244" \
          );
        }
      }
    }
  }
  cell (om_pchg) {
    area : 16.3296;
    cell_leakage_power : 1043.05;
    leakage_power () {
      value : 402.077;
      when : "!CLK";
    }
    leakage_power () {
      value : 1684.02;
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
      capacitance : 0.013176;
      rise_capacitance : 0.0131796;
      fall_capacitance : 0.0131724;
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
            "0.0267335, 0.136519, 0.211746, 0.336041, 0.544092, 0.890795, 1.4686", \
            "0.0549294, 0.171707, 0.247165, 0.371642, 0.579821, 0.92661, 1.50447", \
            "0.071247, 0.206915, 0.282427, 0.406984, 0.615241, 0.962093, 1.54", \
            "0.0922314, 0.278124, 0.353609, 0.478175, 0.686485, 1.0334, 1.61135", \
            "0.116771, 0.396624, 0.49432, 0.621352, 0.829595, 1.17648, 1.75444", \
            "0.142143, 0.558615, 0.708277, 0.89021, 1.11626, 1.46303, 2.04078", \
            "0.161768, 0.766313, 0.995125, 1.27507, 1.61802, 2.03559, 2.61452" \
          );
        }
        rise_transition (delay_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.004, 0.0936, 0.156, 0.2592, 0.432, 0.72, 1.2");
          values ( \
            "0.0171914, 0.171478, 0.279024, 0.456894, 0.754716, 1.25109, 2.0784", \
            "0.0328128, 0.171489, 0.27903, 0.456888, 0.754716, 1.25109, 2.0784", \
            "0.0486478, 0.172852, 0.27903, 0.456892, 0.754714, 1.25109, 2.0784", \
            "0.0744275, 0.194179, 0.285735, 0.456891, 0.754717, 1.25109, 2.0784", \
            "0.114552, 0.270322, 0.339258, 0.481065, 0.756455, 1.25109, 2.0784", \
            "0.177722, 0.4159, 0.497799, 0.607835, 0.827859, 1.26577, 2.0784", \
            "0.281219, 0.64627, 0.771086, 0.922692, 1.11556, 1.45191, 2.14236" \
          );
        }
        cell_fall (delay_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.004, 0.0936, 0.156, 0.2592, 0.432, 0.72, 1.2");
          values ( \
            "0.0268394, 0.132198, 0.204248, 0.323291, 0.522545, 0.854589, 1.40797", \
            "0.0565438, 0.168301, 0.240602, 0.359835, 0.559221, 0.89135, 1.44478", \
            "0.0754278, 0.204473, 0.276823, 0.396138, 0.5956, 0.927787, 1.48126", \
            "0.102048, 0.277935, 0.350043, 0.469287, 0.668765, 1.00099, 1.55451", \
            "0.138195, 0.40322, 0.495909, 0.616835, 0.815954, 1.14802, 1.70147", \
            "0.18675, 0.582979, 0.724674, 0.897176, 1.11191, 1.44297, 1.99583", \
            "0.252553, 0.832081, 1.04898, 1.31406, 1.63906, 2.03548, 2.58707" \
          );
        }
        fall_transition (delay_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.004, 0.0936, 0.156, 0.2592, 0.432, 0.72, 1.2");
          values ( \
            "0.0153218, 0.154299, 0.251215, 0.411514, 0.679922, 1.12727, 1.87286", \
            "0.0293758, 0.154299, 0.251218, 0.411513, 0.679915, 1.12727, 1.87286", \
            "0.0446483, 0.155411, 0.251218, 0.411512, 0.679914, 1.12727, 1.87286", \
            "0.0697994, 0.175263, 0.257238, 0.411511, 0.679914, 1.12727, 1.87286", \
            "0.109734, 0.24854, 0.307854, 0.433831, 0.681384, 1.12727, 1.87286", \
            "0.172849, 0.389302, 0.461068, 0.5552, 0.748366, 1.14061, 1.87286", \
            "0.275955, 0.615035, 0.726218, 0.859711, 1.0269, 1.31686, 1.93211" \
          );
        }
      }
      internal_power () {
        related_pin : "CLK";
        rise_power (power_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.004, 0.0936, 0.156, 0.2592, 0.432, 0.72, 1.2");
          values ( \
            "0.0125154, 0.0135003, 0.0135543, 0.0135889, 0.0136094, 0.0136213, 0.0134366", \
            "0.012031, 0.0131094, 0.0132995, 0.0134366, 0.0135295, 0.0135889, 0.013415", \
            "0.0121192, 0.0128675, 0.0131007, 0.0132908, 0.0134323, 0.0135273, 0.0133502", \
            "0.0125886, 0.0126817, 0.0128815, 0.0130932, 0.01328, 0.0134215, 0.0132206", \
            "0.0138827, 0.0128901, 0.0128988, 0.0129992, 0.0131515, 0.0133059, 0.0129398", \
            "0.0169661, 0.0141807, 0.0137747, 0.0135047, 0.0133815, 0.0133761, 0.0121622", \
            "0.023839, 0.0180903, 0.0169023, 0.015845, 0.0149864, 0.0143265, 0.00541221" \
          );
        }
        fall_power (power_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.004, 0.0936, 0.156, 0.2592, 0.432, 0.72, 1.2");
          values ( \
            "-0.00335559, -0.0022701, -0.00221434, -0.00217971, -0.00215803, -0.00214516, -0.0021382", \
            "-0.00407519, -0.00273909, -0.00253327, -0.00238874, -0.00229201, -0.00223067, -0.0021933", \
            "-0.00400904, -0.00302182, -0.00275723, -0.00254942, -0.00240003, -0.00230066, -0.0022377", \
            "-0.00353107, -0.00326538, -0.00301214, -0.00276501, -0.00255954, -0.00240943, -0.00230837", \
            "-0.00219134, -0.00309484, -0.00303652, -0.00288763, -0.00270102, -0.00252879, -0.0023956", \
            "0.000973339, -0.00173022, -0.00213003, -0.00237619, -0.00246559, -0.00244456, -0.00237746", \
            "0.00794747, 0.00245634, 0.00123499, 0.000140527, -0.000741658, -0.00135372, -0.00172364" \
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
    cell_leakage_power : 4.74676;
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
    cell_leakage_power : 3.14153;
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
