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
      capacitance : 0.00473239;
      rise_capacitance : 0.00474562;
      rise_capacitance_range (0.00406249, 0.00548598);
      fall_capacitance : 0.00471915;
      fall_capacitance_range (0.00408613, 0.00535323);
    }
    pin (B) {
      direction : input;
      max_transition : 2.5074;
      capacitance : 0.00476343;
      rise_capacitance : 0.00480168;
      rise_capacitance_range (0.00443197, 0.00515037);
      fall_capacitance : 0.00472518;
      fall_capacitance_range (0.00442445, 0.00502561);
    }
    pin (C) {
      direction : input;
      max_transition : 2.5074;
      capacitance : 0.0022911;
      rise_capacitance : 0.00227197;
      rise_capacitance_range (0.00169103, 0.0027806);
      fall_capacitance : 0.00231023;
      fall_capacitance_range (0.0018351, 0.00278143);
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
            "0.0709838, 0.146022, 0.19454, 0.274312, 0.407533, 0.62929, 0.998634", \
            "0.100379, 0.175053, 0.223631, 0.303456, 0.436707, 0.65849, 1.02786", \
            "0.12616, 0.201641, 0.250229, 0.330091, 0.463323, 0.685178, 1.05457", \
            "0.163045, 0.240597, 0.289476, 0.369451, 0.50265, 0.724572, 1.09392", \
            "0.212692, 0.294662, 0.343279, 0.423542, 0.557246, 0.779127, 1.14831", \
            "0.277279, 0.369467, 0.417768, 0.497683, 0.631237, 0.853408, 1.22313", \
            "0.361091, 0.471911, 0.521382, 0.601312, 0.7354, 0.957582, 1.3273" \
          );
        }
        rise_transition (delay_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0199107, 0.115777, 0.185163, 0.300221, 0.49295, 0.814313, 1.35002", \
            "0.0203921, 0.115785, 0.185212, 0.300139, 0.492997, 0.814331, 1.35013", \
            "0.0227895, 0.116303, 0.185308, 0.300257, 0.493151, 0.814517, 1.34989", \
            "0.0272057, 0.118875, 0.187094, 0.301352, 0.493645, 0.8145, 1.35004", \
            "0.0359724, 0.122759, 0.190388, 0.303273, 0.495695, 0.815517, 1.35032", \
            "0.0484987, 0.132905, 0.196014, 0.307347, 0.49765, 0.817771, 1.35177", \
            "0.0669158, 0.154442, 0.212687, 0.3182, 0.504344, 0.821312, 1.35486" \
          );
        }
        cell_fall (delay_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0926939, 0.15644, 0.192925, 0.251928, 0.350005, 0.51299, 0.784274", \
            "0.118602, 0.182232, 0.218662, 0.277667, 0.375742, 0.538697, 0.809907", \
            "0.145506, 0.209645, 0.246139, 0.305168, 0.403282, 0.566214, 0.837448", \
            "0.18421, 0.252066, 0.28926, 0.348499, 0.446588, 0.609569, 0.880671", \
            "0.236039, 0.309296, 0.346477, 0.40614, 0.505287, 0.668592, 0.939749", \
            "0.303721, 0.387353, 0.425388, 0.48487, 0.583452, 0.747109, 1.01949", \
            "0.393133, 0.493642, 0.534523, 0.595523, 0.694485, 0.858421, 1.13022" \
          );
        }
        fall_transition (delay_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0221818, 0.087247, 0.132831, 0.210635, 0.342453, 0.562673, 0.929978", \
            "0.0223678, 0.0874649, 0.132969, 0.210553, 0.342374, 0.5627, 0.929541", \
            "0.024919, 0.0887714, 0.133778, 0.210778, 0.34262, 0.562873, 0.929922", \
            "0.028202, 0.094027, 0.138153, 0.213771, 0.343535, 0.563078, 0.929849", \
            "0.0368108, 0.10013, 0.143202, 0.21871, 0.347159, 0.565747, 0.930368", \
            "0.0492043, 0.111463, 0.152585, 0.224076, 0.351462, 0.569481, 0.93379", \
            "0.0669002, 0.133565, 0.1735, 0.241984, 0.364239, 0.575919, 0.938224" \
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
            "0.0702289, 0.145156, 0.193669, 0.273422, 0.406626, 0.628376, 0.997776", \
            "0.099325, 0.173667, 0.222059, 0.301735, 0.434822, 0.656495, 1.0258", \
            "0.123044, 0.198323, 0.246748, 0.326489, 0.459615, 0.681319, 1.05051", \
            "0.157755, 0.235544, 0.284143, 0.364005, 0.497203, 0.7188, 1.08806", \
            "0.206085, 0.28835, 0.336965, 0.417229, 0.55039, 0.772238, 1.14155", \
            "0.270575, 0.362987, 0.411754, 0.491705, 0.625234, 0.847038, 1.21629", \
            "0.355761, 0.465998, 0.516321, 0.596924, 0.731145, 0.953277, 1.32279" \
          );
        }
        rise_transition (delay_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0191894, 0.115734, 0.185083, 0.30016, 0.492988, 0.814357, 1.34997", \
            "0.0194991, 0.115884, 0.185153, 0.300153, 0.493047, 0.814371, 1.35016", \
            "0.0213985, 0.116286, 0.185423, 0.30037, 0.493138, 0.814549, 1.35015", \
            "0.0254147, 0.117274, 0.186159, 0.301029, 0.493634, 0.814851, 1.35012", \
            "0.0334925, 0.120103, 0.188767, 0.302296, 0.494846, 0.815229, 1.3502", \
            "0.0457986, 0.127348, 0.192514, 0.305366, 0.496466, 0.816223, 1.35116", \
            "0.0628557, 0.145247, 0.203757, 0.311258, 0.500391, 0.819546, 1.35293" \
          );
        }
        cell_fall (delay_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0902536, 0.154032, 0.190507, 0.249537, 0.347656, 0.510696, 0.781993", \
            "0.114939, 0.178724, 0.215171, 0.274229, 0.372352, 0.535415, 0.806738", \
            "0.136798, 0.20139, 0.237911, 0.297004, 0.395204, 0.558257, 0.829554", \
            "0.169652, 0.237505, 0.274466, 0.33379, 0.432048, 0.595101, 0.866312", \
            "0.215599, 0.289004, 0.32638, 0.38593, 0.48446, 0.647638, 0.918948", \
            "0.277577, 0.360762, 0.399396, 0.4593, 0.557902, 0.72118, 0.992777", \
            "0.357583, 0.456909, 0.498825, 0.56097, 0.660735, 0.824991, 1.09674" \
          );
        }
        fall_transition (delay_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0209878, 0.0862224, 0.132528, 0.210519, 0.342306, 0.562587, 0.929697", \
            "0.0212268, 0.0863126, 0.132693, 0.210558, 0.342365, 0.562679, 0.929967", \
            "0.0228305, 0.0870731, 0.133175, 0.210896, 0.34261, 0.562644, 0.929926", \
            "0.0266742, 0.0894351, 0.134928, 0.212332, 0.343302, 0.563084, 0.929627", \
            "0.0339676, 0.0948163, 0.138504, 0.214381, 0.344927, 0.564958, 0.930655", \
            "0.0456066, 0.105366, 0.146029, 0.219337, 0.34872, 0.566687, 0.932244", \
            "0.0624025, 0.124919, 0.163098, 0.231829, 0.355946, 0.571692, 0.935609" \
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
            "0.0629461, 0.137642, 0.185915, 0.265442, 0.398436, 0.620058, 0.989286", \
            "0.0928497, 0.167058, 0.215494, 0.295211, 0.428345, 0.650003, 1.01932", \
            "0.116712, 0.191978, 0.240422, 0.320086, 0.453274, 0.674987, 1.04433", \
            "0.150314, 0.227843, 0.276505, 0.35624, 0.489374, 0.711061, 1.0803", \
            "0.194912, 0.278598, 0.326935, 0.406732, 0.540238, 0.761834, 1.13084", \
            "0.2516, 0.349024, 0.397814, 0.477306, 0.61045, 0.832136, 1.20151", \
            "0.321247, 0.443264, 0.495615, 0.57621, 0.710286, 0.932133, 1.30119" \
          );
        }
        rise_transition (delay_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0209733, 0.115373, 0.184648, 0.299727, 0.492528, 0.81404, 1.34971", \
            "0.0222486, 0.115609, 0.184747, 0.299908, 0.492687, 0.814171, 1.34985", \
            "0.0264604, 0.116279, 0.185028, 0.300009, 0.492737, 0.814163, 1.34976", \
            "0.0340769, 0.118318, 0.18637, 0.300858, 0.493099, 0.814559, 1.34971", \
            "0.0455902, 0.122044, 0.18935, 0.302468, 0.494923, 0.815442, 1.34985", \
            "0.0621092, 0.132458, 0.194546, 0.305997, 0.496403, 0.816532, 1.35108", \
            "0.0857683, 0.157593, 0.211371, 0.315682, 0.502462, 0.820664, 1.3536" \
          );
        }
        cell_fall (delay_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0803744, 0.143778, 0.180124, 0.239042, 0.336939, 0.499709, 0.770804", \
            "0.107691, 0.171021, 0.207506, 0.266476, 0.364395, 0.527221, 0.798273", \
            "0.133049, 0.197455, 0.23377, 0.292629, 0.390481, 0.55328, 0.824304", \
            "0.168554, 0.236415, 0.273413, 0.332533, 0.430341, 0.593123, 0.864028", \
            "0.215611, 0.289365, 0.326393, 0.386133, 0.484921, 0.648218, 0.919233", \
            "0.277299, 0.362504, 0.401983, 0.46236, 0.560694, 0.724071, 0.996275", \
            "0.357527, 0.463036, 0.508439, 0.572386, 0.672458, 0.836398, 1.10803" \
          );
        }
        fall_transition (delay_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0229876, 0.0873966, 0.132878, 0.210128, 0.341684, 0.561847, 0.929144", \
            "0.0235801, 0.087753, 0.13312, 0.210264, 0.341722, 0.562139, 0.929482", \
            "0.0272426, 0.0887677, 0.133789, 0.210676, 0.342101, 0.562359, 0.929328", \
            "0.0342664, 0.0928317, 0.136676, 0.212935, 0.342959, 0.562757, 0.929488", \
            "0.0450394, 0.0992115, 0.141046, 0.216159, 0.345336, 0.564961, 0.930047", \
            "0.060495, 0.112668, 0.15043, 0.221248, 0.349087, 0.56739, 0.93261", \
            "0.0833028, 0.139087, 0.173429, 0.237123, 0.35845, 0.572175, 0.935881" \
          );
        }
      }
      internal_power () {
        related_pin : "A";
        rise_power (energy_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.00281111, 0.00324419, 0.00328873, 0.00331414, 0.00332813, 0.00333725, 0.00334444", \
            "0.00241927, 0.00278287, 0.00284858, 0.00289667, 0.0029281, 0.00294917, 0.00296098", \
            "0.00235013, 0.00266183, 0.00273414, 0.00279353, 0.00283674, 0.00286714, 0.0028867", \
            "0.0024806, 0.00271002, 0.00278465, 0.00285205, 0.0029081, 0.00294979, 0.00297954", \
            "0.00310238, 0.00320331, 0.00326941, 0.00333907, 0.00340344, 0.00345688, 0.00349738", \
            "0.00486296, 0.00477279, 0.0048145, 0.00487123, 0.00493675, 0.00499521, 0.00504641", \
            "0.00899125, 0.00859294, 0.00859311, 0.0086205, 0.00866631, 0.0087198, 0.00877441" \
          );
        }
        fall_power (energy_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0116305, 0.0120749, 0.0121363, 0.0121855, 0.0122297, 0.012271, 0.012311", \
            "0.0113054, 0.0116919, 0.0117626, 0.0118194, 0.0118682, 0.01191, 0.0119497", \
            "0.0113139, 0.0116485, 0.0117252, 0.0117894, 0.0118415, 0.0118879, 0.0119264", \
            "0.0115282, 0.0117771, 0.0118567, 0.0119288, 0.0119884, 0.0120364, 0.0120771", \
            "0.0122561, 0.0123618, 0.0124355, 0.0125083, 0.0125711, 0.0126228, 0.0126665", \
            "0.0141341, 0.014023, 0.0140743, 0.0141366, 0.0142003, 0.0142551, 0.0143005", \
            "0.0183307, 0.0178778, 0.0178886, 0.0179262, 0.0179799, 0.0180326, 0.0180806" \
          );
        }
      }
      internal_power () {
        related_pin : "B";
        rise_power (energy_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.00226818, 0.00266808, 0.00271753, 0.00275162, 0.00277519, 0.00279242, 0.002806", \
            "0.00207147, 0.00242968, 0.00249278, 0.00253978, 0.00257304, 0.00259642, 0.00261351", \
            "0.00202554, 0.00234291, 0.00241412, 0.0024716, 0.00251463, 0.00254527, 0.00256723", \
            "0.00210509, 0.00234819, 0.00242406, 0.00249207, 0.0025474, 0.0025889, 0.00261882", \
            "0.00260201, 0.00271935, 0.00278775, 0.00285939, 0.00292605, 0.0029808, 0.00302197", \
            "0.00418181, 0.00411509, 0.00415975, 0.00421913, 0.00428385, 0.00434675, 0.00439988", \
            "0.00800281, 0.00765917, 0.00766295, 0.00769349, 0.00774016, 0.00779684, 0.00785337" \
          );
        }
        fall_power (energy_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0125791, 0.013019, 0.0130929, 0.0131577, 0.0132175, 0.0132743, 0.0133298", \
            "0.0124244, 0.0128248, 0.0129039, 0.0129731, 0.0130356, 0.0130937, 0.0131495", \
            "0.0124155, 0.0127762, 0.0128601, 0.0129344, 0.0130008, 0.0130612, 0.013118", \
            "0.0125528, 0.0128327, 0.0129201, 0.0130002, 0.0130712, 0.0131349, 0.0131927", \
            "0.0131477, 0.0132914, 0.0133723, 0.013453, 0.0135278, 0.0135932, 0.0136509", \
            "0.0148614, 0.0148011, 0.014862, 0.0149309, 0.0150019, 0.0150681, 0.015128", \
            "0.0187585, 0.0183963, 0.0184172, 0.0184617, 0.0185191, 0.0185809, 0.0186416" \
          );
        }
      }
      internal_power () {
        related_pin : "C";
        rise_power (energy_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.00348465, 0.00388623, 0.00392664, 0.00395119, 0.00396531, 0.00397383, 0.0039793", \
            "0.00327563, 0.00360331, 0.00366883, 0.00371921, 0.00375288, 0.00377408, 0.00378768", \
            "0.00332688, 0.00359447, 0.00366538, 0.00372578, 0.00377098, 0.00380197, 0.00382207", \
            "0.00363837, 0.00381285, 0.00388209, 0.00394757, 0.00400352, 0.00404563, 0.00407485", \
            "0.00451976, 0.00455009, 0.00460702, 0.00467007, 0.0047307, 0.0047818, 0.00482088", \
            "0.00659513, 0.0064018, 0.00643089, 0.00647766, 0.00653244, 0.00658569, 0.00663257", \
            "0.0111312, 0.0105632, 0.0105391, 0.0105478, 0.0105782, 0.0106214, 0.0106675" \
          );
        }
        fall_power (energy_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.00920978, 0.00960847, 0.00965472, 0.00968835, 0.00971407, 0.00973478, 0.00975251", \
            "0.00902273, 0.00936966, 0.00943306, 0.00948099, 0.00951729, 0.00954488, 0.00956692", \
            "0.00911586, 0.00940687, 0.00947865, 0.00953527, 0.00958051, 0.00961399, 0.00964033", \
            "0.00947684, 0.00966561, 0.00973949, 0.00980484, 0.00985823, 0.00989959, 0.00993152", \
            "0.0103935, 0.0104242, 0.0104896, 0.0105571, 0.0106164, 0.0106655, 0.0107042", \
            "0.0124923, 0.0122728, 0.0123126, 0.0123673, 0.012422, 0.0124766, 0.0125202", \
            "0.0170221, 0.0163938, 0.0163863, 0.0164033, 0.0164453, 0.0164906, 0.0165319" \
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
      capacitance : 0.00220753;
      rise_capacitance : 0.00230066;
      rise_capacitance_range (0.00217896, 0.00242236);
      fall_capacitance : 0.00211439;
      fall_capacitance_range (0.00211098, 0.0021178);
    }
    pin (B) {
      direction : input;
      max_transition : 2.5074;
      capacitance : 0.00200747;
      rise_capacitance : 0.00222598;
      rise_capacitance_range (0.00175298, 0.00269898);
      fall_capacitance : 0.00178896;
      fall_capacitance_range (0.00174366, 0.00183426);
    }
    pin (Y) {
      direction : output;
      function : "!A";
      min_capacitance : 0.001;
      max_capacitance : 0.3;
      three_state : "(A&!B)|(!A&B)";
      capacitance : 0.00252945;
      rise_capacitance : 0.00256295;
      rise_capacitance_range (0.00248499, 0.0026409);
      fall_capacitance : 0.00249595;
      fall_capacitance_range (0.00248251, 0.00250939);
      timing () {
        related_pin : "A";
        timing_sense : non_unate;
        timing_type : three_state_enable;
        cell_rise (delay_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0328107, 0.176337, 0.276274, 0.441549, 0.71827, 1.17945, 1.94803", \
            "0.0558821, 0.202772, 0.302747, 0.468003, 0.744709, 1.20583, 1.9744", \
            "0.0686816, 0.227546, 0.327597, 0.492979, 0.769776, 1.23092, 1.99942", \
            "0.081302, 0.276435, 0.376864, 0.542475, 0.819387, 1.28078, 2.0493", \
            "0.0819239, 0.35566, 0.472057, 0.640666, 0.918263, 1.37976, 2.14837", \
            "0.0393652, 0.456029, 0.612016, 0.81961, 1.11263, 1.57556, 2.34505", \
            "-0.120859, 0.54829, 0.778248, 1.06591, 1.44362, 1.96146, 2.73696" \
          );
        }
        rise_transition (delay_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0258031, 0.226196, 0.365703, 0.596426, 0.982677, 1.6264, 2.69932", \
            "0.0342642, 0.226191, 0.365686, 0.596329, 0.982614, 1.62637, 2.69927", \
            "0.0456629, 0.227178, 0.365769, 0.596447, 0.982662, 1.62627, 2.69919", \
            "0.0674127, 0.241425, 0.370726, 0.596679, 0.98284, 1.6265, 2.69916", \
            "0.107298, 0.29536, 0.407186, 0.613692, 0.984798, 1.62662, 2.69913", \
            "0.178715, 0.405845, 0.519802, 0.700569, 1.03272, 1.63702, 2.69918", \
            "0.305448, 0.604398, 0.734531, 0.927438, 1.23201, 1.76192, 2.74236" \
          );
        }
        cell_fall (delay_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0253875, 0.11917, 0.184483, 0.292478, 0.473279, 0.774617, 1.27682", \
            "0.0492264, 0.148761, 0.21411, 0.322133, 0.502938, 0.804246, 1.30645", \
            "0.0627305, 0.177279, 0.242745, 0.350892, 0.531769, 0.833074, 1.33525", \
            "0.0771399, 0.231424, 0.299739, 0.408138, 0.58925, 0.890787, 1.39292", \
            "0.0822596, 0.313198, 0.401806, 0.521781, 0.70384, 1.00555, 1.50786", \
            "0.0497627, 0.419525, 0.547342, 0.708869, 0.924786, 1.23299, 1.73637", \
            "-0.089614, 0.52714, 0.727299, 0.968047, 1.26809, 1.6572, 2.19142" \
          );
        }
        fall_transition (delay_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0159256, 0.140957, 0.228008, 0.37194, 0.612973, 1.01461, 1.68393", \
            "0.0254288, 0.141039, 0.228063, 0.371995, 0.612951, 1.01448, 1.684", \
            "0.0364259, 0.144721, 0.22848, 0.372137, 0.613019, 1.01466, 1.68394", \
            "0.05742, 0.165052, 0.239437, 0.374729, 0.61346, 1.01475, 1.68385", \
            "0.0957679, 0.223329, 0.288797, 0.404959, 0.62409, 1.01533, 1.68396", \
            "0.166425, 0.330451, 0.403733, 0.513676, 0.69677, 1.04692, 1.68651", \
            "0.293178, 0.525201, 0.613907, 0.738117, 0.92462, 1.22258, 1.78037" \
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
            "0.0382482, 0.183015, 0.283025, 0.44834, 0.725084, 1.18628, 1.95486", \
            "0.0659964, 0.212239, 0.312197, 0.477473, 0.754176, 1.21533, 1.98387", \
            "0.0816151, 0.241144, 0.341008, 0.506213, 0.782872, 1.24402, 2.01255", \
            "0.097066, 0.299256, 0.398964, 0.563946, 0.840482, 1.30152, 2.06999", \
            "0.100367, 0.397136, 0.514587, 0.679955, 0.956244, 1.4169, 2.18511", \
            "0.0598789, 0.511356, 0.682681, 0.899974, 1.18763, 1.6478, 2.41549", \
            "-0.0983055, 0.60583, 0.864719, 1.18685, 1.59357, 2.11082, 2.87793" \
          );
        }
        rise_transition (delay_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0260352, 0.226229, 0.365724, 0.596429, 0.982719, 1.62642, 2.69927", \
            "0.0343775, 0.226216, 0.365691, 0.596332, 0.982605, 1.62629, 2.69926", \
            "0.0467099, 0.226488, 0.365721, 0.596418, 0.982623, 1.62631, 2.69922", \
            "0.0678728, 0.243419, 0.369841, 0.596644, 0.982799, 1.62635, 2.69921", \
            "0.104828, 0.312807, 0.416631, 0.614824, 0.983641, 1.62646, 2.69916", \
            "0.168729, 0.455662, 0.56939, 0.732437, 1.04351, 1.63485, 2.69908", \
            "0.279512, 0.694371, 0.843857, 1.04084, 1.3162, 1.80256, 2.74529" \
          );
        }
        cell_fall (delay_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0282041, 0.122748, 0.18809, 0.296085, 0.476916, 0.778259, 1.28047", \
            "0.0551789, 0.154349, 0.219545, 0.327455, 0.508253, 0.809577, 1.3118", \
            "0.0699722, 0.185675, 0.250747, 0.3586, 0.539235, 0.840474, 1.34271", \
            "0.0856209, 0.246857, 0.313681, 0.421216, 0.601634, 0.90249, 1.40459", \
            "0.0916729, 0.335693, 0.428343, 0.54717, 0.72702, 1.02767, 1.52937", \
            "0.0596879, 0.442945, 0.58172, 0.755181, 0.975713, 1.27884, 1.7798", \
            "-0.0787495, 0.538831, 0.75552, 1.01973, 1.34733, 1.75545, 2.28249" \
          );
        }
        fall_transition (delay_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0160331, 0.140982, 0.227999, 0.371955, 0.612967, 1.01466, 1.6841", \
            "0.0259366, 0.14104, 0.22808, 0.371895, 0.612868, 1.01464, 1.68409", \
            "0.0367163, 0.144792, 0.228275, 0.372063, 0.613096, 1.01475, 1.68404", \
            "0.056137, 0.169643, 0.241167, 0.374237, 0.613142, 1.01503, 1.68401", \
            "0.0907298, 0.242359, 0.303287, 0.412425, 0.624514, 1.01533, 1.68404", \
            "0.151685, 0.370911, 0.449885, 0.55531, 0.720248, 1.05326, 1.68523", \
            "0.259145, 0.589059, 0.696885, 0.835169, 1.01997, 1.28609, 1.80542" \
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
            "0.0158604, 0.0158604, 0.0158604, 0.0158604, 0.0158604, 0.0158604, 0.0158604", \
            "0.00123335, 0.00123335, 0.00123335, 0.00123335, 0.00123335, 0.00123335, 0.00123335", \
            "-0.00319969, -0.00319969, -0.00319969, -0.00319969, -0.00319969, -0.00319969, -0.00319969", \
            "-0.0117894, -0.0117894, -0.0117894, -0.0117894, -0.0117894, -0.0117894, -0.0117894", \
            "-0.0288103, -0.0288103, -0.0288103, -0.0288103, -0.0288103, -0.0288103, -0.0288103", \
            "-0.0627611, -0.0627611, -0.0627611, -0.0627611, -0.0627611, -0.0627611, -0.0627611", \
            "-0.130716, -0.130716, -0.130716, -0.130716, -0.130716, -0.130716, -0.130716" \
          );
        }
        rise_transition (delay_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0198354, 0.0198354, 0.0198354, 0.0198354, 0.0198354, 0.0198354, 0.0198354", \
            "0.0469935, 0.0469935, 0.0469935, 0.0469935, 0.0469935, 0.0469935, 0.0469935", \
            "0.0840214, 0.0840214, 0.0840214, 0.0840214, 0.0840214, 0.0840214, 0.0840214", \
            "0.158687, 0.158687, 0.158687, 0.158687, 0.158687, 0.158687, 0.158687", \
            "0.308505, 0.308505, 0.308505, 0.308505, 0.308505, 0.308505, 0.308505", \
            "0.607898, 0.607898, 0.607898, 0.607898, 0.607898, 0.607898, 0.607898", \
            "1.20682, 1.20682, 1.20682, 1.20682, 1.20682, 1.20682, 1.20682" \
          );
        }
        cell_fall (delay_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0175725, 0.0175725, 0.0175725, 0.0175725, 0.0175725, 0.0175725, 0.0175725", \
            "0.0150166, 0.0150166, 0.0150166, 0.0150166, 0.0150166, 0.0150166, 0.0150166", \
            "0.0169376, 0.0169376, 0.0169376, 0.0169376, 0.0169376, 0.0169376, 0.0169376", \
            "0.021893, 0.021893, 0.021893, 0.021893, 0.021893, 0.021893, 0.021893", \
            "0.0322298, 0.0322298, 0.0322298, 0.0322298, 0.0322298, 0.0322298, 0.0322298", \
            "0.053064, 0.053064, 0.053064, 0.053064, 0.053064, 0.053064, 0.053064", \
            "0.0947884, 0.0947884, 0.0947884, 0.0947884, 0.0947884, 0.0947884, 0.0947884" \
          );
        }
        fall_transition (delay_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.015031, 0.015031, 0.015031, 0.015031, 0.015031, 0.015031, 0.015031", \
            "0.0483027, 0.0483027, 0.0483027, 0.0483027, 0.0483027, 0.0483027, 0.0483027", \
            "0.0861381, 0.0861381, 0.0861381, 0.0861381, 0.0861381, 0.0861381, 0.0861381", \
            "0.163375, 0.163375, 0.163375, 0.163375, 0.163375, 0.163375, 0.163375", \
            "0.318673, 0.318673, 0.318673, 0.318673, 0.318673, 0.318673, 0.318673", \
            "0.629238, 0.629238, 0.629238, 0.629238, 0.629238, 0.629238, 0.629238", \
            "1.25045, 1.25045, 1.25045, 1.25045, 1.25045, 1.25045, 1.25045" \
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
            "0.0155059, 0.0155059, 0.0155059, 0.0155059, 0.0155059, 0.0155059, 0.0155059", \
            "0.00687738, 0.00687738, 0.00687738, 0.00687738, 0.00687738, 0.00687738, 0.00687738", \
            "0.000281259, 0.000281259, 0.000281259, 0.000281259, 0.000281259, 0.000281259, 0.000281259", \
            "-0.0111075, -0.0111075, -0.0111075, -0.0111075, -0.0111075, -0.0111075, -0.0111075", \
            "-0.0332627, -0.0332627, -0.0332627, -0.0332627, -0.0332627, -0.0332627, -0.0332627", \
            "-0.0772415, -0.0772415, -0.0772415, -0.0772415, -0.0772415, -0.0772415, -0.0772415", \
            "-0.165091, -0.165091, -0.165091, -0.165091, -0.165091, -0.165091, -0.165091" \
          );
        }
        rise_transition (delay_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0148127, 0.0148127, 0.0148127, 0.0148127, 0.0148127, 0.0148127, 0.0148127", \
            "0.047312, 0.047312, 0.047312, 0.047312, 0.047312, 0.047312, 0.047312", \
            "0.083825, 0.083825, 0.083825, 0.083825, 0.083825, 0.083825, 0.083825", \
            "0.160162, 0.160162, 0.160162, 0.160162, 0.160162, 0.160162, 0.160162", \
            "0.314708, 0.314708, 0.314708, 0.314708, 0.314708, 0.314708, 0.314708", \
            "0.624289, 0.624289, 0.624289, 0.624289, 0.624289, 0.624289, 0.624289", \
            "1.2439, 1.2439, 1.2439, 1.2439, 1.2439, 1.2439, 1.2439" \
          );
        }
        cell_fall (delay_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0155143, 0.0155143, 0.0155143, 0.0155143, 0.0155143, 0.0155143, 0.0155143", \
            "0.0386029, 0.0386029, 0.0386029, 0.0386029, 0.0386029, 0.0386029, 0.0386029", \
            "0.026613, 0.026613, 0.026613, 0.026613, 0.026613, 0.026613, 0.026613", \
            "0.0270652, 0.0270652, 0.0270652, 0.0270652, 0.0270652, 0.0270652, 0.0270652", \
            "0.0314222, 0.0314222, 0.0314222, 0.0314222, 0.0314222, 0.0314222, 0.0314222", \
            "0.0411234, 0.0411234, 0.0411234, 0.0411234, 0.0411234, 0.0411234, 0.0411234", \
            "0.0610206, 0.0610206, 0.0610206, 0.0610206, 0.0610206, 0.0610206, 0.0610206" \
          );
        }
        fall_transition (delay_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "1.27472e-05, 1.27472e-05, 1.27472e-05, 1.27472e-05, 1.27472e-05, 1.27472e-05, 1.27472e-05", \
            "0.0606536, 0.0606536, 0.0606536, 0.0606536, 0.0606536, 0.0606536, 0.0606536", \
            "0.0844702, 0.0844702, 0.0844702, 0.0844702, 0.0844702, 0.0844702, 0.0844702", \
            "0.160747, 0.160747, 0.160747, 0.160747, 0.160747, 0.160747, 0.160747", \
            "0.320511, 0.320511, 0.320511, 0.320511, 0.320511, 0.320511, 0.320511", \
            "0.643129, 0.643129, 0.643129, 0.643129, 0.643129, 0.643129, 0.643129", \
            "1.29018, 1.29018, 1.29018, 1.29018, 1.29018, 1.29018, 1.29018" \
          );
        }
      }
      internal_power () {
        related_pin : "A";
        rise_power (energy_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.00447288, 0.00448313, 0.00448821, 0.00449444, 0.00450185, 0.00450994, 0.00451816", \
            "0.00444526, 0.00445003, 0.00445292, 0.00445706, 0.00446267, 0.00446958, 0.0044774", \
            "0.00444234, 0.00444541, 0.00444743, 0.00445045, 0.00445484, 0.00446063, 0.00446758", \
            "0.0044408, 0.00444258, 0.00444399, 0.00444611, 0.00444942, 0.00445402, 0.00445984", \
            "0.00443993, 0.00444094, 0.00444195, 0.00444352, 0.00444595, 0.00444954, 0.0044544", \
            "0.00443926, 0.00444011, 0.00444081, 0.004442, 0.00444388, 0.00444673, 0.00445078", \
            "0.00443902, 0.00443993, 0.00444037, 0.00444117, 0.00444255, 0.00444472, 0.00444795" \
          );
        }
        fall_power (energy_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "-0.000655005, -0.000658152, -0.000659666, -0.000661633, -0.000664129, -0.000667003, -0.000670326", \
            "-0.000718061, -0.000719359, -0.000719819, -0.000720339, -0.000721011, -0.000721983, -0.000723365", \
            "-0.000731952, -0.000734412, -0.000734957, -0.000735474, -0.000736019, -0.000736658, -0.000737719", \
            "-0.000743231, -0.000747371, -0.000747915, -0.000748574, -0.000749216, -0.000749808, -0.000750367", \
            "-0.000753485, -0.00075823, -0.000759071, -0.000759754, -0.000760465, -0.000760971, -0.000761516", \
            "-0.000763896, -0.000766506, -0.000767939, -0.000768954, -0.000769662, -0.000770232, -0.000770789", \
            "-0.000773434, -0.000773894, -0.000775066, -0.000776589, -0.000777883, -0.000778846, -0.000779603" \
          );
        }
      }
      internal_power () {
        related_pin : "B";
        rise_power (energy_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.00447441, 0.00454165, 0.00454944, 0.00455742, 0.00456581, 0.00457449, 0.00458301", \
            "0.00454745, 0.0045779, 0.00458442, 0.00459066, 0.00459749, 0.00460502, 0.00461308", \
            "0.00459014, 0.00459625, 0.00459963, 0.00460343, 0.0046084, 0.00461441, 0.00462139", \
            "0.00464761, 0.00462293, 0.00462116, 0.00462057, 0.00462212, 0.00462555, 0.00463066", \
            "0.00470665, 0.0046591, 0.00465075, 0.00464442, 0.00464072, 0.00463999, 0.00464197", \
            "0.00476015, 0.00470312, 0.00468978, 0.00467735, 0.00466715, 0.00466031, 0.00465712", \
            "0.00480879, 0.00474903, 0.00473312, 0.0047171, 0.00470194, 0.00468894, 0.00467936" \
          );
        }
        fall_power (energy_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.000319427, 0.000366127, 0.000366832, 0.000366565, 0.000364835, 0.000362842, 0.000359987", \
            "0.00038694, 0.000395597, 0.000396659, 0.000397032, 0.000396787, 0.000396196, 0.000395073", \
            "0.00040487, 0.000404477, 0.000404505, 0.000404284, 0.000403916, 0.000403439, 0.000402484", \
            "0.000421962, 0.000414562, 0.000413271, 0.000412107, 0.000411057, 0.000410085, 0.000409036", \
            "0.000437719, 0.000426091, 0.000423486, 0.000421094, 0.000418949, 0.000417133, 0.000415562", \
            "0.00045153, 0.000438582, 0.000435125, 0.000431622, 0.000428244, 0.000425302, 0.000422743", \
            "0.00046383, 0.000450759, 0.000446898, 0.000442873, 0.000438812, 0.000434925, 0.000431369" \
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
      capacitance : 0.00579797;
      rise_capacitance : 0.0058377;
      rise_capacitance_range (0.0058377, 0.0058377);
      fall_capacitance : 0.00575825;
      fall_capacitance_range (0.00575825, 0.00575825);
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
            "0.248511, 0.334343, 0.386828, 0.469069, 0.602563, 0.824138, 1.19337", \
            "0.273724, 0.359532, 0.411873, 0.494086, 0.627568, 0.849205, 1.21835", \
            "0.29655, 0.38235, 0.43467, 0.516867, 0.650396, 0.872017, 1.24116", \
            "0.328812, 0.41462, 0.466944, 0.549166, 0.682636, 0.904288, 1.27347", \
            "0.382368, 0.47073, 0.523261, 0.605446, 0.738996, 0.96072, 1.32979", \
            "0.465531, 0.562786, 0.616462, 0.699334, 0.832869, 1.05448, 1.42357", \
            "0.5827, 0.699446, 0.755169, 0.838842, 0.972364, 1.19393, 1.56285" \
          );
        }
        rise_transition (delay_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0258409, 0.126456, 0.195037, 0.30688, 0.49549, 0.81448, 1.34988", \
            "0.0262141, 0.12654, 0.195188, 0.306923, 0.495684, 0.814517, 1.35008", \
            "0.0261827, 0.126587, 0.195172, 0.30709, 0.495801, 0.814706, 1.35004", \
            "0.0262659, 0.126564, 0.195184, 0.307237, 0.495971, 0.81502, 1.35001", \
            "0.0289455, 0.128024, 0.195995, 0.307821, 0.496513, 0.815269, 1.34995", \
            "0.0376667, 0.134277, 0.200525, 0.310556, 0.497219, 0.815405, 1.35016", \
            "0.0555771, 0.148721, 0.210024, 0.315564, 0.50032, 0.81643, 1.35067" \
          );
        }
        cell_fall (delay_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.243075, 0.343024, 0.387979, 0.450017, 0.548044, 0.710568, 0.981397", \
            "0.273551, 0.373221, 0.4182, 0.480434, 0.578508, 0.74101, 1.01193", \
            "0.304463, 0.403953, 0.448998, 0.511251, 0.609343, 0.77186, 1.04274", \
            "0.354371, 0.453911, 0.49899, 0.561261, 0.659364, 0.82193, 1.09278", \
            "0.454267, 0.555446, 0.600376, 0.662533, 0.76057, 0.923052, 1.19392", \
            "0.627835, 0.738321, 0.784499, 0.847195, 0.945281, 1.10773, 1.37844", \
            "0.93121, 1.05259, 1.10005, 1.16336, 1.26141, 1.42368, 1.69433" \
          );
        }
        fall_transition (delay_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0433247, 0.116332, 0.156016, 0.22393, 0.34594, 0.562501, 0.929226", \
            "0.0434581, 0.116395, 0.15613, 0.224021, 0.346047, 0.562679, 0.929538", \
            "0.0436495, 0.11637, 0.156163, 0.224229, 0.346146, 0.562619, 0.929524", \
            "0.0436361, 0.11634, 0.156161, 0.224092, 0.346599, 0.563031, 0.929538", \
            "0.048748, 0.117065, 0.15616, 0.223822, 0.346873, 0.563339, 0.929415", \
            "0.0633524, 0.12521, 0.16179, 0.227299, 0.347244, 0.563301, 0.929228", \
            "0.0855774, 0.137078, 0.170062, 0.232299, 0.350512, 0.565035, 0.929913" \
          );
        }
      }
      internal_power () {
        related_pin : "A";
        rise_power (energy_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0188791, 0.0191882, 0.0192846, 0.0193542, 0.0193983, 0.0194264, 0.0194449", \
            "0.0184508, 0.0187608, 0.0188456, 0.0189104, 0.0189542, 0.0189854, 0.0190041", \
            "0.0183666, 0.018669, 0.0187531, 0.0188186, 0.0188626, 0.0188921, 0.0189108", \
            "0.0184992, 0.0187986, 0.0188835, 0.0189493, 0.0189947, 0.0190248, 0.0190465", \
            "0.0190165, 0.0192682, 0.0193553, 0.0194303, 0.0194811, 0.0195162, 0.019542", \
            "0.0205549, 0.0206341, 0.020714, 0.0207905, 0.0208491, 0.0208883, 0.020914", \
            "0.0245808, 0.0242963, 0.0243428, 0.0244087, 0.0244747, 0.0245266, 0.0245632" \
          );
        }
        fall_power (energy_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0330922, 0.0328455, 0.0328698, 0.032875, 0.0329057, 0.0329361, 0.0329672", \
            "0.0327592, 0.0324846, 0.0325047, 0.0325369, 0.0325708, 0.0326018, 0.0326338", \
            "0.0327318, 0.0324488, 0.0324807, 0.0325162, 0.0325491, 0.0325789, 0.0326104", \
            "0.0329174, 0.0326372, 0.0326783, 0.0327171, 0.0327536, 0.0327856, 0.032816", \
            "0.0343136, 0.0338796, 0.0339172, 0.0339602, 0.0339958, 0.0340297, 0.0340638", \
            "0.0382478, 0.037353, 0.0373507, 0.0373719, 0.0373961, 0.0374187, 0.037437", \
            "0.046852, 0.0451763, 0.0450583, 0.0450106, 0.0449984, 0.0450014, 0.0450099" \
          );
        }
      }
    }
  }
}
