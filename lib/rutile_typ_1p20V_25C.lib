/* rutile_typ_1p20V_25C: written by rutile char from the netlists of signoff extract at tt, 1.2 V, 25 C. Do not edit. */

library (rutile_typ_1p20V_25C) {
  delay_model : table_lookup;
  capacitive_load_unit (1,pf);
  current_unit : "1uA";
  leakage_power_unit : "1pW";
  pulling_resistance_unit : "1kohm";
  time_unit : "1ns";
  voltage_unit : "1V";
  default_fanout_load : 1;
  default_max_transition : 2.5074;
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
  nom_voltage : 1.2;
  operating_conditions (rutile_typ_1p20V_25C) {
    process : 1;
    temperature : 25;
    voltage : 1.2;
  }
  default_operating_conditions : rutile_typ_1p20V_25C;
  lu_table_template (delay_7x7) {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
    index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
  }
  power_lut_template (energy_7x7) {
    variable_1 : input_transition_time;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
    index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
  }
  cell (rut_maj3_1) {
    area : 14.5152;
    cell_leakage_power : 196.881;
    leakage_power () {
      value : 164.823;
      when : "!A&!B&!C";
    }
    leakage_power () {
      value : 174.17;
      when : "!A&!B&C";
    }
    leakage_power () {
      value : 204.208;
      when : "!A&B&!C";
    }
    leakage_power () {
      value : 211.405;
      when : "!A&B&C";
    }
    leakage_power () {
      value : 179.17;
      when : "A&!B&!C";
    }
    leakage_power () {
      value : 235.727;
      when : "A&!B&C";
    }
    leakage_power () {
      value : 221.832;
      when : "A&B&!C";
    }
    leakage_power () {
      value : 183.711;
      when : "A&B&C";
    }
    pin (A) {
      direction : input;
      max_transition : 2.5074;
      capacitance : 0.00472139;
      rise_capacitance : 0.00473478;
      rise_capacitance_range (0.0040522, 0.00547557);
      fall_capacitance : 0.004708;
      fall_capacitance_range (0.00407582, 0.00534242);
    }
    pin (B) {
      direction : input;
      max_transition : 2.5074;
      capacitance : 0.00475118;
      rise_capacitance : 0.00478933;
      rise_capacitance_range (0.00442056, 0.0051383);
      fall_capacitance : 0.00471302;
      fall_capacitance_range (0.00441274, 0.0050117);
    }
    pin (C) {
      direction : input;
      max_transition : 2.5074;
      capacitance : 0.00229061;
      rise_capacitance : 0.00227146;
      rise_capacitance_range (0.00169064, 0.00278009);
      fall_capacitance : 0.00230976;
      fall_capacitance_range (0.00183458, 0.00278099);
    }
    pin (Y) {
      direction : output;
      function : "(A&B)|(A&C)|(B&C)";
      min_capacitance : 0.001;
      max_capacitance : 0.3;
      timing () {
        related_pin : "A";
        timing_sense : positive_unate;
        timing_type : combinational;
        cell_rise (delay_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0707265, 0.145826, 0.194339, 0.274104, 0.407331, 0.629087, 0.998435", \
            "0.100128, 0.174876, 0.223449, 0.303232, 0.43647, 0.658292, 1.02769", \
            "0.125883, 0.201451, 0.250042, 0.329883, 0.463105, 0.684983, 1.05437", \
            "0.16272, 0.24034, 0.289262, 0.369238, 0.502533, 0.7243, 1.09361", \
            "0.212291, 0.294415, 0.343046, 0.423357, 0.557011, 0.778889, 1.14809", \
            "0.276763, 0.369205, 0.417507, 0.497423, 0.630985, 0.853164, 1.2229", \
            "0.36046, 0.471601, 0.521086, 0.601021, 0.735121, 0.957303, 1.32701" \
          );
        }
        rise_transition (delay_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0197173, 0.115572, 0.184956, 0.299999, 0.492761, 0.814116, 1.34981", \
            "0.0202288, 0.115664, 0.185017, 0.300021, 0.49285, 0.814052, 1.34984", \
            "0.0225826, 0.116067, 0.185138, 0.30006, 0.49292, 0.814325, 1.34971", \
            "0.0270293, 0.118661, 0.186876, 0.301119, 0.493389, 0.814673, 1.34994", \
            "0.0357801, 0.122642, 0.190201, 0.303076, 0.495455, 0.815291, 1.3501", \
            "0.0482396, 0.132666, 0.195811, 0.307148, 0.497414, 0.817557, 1.35145", \
            "0.0665554, 0.154242, 0.212501, 0.31746, 0.504119, 0.821123, 1.35466" \
          );
        }
        cell_fall (delay_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0924391, 0.156289, 0.192764, 0.251766, 0.349855, 0.512787, 0.784114", \
            "0.118348, 0.182077, 0.218516, 0.277504, 0.375555, 0.53853, 0.809745", \
            "0.145238, 0.20949, 0.245975, 0.305041, 0.403107, 0.566057, 0.837247", \
            "0.183945, 0.251889, 0.289083, 0.348326, 0.44644, 0.609415, 0.880497", \
            "0.235625, 0.30912, 0.346301, 0.40597, 0.505225, 0.668429, 0.939627", \
            "0.303286, 0.387106, 0.425161, 0.484645, 0.583237, 0.746893, 1.0193", \
            "0.392552, 0.493382, 0.534267, 0.595236, 0.6942, 0.858185, 1.12996" \
          );
        }
        fall_transition (delay_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0220101, 0.0871021, 0.132652, 0.210452, 0.342299, 0.562348, 0.929807", \
            "0.0221623, 0.0873658, 0.132821, 0.210401, 0.342214, 0.56255, 0.929405", \
            "0.0247096, 0.0886457, 0.133434, 0.210786, 0.342502, 0.562663, 0.929468", \
            "0.0281502, 0.0939086, 0.138079, 0.213689, 0.343176, 0.563001, 0.929683", \
            "0.0367019, 0.0999542, 0.143018, 0.218742, 0.346807, 0.565725, 0.930552", \
            "0.0490206, 0.111409, 0.152608, 0.223962, 0.351773, 0.568973, 0.933798", \
            "0.0667227, 0.133423, 0.173317, 0.241821, 0.364011, 0.575735, 0.93801" \
          );
        }
      }
      timing () {
        related_pin : "B";
        timing_sense : positive_unate;
        timing_type : combinational;
        cell_rise (delay_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0699719, 0.144954, 0.193446, 0.273209, 0.406438, 0.628161, 0.997578", \
            "0.0990929, 0.173483, 0.22189, 0.301555, 0.434647, 0.656295, 1.02562", \
            "0.122793, 0.198145, 0.246567, 0.326258, 0.459398, 0.681126, 1.05037", \
            "0.157467, 0.235357, 0.283958, 0.363825, 0.49696, 0.718621, 1.08787", \
            "0.205728, 0.288131, 0.336748, 0.416738, 0.550176, 0.771993, 1.14124", \
            "0.270095, 0.362724, 0.411493, 0.491349, 0.624992, 0.846825, 1.21602", \
            "0.35519, 0.465698, 0.516099, 0.596642, 0.730862, 0.952966, 1.3225" \
          );
        }
        rise_transition (delay_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0189976, 0.115526, 0.184913, 0.299942, 0.492675, 0.814176, 1.34975", \
            "0.0192848, 0.115679, 0.184958, 0.299971, 0.492823, 0.814167, 1.34995", \
            "0.0212076, 0.116105, 0.185254, 0.300193, 0.492877, 0.814324, 1.34994", \
            "0.0252267, 0.117071, 0.186122, 0.300982, 0.49347, 0.814594, 1.34986", \
            "0.0332705, 0.119814, 0.188649, 0.301975, 0.494803, 0.815108, 1.35011", \
            "0.0456701, 0.127003, 0.192301, 0.305093, 0.496017, 0.816019, 1.35096", \
            "0.0625447, 0.145078, 0.203557, 0.310969, 0.50039, 0.819429, 1.35272" \
          );
        }
        cell_fall (delay_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0899976, 0.153819, 0.190301, 0.249332, 0.34743, 0.510459, 0.781757", \
            "0.114687, 0.178498, 0.214927, 0.273988, 0.372097, 0.535138, 0.806396", \
            "0.136528, 0.201165, 0.237668, 0.296793, 0.394899, 0.557905, 0.829168", \
            "0.169354, 0.237285, 0.27424, 0.33355, 0.431816, 0.594872, 0.866062", \
            "0.215236, 0.288792, 0.326143, 0.385711, 0.484318, 0.647449, 0.918711", \
            "0.277042, 0.360565, 0.399221, 0.459137, 0.557668, 0.72098, 0.992579", \
            "0.357045, 0.456676, 0.498623, 0.56073, 0.660494, 0.824768, 1.09663" \
          );
        }
        fall_transition (delay_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0208269, 0.0860684, 0.132327, 0.210362, 0.342205, 0.562479, 0.929644", \
            "0.0210983, 0.0862327, 0.132513, 0.210513, 0.342111, 0.562445, 0.929392", \
            "0.02266, 0.0869516, 0.132946, 0.210693, 0.342545, 0.562718, 0.929529", \
            "0.0265133, 0.089294, 0.1348, 0.211874, 0.343491, 0.56326, 0.929717", \
            "0.033967, 0.0947516, 0.138399, 0.214599, 0.345113, 0.56429, 0.930505", \
            "0.0455865, 0.10522, 0.145868, 0.219107, 0.348386, 0.566538, 0.932096", \
            "0.0621443, 0.12483, 0.162968, 0.231639, 0.355818, 0.571505, 0.935583" \
          );
        }
      }
      timing () {
        related_pin : "C";
        timing_sense : positive_unate;
        timing_type : combinational;
        cell_rise (delay_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0627093, 0.137455, 0.185731, 0.265247, 0.398254, 0.619884, 0.989124", \
            "0.0926169, 0.166864, 0.215304, 0.295036, 0.428186, 0.649845, 1.01917", \
            "0.11645, 0.191786, 0.240234, 0.319899, 0.4531, 0.674779, 1.04411", \
            "0.150001, 0.227637, 0.27631, 0.356043, 0.489171, 0.710851, 1.08007", \
            "0.194515, 0.278377, 0.326726, 0.406565, 0.540022, 0.761623, 1.13062", \
            "0.251064, 0.348773, 0.397567, 0.477063, 0.610214, 0.831886, 1.20127", \
            "0.320614, 0.442955, 0.495328, 0.575933, 0.710014, 0.931865, 1.30093" \
          );
        }
        rise_transition (delay_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0207922, 0.115179, 0.184445, 0.299531, 0.492325, 0.813826, 1.34953", \
            "0.0220922, 0.115405, 0.184576, 0.2997, 0.49236, 0.813947, 1.3496", \
            "0.0263205, 0.115996, 0.18485, 0.299792, 0.492467, 0.813907, 1.34965", \
            "0.0338939, 0.118117, 0.186172, 0.300803, 0.493016, 0.814086, 1.34958", \
            "0.0453923, 0.121816, 0.188877, 0.302263, 0.494782, 0.815238, 1.34956", \
            "0.0618678, 0.132277, 0.194346, 0.305777, 0.496195, 0.816417, 1.35088", \
            "0.08549, 0.157404, 0.211071, 0.315467, 0.502268, 0.820444, 1.35326" \
          );
        }
        cell_fall (delay_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0801219, 0.143624, 0.179895, 0.238752, 0.336591, 0.499372, 0.770438", \
            "0.107439, 0.170854, 0.20726, 0.266198, 0.36409, 0.526879, 0.797928", \
            "0.132765, 0.197293, 0.233612, 0.292467, 0.390354, 0.553138, 0.824121", \
            "0.168301, 0.236234, 0.273235, 0.332356, 0.430133, 0.592867, 0.863872", \
            "0.215241, 0.289168, 0.326196, 0.385694, 0.484501, 0.647685, 0.918618", \
            "0.276794, 0.362268, 0.401583, 0.461905, 0.56015, 0.723526, 0.995535", \
            "0.356862, 0.462624, 0.507983, 0.571938, 0.671949, 0.835752, 1.10731" \
          );
        }
        fall_transition (delay_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0228232, 0.0872557, 0.13275, 0.209984, 0.341548, 0.561662, 0.928985", \
            "0.023408, 0.0876381, 0.132945, 0.210046, 0.341718, 0.562019, 0.929315", \
            "0.0271095, 0.088588, 0.13352, 0.210297, 0.341872, 0.562193, 0.929082", \
            "0.034067, 0.0928022, 0.13658, 0.212754, 0.34283, 0.562329, 0.929342", \
            "0.0448588, 0.0990712, 0.141102, 0.216239, 0.34523, 0.564794, 0.929952", \
            "0.0602691, 0.112687, 0.15037, 0.22106, 0.348819, 0.567231, 0.932475", \
            "0.0830875, 0.13948, 0.17295, 0.237236, 0.358381, 0.572018, 0.935786" \
          );
        }
      }
      internal_power () {
        related_pin : "A";
        rise_power (energy_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.00277524, 0.00320465, 0.00324768, 0.00327164, 0.00328442, 0.00329233, 0.0032967", \
            "0.00238438, 0.00274411, 0.00280818, 0.00285476, 0.00288491, 0.00290486, 0.00291423", \
            "0.00231602, 0.00262351, 0.00269426, 0.00275211, 0.00279397, 0.00282319, 0.00284068", \
            "0.00244757, 0.00267247, 0.00274551, 0.00281128, 0.00286594, 0.00290639, 0.00293452", \
            "0.00307067, 0.00316664, 0.00323122, 0.00329925, 0.003362, 0.00341422, 0.00345348", \
            "0.00483324, 0.00473742, 0.00477765, 0.00483278, 0.00489669, 0.00495362, 0.00500369", \
            "0.00896474, 0.00855885, 0.00855785, 0.00858362, 0.00862793, 0.00867979, 0.008733" \
          );
        }
        fall_power (energy_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0115841, 0.0120036, 0.0120565, 0.0120978, 0.0121349, 0.0121698, 0.0122038", \
            "0.0112597, 0.0116276, 0.0116906, 0.0117405, 0.0117816, 0.011818, 0.0118507", \
            "0.0112693, 0.0115877, 0.0116579, 0.0117155, 0.0117618, 0.0118006, 0.0118341", \
            "0.0114861, 0.0117199, 0.0117943, 0.0118602, 0.0119151, 0.0119581, 0.0119942", \
            "0.0122156, 0.01231, 0.0123783, 0.0124469, 0.0125061, 0.0125542, 0.012594", \
            "0.0140977, 0.0139724, 0.0140248, 0.0140831, 0.014143, 0.0141943, 0.0142373", \
            "0.0182965, 0.0178322, 0.017841, 0.017875, 0.0179249, 0.0179759, 0.0180211" \
          );
        }
      }
      internal_power () {
        related_pin : "B";
        rise_power (energy_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.00223274, 0.0026278, 0.00267547, 0.00270761, 0.00272977, 0.00274555, 0.00275615", \
            "0.00203688, 0.00238998, 0.00245137, 0.00249645, 0.00252812, 0.00255014, 0.00256473", \
            "0.00199161, 0.00230383, 0.00237316, 0.00242879, 0.00247012, 0.00249941, 0.00251912", \
            "0.00207214, 0.00230986, 0.00238382, 0.00244987, 0.00250345, 0.00254353, 0.00257169", \
            "0.00257039, 0.00268212, 0.00274831, 0.00281833, 0.00288299, 0.00293624, 0.00297566", \
            "0.0041525, 0.00407914, 0.00412222, 0.00417953, 0.0042422, 0.00430375, 0.00435494", \
            "0.0079756, 0.00762478, 0.00762711, 0.00765592, 0.00770053, 0.00775524, 0.00781004" \
          );
        }
        fall_power (energy_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0125321, 0.0129382, 0.0130008, 0.0130541, 0.0131041, 0.0131532, 0.0132011", \
            "0.012378, 0.0127492, 0.0128177, 0.0128759, 0.012928, 0.0129773, 0.0130249", \
            "0.01237, 0.012704, 0.0127779, 0.0128415, 0.0128977, 0.012949, 0.0129975", \
            "0.012508, 0.0127659, 0.012844, 0.0129146, 0.0129765, 0.0130309, 0.0130801", \
            "0.0131096, 0.0132319, 0.0133057, 0.0133782, 0.0134447, 0.0135021, 0.0135526", \
            "0.0148214, 0.0147488, 0.0148033, 0.0148664, 0.0149315, 0.0149907, 0.0150424", \
            "0.0187222, 0.0183483, 0.0183651, 0.0184024, 0.0184543, 0.0185101, 0.0185634" \
          );
        }
      }
      internal_power () {
        related_pin : "C";
        rise_power (energy_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.00344488, 0.00384655, 0.00388655, 0.00391054, 0.00392448, 0.00393246, 0.00393552", \
            "0.00323698, 0.00356386, 0.00362896, 0.00367888, 0.00371219, 0.00373292, 0.00374457", \
            "0.00328903, 0.0035553, 0.00362578, 0.00368572, 0.00373051, 0.00376105, 0.00377955", \
            "0.00360166, 0.00377416, 0.00384297, 0.00390789, 0.0039634, 0.00400508, 0.00403323", \
            "0.00448455, 0.00451196, 0.00456846, 0.00463099, 0.00469107, 0.00474173, 0.00478025", \
            "0.00656245, 0.00636441, 0.00639312, 0.00643931, 0.00649355, 0.00654629, 0.00659257", \
            "0.0111022, 0.0105266, 0.0105022, 0.0105102, 0.0105401, 0.0105827, 0.0106283" \
          );
        }
        fall_power (energy_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.00916993, 0.00956058, 0.00960398, 0.00963451, 0.00965772, 0.00967636, 0.00969066", \
            "0.00898386, 0.00932327, 0.0093831, 0.0094278, 0.00946166, 0.00948712, 0.00950616", \
            "0.00907847, 0.00936088, 0.00942959, 0.00948336, 0.00952544, 0.00955684, 0.00958036", \
            "0.00943984, 0.00962076, 0.00969171, 0.00975402, 0.00980598, 0.00984281, 0.00987234", \
            "0.0103577, 0.0103821, 0.0104421, 0.0105082, 0.0105643, 0.0106107, 0.0106463", \
            "0.0124584, 0.0122297, 0.0122697, 0.0123219, 0.0123743, 0.012425, 0.0124657", \
            "0.0169914, 0.0163572, 0.0163438, 0.0163603, 0.016399, 0.0164418, 0.016481" \
          );
        }
      }
    }
  }
}
