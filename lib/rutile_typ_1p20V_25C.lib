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
      capacitance : 0.0047215;
      rise_capacitance : 0.00473482;
      rise_capacitance_range (0.00405201, 0.00547557);
      fall_capacitance : 0.00470817;
      fall_capacitance_range (0.00407603, 0.00534277);
    }
    pin (B) {
      direction : input;
      max_transition : 2.5074;
      capacitance : 0.00475147;
      rise_capacitance : 0.00478949;
      rise_capacitance_range (0.00442069, 0.00513847);
      fall_capacitance : 0.00471344;
      fall_capacitance_range (0.00441279, 0.00501245);
    }
    pin (C) {
      direction : input;
      max_transition : 2.5074;
      capacitance : 0.00229056;
      rise_capacitance : 0.00227142;
      rise_capacitance_range (0.00169044, 0.00278009);
      fall_capacitance : 0.00230971;
      fall_capacitance_range (0.00183455, 0.00278092);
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
            "0.0924399, 0.156282, 0.19277, 0.251775, 0.34984, 0.512862, 0.784109", \
            "0.118348, 0.182072, 0.218489, 0.277501, 0.375592, 0.538529, 0.809756", \
            "0.14523, 0.209496, 0.24598, 0.305021, 0.403115, 0.566111, 0.837247", \
            "0.183921, 0.25189, 0.289073, 0.348324, 0.446493, 0.609369, 0.880497", \
            "0.235634, 0.309116, 0.346308, 0.406004, 0.505135, 0.668429, 0.939627", \
            "0.303269, 0.387118, 0.425161, 0.484652, 0.583239, 0.746893, 1.0193", \
            "0.392527, 0.493376, 0.534275, 0.595255, 0.694225, 0.858185, 1.12996" \
          );
        }
        fall_transition (delay_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0220085, 0.087104, 0.132692, 0.210481, 0.342239, 0.562552, 0.929813", \
            "0.0221838, 0.087289, 0.132852, 0.210409, 0.342224, 0.562553, 0.929434", \
            "0.0246738, 0.0885727, 0.133539, 0.210636, 0.342487, 0.562393, 0.929468", \
            "0.0281568, 0.0938827, 0.138061, 0.213779, 0.343361, 0.562775, 0.929683", \
            "0.0366265, 0.0999663, 0.143046, 0.218753, 0.347044, 0.565459, 0.930552", \
            "0.0490054, 0.111296, 0.152568, 0.223945, 0.351398, 0.569336, 0.933879", \
            "0.0666253, 0.133381, 0.173372, 0.241825, 0.364064, 0.575917, 0.938215" \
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
            "0.090002, 0.153869, 0.190363, 0.24938, 0.347499, 0.51055, 0.78184", \
            "0.114677, 0.178564, 0.215018, 0.274076, 0.372223, 0.535264, 0.806488", \
            "0.136531, 0.201211, 0.237771, 0.296881, 0.395072, 0.55809, 0.829394", \
            "0.169349, 0.237338, 0.274304, 0.333679, 0.43188, 0.594991, 0.866196", \
            "0.215245, 0.288816, 0.3262, 0.385722, 0.484283, 0.647476, 0.918741", \
            "0.277035, 0.360548, 0.39922, 0.459109, 0.557717, 0.72099, 0.992616", \
            "0.357048, 0.456652, 0.498588, 0.560742, 0.660511, 0.824769, 1.09652" \
          );
        }
        fall_transition (delay_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0208226, 0.0860619, 0.132336, 0.210375, 0.342124, 0.562455, 0.92955", \
            "0.0211333, 0.0862262, 0.132542, 0.210387, 0.342282, 0.562446, 0.929608", \
            "0.0226709, 0.0869256, 0.133012, 0.210625, 0.342343, 0.56271, 0.92982", \
            "0.0264956, 0.0892862, 0.134789, 0.21236, 0.343177, 0.563258, 0.929764", \
            "0.0338477, 0.0947519, 0.138299, 0.214192, 0.344737, 0.564806, 0.930091", \
            "0.0456699, 0.105226, 0.145957, 0.219094, 0.348518, 0.566546, 0.93179", \
            "0.062124, 0.12483, 0.162787, 0.23169, 0.355827, 0.571539, 0.935455" \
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
            "0.0801214, 0.143627, 0.179969, 0.238891, 0.336782, 0.499557, 0.770647", \
            "0.107437, 0.170863, 0.207371, 0.266329, 0.364263, 0.52706, 0.798145", \
            "0.132773, 0.197292, 0.233606, 0.292465, 0.390354, 0.553171, 0.824121", \
            "0.168243, 0.236235, 0.273238, 0.332365, 0.43017, 0.59292, 0.863872", \
            "0.215245, 0.289189, 0.326182, 0.385942, 0.484808, 0.648025, 0.919009", \
            "0.276796, 0.362268, 0.401738, 0.462145, 0.560502, 0.723984, 0.996043", \
            "0.356903, 0.462731, 0.508183, 0.572169, 0.672215, 0.836204, 1.10783" \
          );
        }
        fall_transition (delay_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0228258, 0.0872452, 0.132719, 0.209981, 0.341503, 0.561662, 0.929048", \
            "0.0234202, 0.0875136, 0.133, 0.210051, 0.341633, 0.561982, 0.929329", \
            "0.0270953, 0.0885926, 0.133522, 0.210507, 0.341868, 0.562175, 0.929082", \
            "0.0340534, 0.0926898, 0.136556, 0.212761, 0.342809, 0.562383, 0.929342", \
            "0.0448599, 0.099056, 0.141176, 0.216416, 0.345123, 0.564794, 0.929952", \
            "0.0602792, 0.112515, 0.150342, 0.221128, 0.34826, 0.567231, 0.932475", \
            "0.0830395, 0.138962, 0.173465, 0.23718, 0.358942, 0.572018, 0.935786" \
          );
        }
      }
      internal_power () {
        related_pin : "A";
        rise_power (energy_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.00277561, 0.00320971, 0.00325427, 0.00327967, 0.00329367, 0.0033028, 0.00331002", \
            "0.00238471, 0.00274891, 0.00281449, 0.00286253, 0.00289395, 0.00291505, 0.00292684", \
            "0.00231633, 0.00262807, 0.00270032, 0.00275966, 0.00280282, 0.00283317, 0.00285273", \
            "0.00244783, 0.00267665, 0.00275116, 0.00281843, 0.00287445, 0.00291603, 0.00294574", \
            "0.00307088, 0.00317025, 0.00323622, 0.00330576, 0.00336994, 0.00342338, 0.00346378", \
            "0.00483339, 0.00474027, 0.00478175, 0.00483833, 0.00490374, 0.00496203, 0.00501319", \
            "0.00896484, 0.00856086, 0.00856085, 0.0085879, 0.00863369, 0.00868703, 0.00874154" \
          );
        }
        fall_power (energy_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.011586, 0.0120309, 0.0120927, 0.0121417, 0.0121859, 0.012227, 0.0122668", \
            "0.0112612, 0.0116482, 0.0117188, 0.0117756, 0.0118242, 0.011866, 0.0119056", \
            "0.0112691, 0.0116058, 0.0116816, 0.0117453, 0.0117977, 0.0118438, 0.0118822", \
            "0.0114862, 0.0117338, 0.0118136, 0.0118854, 0.0119449, 0.0119927, 0.0120335", \
            "0.0122151, 0.0123199, 0.012392, 0.0124635, 0.0125279, 0.0125796, 0.0126229", \
            "0.014095, 0.0139813, 0.0140354, 0.0140954, 0.0141578, 0.0142126, 0.0142584", \
            "0.018297, 0.0178372, 0.0178472, 0.0178841, 0.0179385, 0.0179904, 0.0180383" \
          );
        }
      }
      internal_power () {
        related_pin : "B";
        rise_power (energy_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.00223319, 0.00263404, 0.0026836, 0.00271752, 0.0027412, 0.00275841, 0.00277199", \
            "0.00203729, 0.0023959, 0.00245916, 0.00250605, 0.00253929, 0.00256268, 0.00257983", \
            "0.00199199, 0.00230946, 0.00238065, 0.00243811, 0.00248105, 0.0025117, 0.00253363", \
            "0.00207248, 0.00231503, 0.00239081, 0.00245871, 0.00251397, 0.00255543, 0.00258533", \
            "0.00257066, 0.0026866, 0.00275452, 0.0028264, 0.00289283, 0.00294757, 0.00298833", \
            "0.0041527, 0.00408269, 0.00412732, 0.00418643, 0.00425096, 0.00431418, 0.00436669", \
            "0.00797573, 0.00762728, 0.00763087, 0.00766126, 0.0077077, 0.00776424, 0.00782062" \
          );
        }
        fall_power (energy_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0125347, 0.012975, 0.0130492, 0.0131137, 0.0131735, 0.0132303, 0.0132856", \
            "0.0123801, 0.0127808, 0.0128599, 0.012929, 0.0129915, 0.0130495, 0.0131052", \
            "0.012372, 0.0127323, 0.0128163, 0.0128904, 0.0129567, 0.013017, 0.0130737", \
            "0.0125103, 0.0127893, 0.0128765, 0.0129561, 0.0130273, 0.0130908, 0.0131482", \
            "0.0131066, 0.0132482, 0.0133291, 0.013409, 0.0134838, 0.0135495, 0.0136069", \
            "0.0148226, 0.0147597, 0.0148188, 0.0148883, 0.0149592, 0.0150252, 0.0150847", \
            "0.0187225, 0.0183549, 0.0183759, 0.0184204, 0.0184761, 0.0185382, 0.0185985" \
          );
        }
      }
      internal_power () {
        related_pin : "C";
        rise_power (energy_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.00344497, 0.00384774, 0.00388809, 0.00391243, 0.00392669, 0.00393519, 0.00394064", \
            "0.00323705, 0.00356498, 0.00363044, 0.00368071, 0.00371434, 0.0037355, 0.00374907", \
            "0.0032891, 0.00355636, 0.0036272, 0.0036875, 0.0037326, 0.00376352, 0.00378357", \
            "0.00360172, 0.00377511, 0.00384427, 0.00390954, 0.00396539, 0.00400739, 0.00403653", \
            "0.0044846, 0.00451275, 0.00456957, 0.00463245, 0.00469288, 0.00474385, 0.00478286", \
            "0.00656248, 0.00636499, 0.00639397, 0.00644047, 0.00649508, 0.00654815, 0.00659473", \
            "0.0111022, 0.010527, 0.0105028, 0.0105111, 0.0105412, 0.0105842, 0.0106301" \
          );
        }
        fall_power (energy_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.00917061, 0.00957014, 0.00961647, 0.00964988, 0.00967565, 0.00969638, 0.00971419", \
            "0.00898445, 0.00933207, 0.00939474, 0.00944232, 0.00947863, 0.00950665, 0.00952871", \
            "0.00907876, 0.00936858, 0.0094398, 0.00949708, 0.00954175, 0.00957541, 0.00960215", \
            "0.00944027, 0.0096279, 0.00970155, 0.00976672, 0.0098207, 0.00986038, 0.00989296", \
            "0.0103589, 0.0103867, 0.0104507, 0.0105195, 0.0105799, 0.010627, 0.0106652", \
            "0.0124596, 0.0122359, 0.0122749, 0.0123294, 0.0123853, 0.0124394, 0.0124823", \
            "0.0169936, 0.0163589, 0.0163453, 0.016366, 0.0164088, 0.0164529, 0.0164946" \
          );
        }
      }
    }
  }
  cell (rut_gg_1) {
    area : 5.4432;
    cell_leakage_power : 43.0689;
    leakage_power () {
      value : 36.6607;
      when : "!A&!B";
    }
    leakage_power () {
      value : 32.4081;
      when : "!A&B";
    }
    leakage_power () {
      value : 43.8932;
      when : "A&!B";
    }
    leakage_power () {
      value : 59.3136;
      when : "A&B";
    }
    pin (A) {
      direction : input;
      max_transition : 2.5074;
      capacitance : 0.00220534;
      rise_capacitance : 0.00229836;
      rise_capacitance_range (0.00217695, 0.00241978);
      fall_capacitance : 0.00211232;
      fall_capacitance_range (0.00210891, 0.00211572);
    }
    pin (B) {
      direction : input;
      max_transition : 2.5074;
      capacitance : 0.00198511;
      rise_capacitance : 0.00219551;
      rise_capacitance_range (0.00173997, 0.00265104);
      fall_capacitance : 0.00177471;
      fall_capacitance_range (0.00172907, 0.00182034);
    }
    pin (Y) {
      direction : output;
      function : "!A";
      min_capacitance : 0.001;
      max_capacitance : 0.3;
      three_state : "(A&!B)|(!A&B)";
      capacitance : 0.00244736;
      rise_capacitance : 0.00248087;
      rise_capacitance_range (0.00240465, 0.00255709);
      fall_capacitance : 0.00241384;
      fall_capacitance_range (0.00240219, 0.00242549);
      timing () {
        related_pin : "A";
        timing_sense : non_unate;
        timing_type : three_state_enable;
        cell_rise (delay_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0322524, 0.175781, 0.275723, 0.440993, 0.717712, 1.17889, 1.94748", \
            "0.0551537, 0.202226, 0.302189, 0.467448, 0.744155, 1.20528, 1.97385", \
            "0.067708, 0.226986, 0.327041, 0.492411, 0.769221, 1.23034, 1.99891", \
            "0.0798745, 0.275869, 0.376323, 0.541915, 0.818846, 1.28015, 2.04878", \
            "0.0796747, 0.354963, 0.471461, 0.64014, 0.917704, 1.37915, 2.14784", \
            "0.0356958, 0.45503, 0.611254, 0.818975, 1.11208, 1.57501, 2.34449", \
            "-0.127021, 0.546824, 0.777153, 1.06507, 1.44294, 1.96088, 2.73641" \
          );
        }
        rise_transition (delay_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0250515, 0.225459, 0.364962, 0.59569, 0.981959, 1.62572, 2.69855", \
            "0.033591, 0.22546, 0.364908, 0.595583, 0.98187, 1.62563, 2.69853", \
            "0.0449472, 0.226499, 0.365032, 0.595675, 0.981926, 1.62566, 2.69847", \
            "0.0665518, 0.240494, 0.370047, 0.59586, 0.982111, 1.62579, 2.69834", \
            "0.106085, 0.295001, 0.406765, 0.613073, 0.98424, 1.62592, 2.69842", \
            "0.177208, 0.405282, 0.519279, 0.699986, 1.03213, 1.63619, 2.69843", \
            "0.303022, 0.603664, 0.733901, 0.92682, 1.23142, 1.76128, 2.74163" \
          );
        }
        cell_fall (delay_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0250394, 0.11883, 0.184141, 0.292134, 0.47294, 0.774272, 1.27648", \
            "0.0486871, 0.148415, 0.213769, 0.321787, 0.502595, 0.803902, 1.3061", \
            "0.0619062, 0.17694, 0.242392, 0.350567, 0.531419, 0.832733, 1.3349", \
            "0.0759546, 0.231066, 0.299371, 0.407792, 0.588881, 0.890449, 1.39257", \
            "0.0802838, 0.312642, 0.401369, 0.521432, 0.703474, 1.0052, 1.50751", \
            "0.0464441, 0.418716, 0.546813, 0.708417, 0.924395, 1.23268, 1.73601", \
            "-0.0953059, 0.525949, 0.726437, 0.96742, 1.2676, 1.65679, 2.19108" \
          );
        }
        fall_transition (delay_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0154526, 0.140478, 0.227538, 0.371466, 0.6125, 1.01417, 1.68344", \
            "0.0249945, 0.140568, 0.227614, 0.371527, 0.612506, 1.01405, 1.68348", \
            "0.0358699, 0.144359, 0.228064, 0.371681, 0.612623, 1.01413, 1.68346", \
            "0.0567599, 0.164494, 0.239462, 0.374034, 0.612828, 1.01442, 1.68357", \
            "0.0949276, 0.222898, 0.288518, 0.404668, 0.623532, 1.01487, 1.68347", \
            "0.165087, 0.330106, 0.403422, 0.51333, 0.696761, 1.04677, 1.68597", \
            "0.291057, 0.524801, 0.613406, 0.737722, 0.924266, 1.22226, 1.77995" \
          );
        }
      }
      timing () {
        related_pin : "B";
        timing_sense : non_unate;
        timing_type : three_state_enable;
        cell_rise (delay_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0372808, 0.182036, 0.282046, 0.447361, 0.724097, 1.18529, 1.95389", \
            "0.0647712, 0.211261, 0.311213, 0.476501, 0.753195, 1.21435, 1.98291", \
            "0.0800164, 0.240173, 0.340027, 0.505233, 0.781903, 1.24301, 2.01153", \
            "0.0949214, 0.29831, 0.397989, 0.562976, 0.83952, 1.30058, 2.06897", \
            "0.0971147, 0.395918, 0.513575, 0.678991, 0.955229, 1.41594, 2.18413", \
            "0.0551449, 0.509685, 0.681512, 0.898881, 1.1866, 1.64682, 2.41452", \
            "-0.105799, 0.603478, 0.862845, 1.18535, 1.59237, 2.10984, 2.87697" \
          );
        }
        rise_transition (delay_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0252944, 0.225487, 0.364993, 0.595698, 0.981958, 1.62571, 2.69861", \
            "0.034031, 0.225468, 0.364937, 0.595617, 0.981815, 1.62562, 2.69838", \
            "0.0460145, 0.225718, 0.364967, 0.595662, 0.981834, 1.62566, 2.69845", \
            "0.06691, 0.24264, 0.369245, 0.595846, 0.982088, 1.6258, 2.69841", \
            "0.103699, 0.312511, 0.416363, 0.614284, 0.983119, 1.62582, 2.69844", \
            "0.166757, 0.455355, 0.568925, 0.731998, 1.04272, 1.63419, 2.6984", \
            "0.276705, 0.693865, 0.843658, 1.04052, 1.31622, 1.80183, 2.74457" \
          );
        }
        cell_fall (delay_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0275763, 0.122109, 0.187452, 0.295448, 0.476276, 0.777622, 1.27984", \
            "0.0542312, 0.153713, 0.218907, 0.326812, 0.507607, 0.808934, 1.31115", \
            "0.0687268, 0.185036, 0.250117, 0.35796, 0.538598, 0.839834, 1.34208", \
            "0.0838205, 0.246154, 0.312983, 0.420581, 0.600994, 0.901837, 1.40395", \
            "0.0889119, 0.334568, 0.427546, 0.546532, 0.726394, 1.02703, 1.52874", \
            "0.0553438, 0.441508, 0.580663, 0.754341, 0.975033, 1.27821, 1.77917", \
            "-0.0857465, 0.53674, 0.753987, 1.01853, 1.34642, 1.75472, 2.28185" \
          );
        }
        fall_transition (delay_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0155804, 0.140507, 0.227561, 0.371507, 0.612518, 1.0142, 1.68363", \
            "0.0255515, 0.140587, 0.227617, 0.371476, 0.612504, 1.01415, 1.68362", \
            "0.0363088, 0.144417, 0.227801, 0.371582, 0.612604, 1.01426, 1.68343", \
            "0.055487, 0.169419, 0.241174, 0.373805, 0.612677, 1.01454, 1.68351", \
            "0.0898465, 0.242416, 0.30308, 0.412341, 0.624187, 1.01486, 1.68357", \
            "0.15006, 0.370795, 0.449727, 0.555199, 0.720016, 1.05291, 1.68476", \
            "0.256819, 0.588727, 0.696751, 0.835119, 1.01989, 1.28587, 1.80505" \
          );
        }
      }
      timing () {
        related_pin : "A";
        timing_sense : non_unate;
        timing_type : three_state_disable;
        cell_rise (delay_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0158773, 0.0158773, 0.0158773, 0.0158773, 0.0158773, 0.0158773, 0.0158773", \
            "0.00124146, 0.00124146, 0.00124146, 0.00124146, 0.00124146, 0.00124146, 0.00124146", \
            "-0.00318456, -0.00318456, -0.00318456, -0.00318456, -0.00318456, -0.00318456, -0.00318456", \
            "-0.0117699, -0.0117699, -0.0117699, -0.0117699, -0.0117699, -0.0117699, -0.0117699", \
            "-0.0288109, -0.0288109, -0.0288109, -0.0288109, -0.0288109, -0.0288109, -0.0288109", \
            "-0.0627687, -0.0627687, -0.0627687, -0.0627687, -0.0627687, -0.0627687, -0.0627687", \
            "-0.130737, -0.130737, -0.130737, -0.130737, -0.130737, -0.130737, -0.130737" \
          );
        }
        rise_transition (delay_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0198677, 0.0198677, 0.0198677, 0.0198677, 0.0198677, 0.0198677, 0.0198677", \
            "0.047019, 0.047019, 0.047019, 0.047019, 0.047019, 0.047019, 0.047019", \
            "0.0840551, 0.0840551, 0.0840551, 0.0840551, 0.0840551, 0.0840551, 0.0840551", \
            "0.158728, 0.158728, 0.158728, 0.158728, 0.158728, 0.158728, 0.158728", \
            "0.308527, 0.308527, 0.308527, 0.308527, 0.308527, 0.308527, 0.308527", \
            "0.607908, 0.607908, 0.607908, 0.607908, 0.607908, 0.607908, 0.607908", \
            "1.20681, 1.20681, 1.20681, 1.20681, 1.20681, 1.20681, 1.20681" \
          );
        }
        cell_fall (delay_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0175784, 0.0175784, 0.0175784, 0.0175784, 0.0175784, 0.0175784, 0.0175784", \
            "0.0151145, 0.0151145, 0.0151145, 0.0151145, 0.0151145, 0.0151145, 0.0151145", \
            "0.0169974, 0.0169974, 0.0169974, 0.0169974, 0.0169974, 0.0169974, 0.0169974", \
            "0.0218908, 0.0218908, 0.0218908, 0.0218908, 0.0218908, 0.0218908, 0.0218908", \
            "0.032214, 0.032214, 0.032214, 0.032214, 0.032214, 0.032214, 0.032214", \
            "0.0530478, 0.0530478, 0.0530478, 0.0530478, 0.0530478, 0.0530478, 0.0530478", \
            "0.0947683, 0.0947683, 0.0947683, 0.0947683, 0.0947683, 0.0947683, 0.0947683" \
          );
        }
        fall_transition (delay_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0150388, 0.0150388, 0.0150388, 0.0150388, 0.0150388, 0.0150388, 0.0150388", \
            "0.04847, 0.04847, 0.04847, 0.04847, 0.04847, 0.04847, 0.04847", \
            "0.0862716, 0.0862716, 0.0862716, 0.0862716, 0.0862716, 0.0862716, 0.0862716", \
            "0.163448, 0.163448, 0.163448, 0.163448, 0.163448, 0.163448, 0.163448", \
            "0.318735, 0.318735, 0.318735, 0.318735, 0.318735, 0.318735, 0.318735", \
            "0.629299, 0.629299, 0.629299, 0.629299, 0.629299, 0.629299, 0.629299", \
            "1.2505, 1.2505, 1.2505, 1.2505, 1.2505, 1.2505, 1.2505" \
          );
        }
      }
      timing () {
        related_pin : "B";
        timing_sense : non_unate;
        timing_type : three_state_disable;
        cell_rise (delay_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0155058, 0.0155058, 0.0155058, 0.0155058, 0.0155058, 0.0155058, 0.0155058", \
            "0.00624267, 0.00624267, 0.00624267, 0.00624267, 0.00624267, 0.00624267, 0.00624267", \
            "-0.000217829, -0.000217829, -0.000217829, -0.000217829, -0.000217829, -0.000217829, -0.000217829", \
            "-0.0115695, -0.0115695, -0.0115695, -0.0115695, -0.0115695, -0.0115695, -0.0115695", \
            "-0.0336945, -0.0336945, -0.0336945, -0.0336945, -0.0336945, -0.0336945, -0.0336945", \
            "-0.0776635, -0.0776635, -0.0776635, -0.0776635, -0.0776635, -0.0776635, -0.0776635", \
            "-0.165502, -0.165502, -0.165502, -0.165502, -0.165502, -0.165502, -0.165502" \
          );
        }
        rise_transition (delay_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.015251, 0.015251, 0.015251, 0.015251, 0.015251, 0.015251, 0.015251", \
            "0.047086, 0.047086, 0.047086, 0.047086, 0.047086, 0.047086, 0.047086", \
            "0.0837776, 0.0837776, 0.0837776, 0.0837776, 0.0837776, 0.0837776, 0.0837776", \
            "0.160178, 0.160178, 0.160178, 0.160178, 0.160178, 0.160178, 0.160178", \
            "0.314774, 0.314774, 0.314774, 0.314774, 0.314774, 0.314774, 0.314774", \
            "0.624372, 0.624372, 0.624372, 0.624372, 0.624372, 0.624372, 0.624372", \
            "1.244, 1.244, 1.244, 1.244, 1.244, 1.244, 1.244" \
          );
        }
        cell_fall (delay_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0155173, 0.0155173, 0.0155173, 0.0155173, 0.0155173, 0.0155173, 0.0155173", \
            "0.0347173, 0.0347173, 0.0347173, 0.0347173, 0.0347173, 0.0347173, 0.0347173", \
            "0.0254594, 0.0254594, 0.0254594, 0.0254594, 0.0254594, 0.0254594, 0.0254594", \
            "0.0261943, 0.0261943, 0.0261943, 0.0261943, 0.0261943, 0.0261943, 0.0261943", \
            "0.030616, 0.030616, 0.030616, 0.030616, 0.030616, 0.030616, 0.030616", \
            "0.0403177, 0.0403177, 0.0403177, 0.0403177, 0.0403177, 0.0403177, 0.0403177", \
            "0.0602078, 0.0602078, 0.0602078, 0.0602078, 0.0602078, 0.0602078, 0.0602078" \
          );
        }
        fall_transition (delay_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "1.5735e-05, 1.5735e-05, 1.5735e-05, 1.5735e-05, 1.5735e-05, 1.5735e-05, 1.5735e-05", \
            "0.0574771, 0.0574771, 0.0574771, 0.0574771, 0.0574771, 0.0574771, 0.0574771", \
            "0.0841506, 0.0841506, 0.0841506, 0.0841506, 0.0841506, 0.0841506, 0.0841506", \
            "0.160835, 0.160835, 0.160835, 0.160835, 0.160835, 0.160835, 0.160835", \
            "0.320749, 0.320749, 0.320749, 0.320749, 0.320749, 0.320749, 0.320749", \
            "0.643433, 0.643433, 0.643433, 0.643433, 0.643433, 0.643433, 0.643433", \
            "1.29054, 1.29054, 1.29054, 1.29054, 1.29054, 1.29054, 1.29054" \
          );
        }
      }
      internal_power () {
        related_pin : "A";
        rise_power (energy_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.00433845, 0.00434877, 0.0043539, 0.00436017, 0.00436762, 0.00437576, 0.00438403", \
            "0.00430884, 0.00431417, 0.0043173, 0.00432175, 0.00432768, 0.00433492, 0.004343", \
            "0.00430544, 0.00430906, 0.00431132, 0.00431465, 0.00431939, 0.00432559, 0.00433288", \
            "0.0043035, 0.00430589, 0.0043075, 0.0043099, 0.00431357, 0.00431863, 0.00432484", \
            "0.00430234, 0.00430399, 0.00430519, 0.00430701, 0.00430974, 0.00431374, 0.00431906", \
            "0.00430164, 0.00430294, 0.00430385, 0.00430528, 0.00430746, 0.00431067, 0.00431515", \
            "0.00430144, 0.00430252, 0.00430317, 0.00430423, 0.00430591, 0.00430843, 0.00431206" \
          );
        }
        fall_power (energy_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "-0.000640966, -0.000644176, -0.000645709, -0.000647692, -0.000650202, -0.000653087, -0.000656411", \
            "-0.000704047, -0.000705243, -0.000705712, -0.000706229, -0.000706912, -0.000707893, -0.000709291", \
            "-0.000718199, -0.000720305, -0.000720836, -0.000721349, -0.000721881, -0.000722526, -0.000723472", \
            "-0.00073007, -0.000733359, -0.000733839, -0.000734454, -0.000735096, -0.000735695, -0.000736215", \
            "-0.000740925, -0.000744462, -0.000745144, -0.000745725, -0.000746366, -0.000746839, -0.000747366", \
            "-0.000751437, -0.000753261, -0.000754373, -0.000755149, -0.000755699, -0.000756173, -0.000756675", \
            "-0.000760969, -0.000761287, -0.000762146, -0.000763277, -0.00076424, -0.000764977, -0.000765597" \
          );
        }
      }
      internal_power () {
        related_pin : "B";
        rise_power (energy_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.00430669, 0.00437274, 0.00438045, 0.00438837, 0.00439679, 0.00440548, 0.00441404", \
            "0.00437899, 0.00440774, 0.00441421, 0.00442058, 0.00442765, 0.00443543, 0.00444372", \
            "0.00442098, 0.00442546, 0.00442887, 0.00443284, 0.00443811, 0.00444443, 0.00445178", \
            "0.00447875, 0.00445162, 0.00444986, 0.00444945, 0.0044513, 0.00445515, 0.00446069", \
            "0.00453823, 0.00448773, 0.00447922, 0.00447291, 0.00446948, 0.00446912, 0.00447156", \
            "0.00459223, 0.00453212, 0.00451841, 0.00450577, 0.00449562, 0.00448896, 0.00448623", \
            "0.00464123, 0.00457871, 0.00456229, 0.00454586, 0.00453044, 0.00451739, 0.00450803" \
          );
        }
        fall_power (energy_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.000319514, 0.000365294, 0.000365951, 0.000365633, 0.000363864, 0.000361861, 0.000358992", \
            "0.000386683, 0.000394842, 0.00039585, 0.00039618, 0.0003959, 0.00039529, 0.000394132", \
            "0.000404614, 0.000403734, 0.000403712, 0.00040345, 0.000403056, 0.000402541, 0.000401577", \
            "0.00042172, 0.000413833, 0.000412497, 0.000411292, 0.000410212, 0.000409218, 0.000408148", \
            "0.000437502, 0.000425399, 0.000422729, 0.000420303, 0.000418127, 0.000416287, 0.000414695", \
            "0.000451268, 0.000437921, 0.00043441, 0.000430864, 0.000427448, 0.000424481, 0.000421902", \
            "0.000463563, 0.000450148, 0.000446232, 0.000442157, 0.000438055, 0.000434136, 0.000430556" \
          );
        }
      }
    }
  }
  cell (rut_filt_1) {
    area : 32.6592;
    dont_touch : true;
    dont_use : true;
    cell_leakage_power : 437.8;
    leakage_power () {
      value : 395.207;
      when : "!A";
    }
    leakage_power () {
      value : 480.393;
      when : "A";
    }
    pin (A) {
      direction : input;
      max_transition : 2.5074;
      capacitance : 0.00580766;
      rise_capacitance : 0.00584776;
      rise_capacitance_range (0.00584776, 0.00584776);
      fall_capacitance : 0.00576756;
      fall_capacitance_range (0.00576756, 0.00576756);
    }
    pin (Y) {
      direction : output;
      function : "A";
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
            "0.246191, 0.332258, 0.384736, 0.466992, 0.600504, 0.822074, 1.19129", \
            "0.271375, 0.357431, 0.40978, 0.492029, 0.625521, 0.847133, 1.21633", \
            "0.294211, 0.380225, 0.432587, 0.514819, 0.648323, 0.869957, 1.23908", \
            "0.326491, 0.412528, 0.464902, 0.547103, 0.680614, 0.902237, 1.27137", \
            "0.379685, 0.468432, 0.520973, 0.603197, 0.736679, 0.958382, 1.32754", \
            "0.461745, 0.559693, 0.613444, 0.696375, 0.830009, 1.05158, 1.42061", \
            "0.576929, 0.695055, 0.750973, 0.834793, 0.968357, 1.18997, 1.55891" \
          );
        }
        rise_transition (delay_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.024367, 0.125057, 0.19374, 0.305551, 0.494195, 0.813161, 1.34864", \
            "0.0247165, 0.125103, 0.193852, 0.305671, 0.494376, 0.813187, 1.34867", \
            "0.0247421, 0.125145, 0.19386, 0.305784, 0.49448, 0.813383, 1.34873", \
            "0.0247811, 0.125157, 0.193856, 0.306025, 0.4945, 0.81369, 1.34876", \
            "0.0273845, 0.126618, 0.194694, 0.306364, 0.495163, 0.813737, 1.34873", \
            "0.0355117, 0.132772, 0.19914, 0.309067, 0.495886, 0.813983, 1.34882", \
            "0.052426, 0.146931, 0.208409, 0.314042, 0.498907, 0.815036, 1.34919" \
          );
        }
        cell_fall (delay_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.238828, 0.339871, 0.384955, 0.447072, 0.545116, 0.70762, 0.978427", \
            "0.269293, 0.370055, 0.415175, 0.477485, 0.575522, 0.738049, 1.00897", \
            "0.3002, 0.400814, 0.445979, 0.508316, 0.60638, 0.768915, 1.03978", \
            "0.350158, 0.450781, 0.496018, 0.558357, 0.656428, 0.818948, 1.08988", \
            "0.449688, 0.55217, 0.597237, 0.659474, 0.757488, 0.920059, 1.19078", \
            "0.621838, 0.73436, 0.780786, 0.84357, 0.941685, 1.10408, 1.37478", \
            "0.923354, 1.04756, 1.09534, 1.15881, 1.25693, 1.4192, 1.68986" \
          );
        }
        fall_transition (delay_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0407344, 0.114996, 0.154738, 0.222581, 0.344552, 0.561102, 0.927727", \
            "0.0408644, 0.115048, 0.154885, 0.222616, 0.344539, 0.561256, 0.92816", \
            "0.0409689, 0.115004, 0.154882, 0.222821, 0.344891, 0.561354, 0.928162", \
            "0.0410662, 0.114946, 0.154858, 0.222917, 0.345001, 0.561383, 0.928215", \
            "0.0460728, 0.115728, 0.154893, 0.22269, 0.345165, 0.561727, 0.927737", \
            "0.0602376, 0.123763, 0.160279, 0.2259, 0.345948, 0.561816, 0.927987", \
            "0.0819705, 0.13543, 0.168564, 0.230762, 0.349451, 0.563444, 0.928505" \
          );
        }
      }
      internal_power () {
        related_pin : "A";
        rise_power (energy_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0184347, 0.0187038, 0.018789, 0.0188503, 0.0188898, 0.0189153, 0.0189328", \
            "0.0180043, 0.0182744, 0.0183482, 0.0184063, 0.0184455, 0.0184723, 0.0184908", \
            "0.0179197, 0.0181815, 0.0182555, 0.0183137, 0.0183527, 0.0183784, 0.0183975", \
            "0.0180514, 0.018312, 0.0183861, 0.0184444, 0.0184841, 0.0185127, 0.0185329", \
            "0.0185727, 0.0187877, 0.0188654, 0.018932, 0.018976, 0.0190085, 0.0190327", \
            "0.0201098, 0.0201621, 0.0202312, 0.0202978, 0.0203482, 0.0203828, 0.0204056", \
            "0.0241217, 0.0238263, 0.0238641, 0.0239198, 0.0239761, 0.02402, 0.0240507" \
          );
        }
        fall_power (energy_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.032757, 0.032512, 0.0325303, 0.032531, 0.0325597, 0.032589, 0.0326204", \
            "0.0324225, 0.032149, 0.0321634, 0.0321924, 0.0322209, 0.0322502, 0.0322842", \
            "0.0323958, 0.0321122, 0.0321401, 0.0321725, 0.032202, 0.03223, 0.0322598", \
            "0.0325807, 0.0323007, 0.0323383, 0.0323723, 0.032406, 0.0324347, 0.0324655", \
            "0.0339708, 0.0335364, 0.0335673, 0.0336057, 0.0336385, 0.0336696, 0.0336988", \
            "0.0378736, 0.0369963, 0.0369907, 0.0370057, 0.0370221, 0.037038, 0.0370545", \
            "0.0464362, 0.044797, 0.0446797, 0.0446268, 0.0446075, 0.0446079, 0.044607" \
          );
        }
      }
    }
  }
}
