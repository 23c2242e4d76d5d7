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
      capacitance : 0.00472487;
      rise_capacitance : 0.00473819;
      rise_capacitance_range (0.00405567, 0.00547797);
      fall_capacitance : 0.00471156;
      fall_capacitance_range (0.00407901, 0.00534495);
    }
    pin (B) {
      direction : input;
      max_transition : 2.5074;
      capacitance : 0.00475402;
      rise_capacitance : 0.00479211;
      rise_capacitance_range (0.00442294, 0.00514027);
      fall_capacitance : 0.00471593;
      fall_capacitance_range (0.00441522, 0.00501587);
    }
    pin (C) {
      direction : input;
      max_transition : 2.5074;
      capacitance : 0.00229032;
      rise_capacitance : 0.00227122;
      rise_capacitance_range (0.00169057, 0.00277957);
      fall_capacitance : 0.00230941;
      fall_capacitance_range (0.00183469, 0.00278023);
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
            "0.0708095, 0.145925, 0.194441, 0.274206, 0.407433, 0.629188, 0.998535", \
            "0.100208, 0.174943, 0.223528, 0.303344, 0.436612, 0.658381, 1.02769", \
            "0.125974, 0.201552, 0.250147, 0.329989, 0.463276, 0.685048, 1.05448", \
            "0.162837, 0.240501, 0.28938, 0.369361, 0.502554, 0.724484, 1.09373", \
            "0.212462, 0.294558, 0.343189, 0.423398, 0.557157, 0.778909, 1.14821", \
            "0.276968, 0.369377, 0.417688, 0.49743, 0.631139, 0.853309, 1.22306", \
            "0.360751, 0.471849, 0.521319, 0.601247, 0.735316, 0.957477, 1.32721" \
          );
        }
        rise_transition (delay_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0197422, 0.115605, 0.184987, 0.300031, 0.492786, 0.814146, 1.34984", \
            "0.0202515, 0.115635, 0.185033, 0.300018, 0.492716, 0.814221, 1.34999", \
            "0.0226203, 0.116094, 0.185187, 0.30026, 0.492984, 0.814234, 1.34969", \
            "0.0270727, 0.118716, 0.186885, 0.300954, 0.493446, 0.814667, 1.34997", \
            "0.0358246, 0.12254, 0.190459, 0.303107, 0.495427, 0.815806, 1.35014", \
            "0.0483297, 0.132782, 0.19584, 0.307192, 0.497563, 0.81759, 1.35147", \
            "0.0667027, 0.154386, 0.212573, 0.317426, 0.504211, 0.820996, 1.35467" \
          );
        }
        cell_fall (delay_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0925121, 0.156378, 0.192861, 0.251865, 0.349941, 0.512897, 0.784204", \
            "0.118428, 0.182161, 0.218583, 0.277605, 0.37568, 0.538631, 0.809851", \
            "0.145309, 0.209584, 0.246066, 0.305105, 0.403212, 0.566211, 0.8374", \
            "0.184021, 0.251999, 0.289193, 0.348422, 0.446524, 0.609459, 0.880618", \
            "0.235775, 0.309247, 0.346427, 0.406133, 0.505297, 0.668541, 0.939719", \
            "0.303454, 0.387284, 0.425341, 0.484818, 0.583398, 0.747046, 1.01945", \
            "0.392852, 0.493598, 0.534487, 0.595458, 0.694387, 0.858395, 1.13011" \
          );
        }
        fall_transition (delay_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0220443, 0.0871499, 0.132722, 0.210532, 0.342348, 0.562445, 0.929858", \
            "0.0222578, 0.0874565, 0.132877, 0.210452, 0.34221, 0.562455, 0.929471", \
            "0.0247653, 0.0886913, 0.133479, 0.210677, 0.342534, 0.562555, 0.929849", \
            "0.028152, 0.0939315, 0.138113, 0.213683, 0.343437, 0.563015, 0.929763", \
            "0.0366754, 0.10001, 0.142987, 0.218825, 0.34698, 0.565679, 0.93063", \
            "0.0491229, 0.111382, 0.152767, 0.223963, 0.351803, 0.569025, 0.933906", \
            "0.0667656, 0.133458, 0.173481, 0.241905, 0.364189, 0.575984, 0.938158" \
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
            "0.0700508, 0.145055, 0.193566, 0.273322, 0.406522, 0.628275, 0.997676", \
            "0.0991448, 0.173551, 0.221938, 0.301636, 0.434722, 0.656397, 1.0257", \
            "0.122858, 0.19822, 0.246638, 0.326378, 0.459518, 0.681219, 1.0504", \
            "0.157545, 0.235444, 0.284041, 0.363784, 0.497106, 0.718706, 1.08801", \
            "0.205862, 0.288252, 0.336869, 0.416977, 0.550295, 0.772161, 1.14138", \
            "0.270278, 0.362891, 0.411651, 0.491622, 0.625104, 0.846907, 1.21628", \
            "0.355419, 0.465916, 0.516244, 0.596842, 0.731055, 0.953128, 1.3227" \
          );
        }
        rise_transition (delay_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0190259, 0.115552, 0.184913, 0.299992, 0.49281, 0.814183, 1.34979", \
            "0.0193042, 0.115712, 0.184983, 0.30003, 0.492869, 0.814179, 1.34998", \
            "0.0212389, 0.116125, 0.185305, 0.300199, 0.492947, 0.814171, 1.34998", \
            "0.0252645, 0.117102, 0.18588, 0.300812, 0.493502, 0.814701, 1.34996", \
            "0.0333192, 0.119956, 0.188629, 0.302107, 0.494518, 0.815115, 1.35013", \
            "0.0456343, 0.127009, 0.192338, 0.30512, 0.496091, 0.816422, 1.35078", \
            "0.0626764, 0.145162, 0.203631, 0.311191, 0.500407, 0.819471, 1.35276" \
          );
        }
        cell_fall (delay_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0900698, 0.153954, 0.190452, 0.249474, 0.347594, 0.510651, 0.781932", \
            "0.114752, 0.17865, 0.215109, 0.274162, 0.372319, 0.535354, 0.806652", \
            "0.136602, 0.201302, 0.237834, 0.296964, 0.395134, 0.558178, 0.829488", \
            "0.169445, 0.237435, 0.274403, 0.33377, 0.431989, 0.59509, 0.866302", \
            "0.215412, 0.288932, 0.326319, 0.385853, 0.484406, 0.647597, 0.918893", \
            "0.277201, 0.36072, 0.399344, 0.45927, 0.557851, 0.72113, 0.992722", \
            "0.357264, 0.456845, 0.498819, 0.560919, 0.660672, 0.82495, 1.0967" \
          );
        }
        fall_transition (delay_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0208627, 0.0861116, 0.132406, 0.210414, 0.342203, 0.562526, 0.929594", \
            "0.0211653, 0.0862019, 0.132589, 0.210473, 0.342351, 0.562576, 0.92958", \
            "0.0227187, 0.0869723, 0.133017, 0.210691, 0.342565, 0.562774, 0.929876", \
            "0.0265444, 0.0893432, 0.134833, 0.212282, 0.343175, 0.563277, 0.929779", \
            "0.0340938, 0.0947945, 0.138387, 0.214344, 0.344808, 0.564873, 0.930422", \
            "0.0457717, 0.105096, 0.145971, 0.21916, 0.348623, 0.566586, 0.932142", \
            "0.0621929, 0.124938, 0.162831, 0.231738, 0.355819, 0.571604, 0.935501" \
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
            "0.0627705, 0.137535, 0.185811, 0.26533, 0.398338, 0.619969, 0.989211", \
            "0.0926793, 0.166954, 0.215388, 0.295108, 0.428275, 0.649926, 1.01925", \
            "0.116526, 0.191873, 0.240265, 0.320037, 0.453199, 0.674874, 1.04423", \
            "0.1501, 0.227735, 0.276401, 0.35611, 0.489262, 0.710954, 1.08014", \
            "0.194651, 0.278495, 0.326847, 0.406625, 0.540136, 0.761734, 1.13073", \
            "0.251256, 0.348931, 0.397721, 0.47721, 0.610172, 0.832046, 1.20141", \
            "0.320889, 0.443173, 0.495544, 0.576121, 0.710082, 0.932038, 1.30107" \
          );
        }
        rise_transition (delay_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0208191, 0.115206, 0.184476, 0.299566, 0.492357, 0.813856, 1.34957", \
            "0.0221112, 0.115436, 0.184613, 0.299729, 0.492425, 0.813982, 1.34963", \
            "0.0263446, 0.116177, 0.184856, 0.299778, 0.492488, 0.813944, 1.34962", \
            "0.0339325, 0.118149, 0.186245, 0.300692, 0.492962, 0.814127, 1.3497", \
            "0.045456, 0.121893, 0.189064, 0.302284, 0.494628, 0.815263, 1.34959", \
            "0.0619697, 0.132336, 0.194377, 0.305834, 0.496597, 0.816531, 1.35092", \
            "0.0856374, 0.157502, 0.211154, 0.315623, 0.502315, 0.820488, 1.35345" \
          );
        }
        cell_fall (delay_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0801881, 0.14371, 0.180053, 0.238986, 0.336888, 0.499637, 0.770744", \
            "0.10751, 0.170948, 0.207462, 0.266423, 0.364341, 0.52716, 0.798238", \
            "0.132847, 0.197375, 0.233695, 0.292564, 0.390468, 0.553273, 0.824248", \
            "0.168335, 0.23634, 0.273346, 0.332459, 0.430244, 0.593013, 0.863993", \
            "0.215407, 0.289321, 0.326328, 0.386076, 0.484913, 0.648179, 0.919154", \
            "0.277012, 0.362458, 0.401936, 0.462325, 0.56067, 0.723984, 0.996208", \
            "0.357197, 0.462972, 0.508401, 0.572378, 0.672449, 0.836396, 1.10804" \
          );
        }
        fall_transition (delay_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0228643, 0.0873073, 0.132803, 0.210014, 0.341568, 0.561836, 0.929029", \
            "0.0234407, 0.0876926, 0.133053, 0.210094, 0.34162, 0.562058, 0.929363", \
            "0.02716, 0.088668, 0.133695, 0.210451, 0.34174, 0.562222, 0.929165", \
            "0.0340897, 0.0927325, 0.136727, 0.212826, 0.342857, 0.562341, 0.929382", \
            "0.0449243, 0.0990807, 0.141223, 0.216027, 0.345268, 0.564796, 0.929994", \
            "0.060357, 0.112718, 0.150423, 0.221144, 0.348507, 0.567007, 0.932194", \
            "0.0832316, 0.13909, 0.173042, 0.237281, 0.358556, 0.572093, 0.935692" \
          );
        }
      }
      internal_power () {
        related_pin : "A";
        rise_power (energy_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.00278868, 0.00322554, 0.00327012, 0.00329544, 0.0033093, 0.00331829, 0.0033254", \
            "0.0023973, 0.00276389, 0.00282982, 0.00287801, 0.00290938, 0.00293046, 0.0029421", \
            "0.00232848, 0.0026425, 0.002715, 0.00277466, 0.00281794, 0.00284844, 0.0028678", \
            "0.00245957, 0.00269019, 0.00276525, 0.00283358, 0.00288897, 0.00293092, 0.00296067", \
            "0.00308234, 0.00318323, 0.00325014, 0.00331971, 0.00338417, 0.0034381, 0.00347848", \
            "0.00484478, 0.00475245, 0.00479446, 0.00485136, 0.00491732, 0.00497605, 0.00502739", \
            "0.00897674, 0.00857259, 0.00857285, 0.00860043, 0.00864661, 0.00870041, 0.00875518" \
          );
        }
        fall_power (energy_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0115965, 0.0120444, 0.0121057, 0.0121548, 0.0121992, 0.0122398, 0.01228", \
            "0.0112714, 0.0116612, 0.0117319, 0.0117887, 0.0118369, 0.0118793, 0.0119189", \
            "0.0112805, 0.0116175, 0.0116946, 0.0117586, 0.0118109, 0.0118557, 0.0118961", \
            "0.0114968, 0.0117456, 0.0118267, 0.0118977, 0.0119582, 0.0120052, 0.0120456", \
            "0.0122245, 0.0123296, 0.0124037, 0.012475, 0.0125392, 0.0125924, 0.012636", \
            "0.0141054, 0.0139892, 0.0140444, 0.0141059, 0.0141681, 0.0142241, 0.0142701", \
            "0.0183056, 0.0178464, 0.0178567, 0.0178937, 0.0179463, 0.0180006, 0.0180493" \
          );
        }
      }
      internal_power () {
        related_pin : "B";
        rise_power (energy_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.00224597, 0.00264958, 0.00269933, 0.00273351, 0.00275719, 0.00277445, 0.00278805", \
            "0.00204983, 0.00241101, 0.00247469, 0.00252176, 0.00255514, 0.00257858, 0.00259571", \
            "0.00200432, 0.00232409, 0.00239572, 0.00245348, 0.00249678, 0.00252745, 0.00254946", \
            "0.00208457, 0.00232906, 0.00240543, 0.00247405, 0.00252936, 0.00257103, 0.00260104", \
            "0.00258252, 0.00270004, 0.0027688, 0.00284115, 0.00290784, 0.00296275, 0.00300429", \
            "0.00416359, 0.00409597, 0.00414059, 0.00420035, 0.00426537, 0.00432873, 0.00438194", \
            "0.00798822, 0.00763969, 0.0076436, 0.00767444, 0.00772142, 0.00777841, 0.0078352" \
          );
        }
        fall_power (energy_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0125436, 0.0129868, 0.013061, 0.013126, 0.0131859, 0.0132427, 0.0132982", \
            "0.012389, 0.0127926, 0.012872, 0.0129414, 0.013004, 0.0130622, 0.013118", \
            "0.012381, 0.0127439, 0.0128283, 0.0129026, 0.0129692, 0.0130297, 0.0130865", \
            "0.0125186, 0.0128003, 0.0128881, 0.0129683, 0.0130397, 0.013103, 0.0131611", \
            "0.0131158, 0.0132588, 0.0133396, 0.0134202, 0.0134958, 0.0135615, 0.013619", \
            "0.0148306, 0.0147681, 0.0148298, 0.0148981, 0.0149698, 0.0150373, 0.0150963", \
            "0.0187323, 0.0183621, 0.0183825, 0.018428, 0.0184869, 0.0185486, 0.0186098" \
          );
        }
      }
      internal_power () {
        related_pin : "C";
        rise_power (energy_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0034627, 0.00386842, 0.0039091, 0.00393364, 0.00394801, 0.00395658, 0.00396207", \
            "0.00325468, 0.00358513, 0.00365108, 0.00370168, 0.00373558, 0.00375689, 0.00377055", \
            "0.00330652, 0.00357594, 0.00364731, 0.0037081, 0.00375357, 0.00378472, 0.00380491", \
            "0.00361895, 0.00379428, 0.00386385, 0.00392974, 0.00398598, 0.00402828, 0.00405764", \
            "0.00450168, 0.00453123, 0.00458837, 0.00465195, 0.00471287, 0.00476441, 0.00480351", \
            "0.00657957, 0.00638279, 0.00641211, 0.00645925, 0.00651441, 0.0065679, 0.00661503", \
            "0.0111198, 0.010544, 0.0105201, 0.010529, 0.0105597, 0.0106032, 0.0106496" \
          );
        }
        fall_power (energy_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.00917324, 0.00957581, 0.00962238, 0.00965593, 0.00968188, 0.00970275, 0.00972047", \
            "0.0089874, 0.00933677, 0.00940031, 0.00944825, 0.00948493, 0.00951307, 0.00953501", \
            "0.0090812, 0.00937409, 0.00944515, 0.00950255, 0.00954741, 0.0095816, 0.00960822", \
            "0.00944173, 0.00963373, 0.00970719, 0.0097727, 0.0098266, 0.00986634, 0.00989827", \
            "0.0103616, 0.0103906, 0.0104559, 0.0105241, 0.0105834, 0.010633, 0.0106708", \
            "0.0124614, 0.0122394, 0.0122799, 0.0123339, 0.0123934, 0.0124466, 0.012488", \
            "0.0169961, 0.0163597, 0.0163517, 0.016372, 0.0164106, 0.0164578, 0.0165" \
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
      capacitance : 0.00220694;
      rise_capacitance : 0.0022999;
      rise_capacitance_range (0.00217866, 0.00242114);
      fall_capacitance : 0.00211397;
      fall_capacitance_range (0.00211062, 0.00211733);
    }
    pin (B) {
      direction : input;
      max_transition : 2.5074;
      capacitance : 0.00199532;
      rise_capacitance : 0.00220765;
      rise_capacitance_range (0.00174818, 0.00266711);
      fall_capacitance : 0.00178299;
      fall_capacitance_range (0.00173741, 0.00182857);
    }
    pin (Y) {
      direction : output;
      function : "!A";
      min_capacitance : 0.001;
      max_capacitance : 0.3;
      three_state : "(A&!B)|(!A&B)";
      capacitance : 0.00245297;
      rise_capacitance : 0.00248649;
      rise_capacitance_range (0.00241012, 0.00256287);
      fall_capacitance : 0.00241945;
      fall_capacitance_range (0.00240765, 0.00243125);
      timing () {
        related_pin : "A";
        timing_sense : non_unate;
        timing_type : three_state_enable;
        cell_rise (delay_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0322864, 0.175815, 0.275756, 0.441028, 0.717745, 1.17893, 1.94751", \
            "0.0551989, 0.202259, 0.302225, 0.467476, 0.744189, 1.20532, 1.97388", \
            "0.0677693, 0.22702, 0.327074, 0.492434, 0.769254, 1.23038, 1.99897", \
            "0.0799664, 0.275907, 0.376364, 0.54195, 0.818876, 1.2802, 2.04881", \
            "0.0798201, 0.355007, 0.471497, 0.64018, 0.917737, 1.37925, 2.14786", \
            "0.0359349, 0.4551, 0.6113, 0.819013, 1.11212, 1.57505, 2.34453", \
            "-0.126616, 0.54694, 0.777227, 1.06512, 1.44298, 1.96092, 2.73644" \
          );
        }
        rise_transition (delay_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0251015, 0.225509, 0.365012, 0.59574, 0.982006, 1.62577, 2.69859", \
            "0.0336369, 0.225511, 0.364968, 0.595619, 0.98192, 1.62568, 2.69858", \
            "0.0449995, 0.226549, 0.365083, 0.595702, 0.981971, 1.62569, 2.69855", \
            "0.0666148, 0.240795, 0.370066, 0.59593, 0.982159, 1.62587, 2.6984", \
            "0.106193, 0.295039, 0.406818, 0.613149, 0.98429, 1.62597, 2.69849", \
            "0.177335, 0.405306, 0.5193, 0.700035, 1.03218, 1.63624, 2.69848", \
            "0.303206, 0.603795, 0.734001, 0.926831, 1.23145, 1.76132, 2.74167" \
          );
        }
        cell_fall (delay_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.02506, 0.11885, 0.184161, 0.292155, 0.47296, 0.774293, 1.2765", \
            "0.04872, 0.148435, 0.213781, 0.321808, 0.502614, 0.803921, 1.30612", \
            "0.0619546, 0.17696, 0.242417, 0.350563, 0.53144, 0.832753, 1.33491", \
            "0.0760302, 0.23108, 0.299386, 0.407812, 0.588923, 0.89047, 1.39259", \
            "0.0804108, 0.312702, 0.401397, 0.521452, 0.703498, 1.00522, 1.50753", \
            "0.0466554, 0.418772, 0.546842, 0.708444, 0.92442, 1.23269, 1.73604", \
            "-0.0949326, 0.526019, 0.726487, 0.967454, 1.26763, 1.65682, 2.1911" \
          );
        }
        fall_transition (delay_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0154839, 0.140509, 0.22757, 0.371498, 0.612531, 1.0142, 1.68347", \
            "0.0250247, 0.140606, 0.227641, 0.371558, 0.612528, 1.01406, 1.68356", \
            "0.0359021, 0.14438, 0.228078, 0.371654, 0.612651, 1.01416, 1.68364", \
            "0.0568079, 0.164511, 0.239474, 0.37406, 0.612767, 1.01444, 1.68361", \
            "0.0949903, 0.222975, 0.288531, 0.404646, 0.623579, 1.0149, 1.6835", \
            "0.165195, 0.330117, 0.403438, 0.513348, 0.696736, 1.04672, 1.68594", \
            "0.291216, 0.524814, 0.61345, 0.737754, 0.92429, 1.22226, 1.77998" \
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
            "0.0374072, 0.182169, 0.282181, 0.447497, 0.724234, 1.18543, 1.95402", \
            "0.0649305, 0.211395, 0.311348, 0.476631, 0.753327, 1.21447, 1.98305", \
            "0.080216, 0.240305, 0.34016, 0.505367, 0.782031, 1.24317, 2.0117", \
            "0.0951768, 0.298434, 0.398123, 0.563119, 0.839649, 1.30072, 2.06911", \
            "0.0976033, 0.39608, 0.513715, 0.679109, 0.955373, 1.41607, 2.18426", \
            "0.0556664, 0.509899, 0.681693, 0.899027, 1.18682, 1.64695, 2.41465", \
            "-0.104996, 0.603761, 0.863076, 1.18554, 1.59253, 2.10997, 2.87709" \
          );
        }
        rise_transition (delay_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0253438, 0.225543, 0.365043, 0.595741, 0.982013, 1.62574, 2.69863", \
            "0.0340243, 0.225517, 0.36499, 0.595654, 0.981877, 1.62568, 2.69848", \
            "0.0460332, 0.225771, 0.365016, 0.595714, 0.981864, 1.62558, 2.69848", \
            "0.0669112, 0.242751, 0.369273, 0.595859, 0.982128, 1.62587, 2.69846", \
            "0.10371, 0.312493, 0.41638, 0.614241, 0.983167, 1.62588, 2.69849", \
            "0.16682, 0.455328, 0.568902, 0.732015, 1.04308, 1.63423, 2.69844", \
            "0.27669, 0.693817, 0.843583, 1.04049, 1.31611, 1.80189, 2.74463" \
          );
        }
        cell_fall (delay_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0276585, 0.122197, 0.18754, 0.295536, 0.476365, 0.777711, 1.27993", \
            "0.0543525, 0.1538, 0.218995, 0.326901, 0.50769, 0.809021, 1.31124", \
            "0.068872, 0.185124, 0.250204, 0.358048, 0.538686, 0.839913, 1.34216", \
            "0.0840181, 0.246249, 0.31307, 0.420669, 0.601083, 0.901928, 1.40404", \
            "0.0892195, 0.334701, 0.427648, 0.546619, 0.72648, 1.02712, 1.52883", \
            "0.0558205, 0.441696, 0.580792, 0.754448, 0.975126, 1.27829, 1.77926", \
            "-0.0849247, 0.536991, 0.754176, 1.01868, 1.34654, 1.75482, 2.28194" \
          );
        }
        fall_transition (delay_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0156129, 0.140546, 0.22759, 0.371537, 0.612548, 1.01423, 1.68366", \
            "0.0255646, 0.140617, 0.227647, 0.371501, 0.612517, 1.01418, 1.68365", \
            "0.0362899, 0.144435, 0.227834, 0.371617, 0.612639, 1.01432, 1.6835", \
            "0.055495, 0.169417, 0.241185, 0.37383, 0.612712, 1.01458, 1.68357", \
            "0.0898226, 0.242375, 0.303056, 0.412324, 0.624199, 1.01489, 1.6836", \
            "0.150052, 0.37074, 0.449721, 0.555147, 0.719974, 1.05292, 1.68479", \
            "0.256808, 0.588655, 0.696691, 0.835068, 1.01985, 1.28587, 1.80506" \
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
            "0.0158779, 0.0158779, 0.0158779, 0.0158779, 0.0158779, 0.0158779, 0.0158779", \
            "0.00124115, 0.00124115, 0.00124115, 0.00124115, 0.00124115, 0.00124115, 0.00124115", \
            "-0.0031842, -0.0031842, -0.0031842, -0.0031842, -0.0031842, -0.0031842, -0.0031842", \
            "-0.0117697, -0.0117697, -0.0117697, -0.0117697, -0.0117697, -0.0117697, -0.0117697", \
            "-0.0288124, -0.0288124, -0.0288124, -0.0288124, -0.0288124, -0.0288124, -0.0288124", \
            "-0.0627708, -0.0627708, -0.0627708, -0.0627708, -0.0627708, -0.0627708, -0.0627708", \
            "-0.130734, -0.130734, -0.130734, -0.130734, -0.130734, -0.130734, -0.130734" \
          );
        }
        rise_transition (delay_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0198729, 0.0198729, 0.0198729, 0.0198729, 0.0198729, 0.0198729, 0.0198729", \
            "0.0470247, 0.0470247, 0.0470247, 0.0470247, 0.0470247, 0.0470247, 0.0470247", \
            "0.0840608, 0.0840608, 0.0840608, 0.0840608, 0.0840608, 0.0840608, 0.0840608", \
            "0.158733, 0.158733, 0.158733, 0.158733, 0.158733, 0.158733, 0.158733", \
            "0.30853, 0.30853, 0.30853, 0.30853, 0.30853, 0.30853, 0.30853", \
            "0.607909, 0.607909, 0.607909, 0.607909, 0.607909, 0.607909, 0.607909", \
            "1.20682, 1.20682, 1.20682, 1.20682, 1.20682, 1.20682, 1.20682" \
          );
        }
        cell_fall (delay_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0175786, 0.0175786, 0.0175786, 0.0175786, 0.0175786, 0.0175786, 0.0175786", \
            "0.0151076, 0.0151076, 0.0151076, 0.0151076, 0.0151076, 0.0151076, 0.0151076", \
            "0.0169917, 0.0169917, 0.0169917, 0.0169917, 0.0169917, 0.0169917, 0.0169917", \
            "0.0218856, 0.0218856, 0.0218856, 0.0218856, 0.0218856, 0.0218856, 0.0218856", \
            "0.032209, 0.032209, 0.032209, 0.032209, 0.032209, 0.032209, 0.032209", \
            "0.0530429, 0.0530429, 0.0530429, 0.0530429, 0.0530429, 0.0530429, 0.0530429", \
            "0.0947635, 0.0947635, 0.0947635, 0.0947635, 0.0947635, 0.0947635, 0.0947635" \
          );
        }
        fall_transition (delay_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0150448, 0.0150448, 0.0150448, 0.0150448, 0.0150448, 0.0150448, 0.0150448", \
            "0.0484706, 0.0484706, 0.0484706, 0.0484706, 0.0484706, 0.0484706, 0.0484706", \
            "0.0862738, 0.0862738, 0.0862738, 0.0862738, 0.0862738, 0.0862738, 0.0862738", \
            "0.163451, 0.163451, 0.163451, 0.163451, 0.163451, 0.163451, 0.163451", \
            "0.318739, 0.318739, 0.318739, 0.318739, 0.318739, 0.318739, 0.318739", \
            "0.629302, 0.629302, 0.629302, 0.629302, 0.629302, 0.629302, 0.629302", \
            "1.25051, 1.25051, 1.25051, 1.25051, 1.25051, 1.25051, 1.25051" \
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
            "0.015506, 0.015506, 0.015506, 0.015506, 0.015506, 0.015506, 0.015506", \
            "0.00638366, 0.00638366, 0.00638366, 0.00638366, 0.00638366, 0.00638366, 0.00638366", \
            "-0.000107104, -0.000107104, -0.000107104, -0.000107104, -0.000107104, -0.000107104, -0.000107104", \
            "-0.0114663, -0.0114663, -0.0114663, -0.0114663, -0.0114663, -0.0114663, -0.0114663", \
            "-0.0335993, -0.0335993, -0.0335993, -0.0335993, -0.0335993, -0.0335993, -0.0335993", \
            "-0.0775706, -0.0775706, -0.0775706, -0.0775706, -0.0775706, -0.0775706, -0.0775706", \
            "-0.165413, -0.165413, -0.165413, -0.165413, -0.165413, -0.165413, -0.165413" \
          );
        }
        rise_transition (delay_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0151636, 0.0151636, 0.0151636, 0.0151636, 0.0151636, 0.0151636, 0.0151636", \
            "0.0471368, 0.0471368, 0.0471368, 0.0471368, 0.0471368, 0.0471368, 0.0471368", \
            "0.0837885, 0.0837885, 0.0837885, 0.0837885, 0.0837885, 0.0837885, 0.0837885", \
            "0.160174, 0.160174, 0.160174, 0.160174, 0.160174, 0.160174, 0.160174", \
            "0.31476, 0.31476, 0.31476, 0.31476, 0.31476, 0.31476, 0.31476", \
            "0.624355, 0.624355, 0.624355, 0.624355, 0.624355, 0.624355, 0.624355", \
            "1.24398, 1.24398, 1.24398, 1.24398, 1.24398, 1.24398, 1.24398" \
          );
        }
        cell_fall (delay_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0155169, 0.0155169, 0.0155169, 0.0155169, 0.0155169, 0.0155169, 0.0155169", \
            "0.0355709, 0.0355709, 0.0355709, 0.0355709, 0.0355709, 0.0355709, 0.0355709", \
            "0.0257132, 0.0257132, 0.0257132, 0.0257132, 0.0257132, 0.0257132, 0.0257132", \
            "0.026385, 0.026385, 0.026385, 0.026385, 0.026385, 0.026385, 0.026385", \
            "0.030794, 0.030794, 0.030794, 0.030794, 0.030794, 0.030794, 0.030794", \
            "0.0404943, 0.0404943, 0.0404943, 0.0404943, 0.0404943, 0.0404943, 0.0404943", \
            "0.060386, 0.060386, 0.060386, 0.060386, 0.060386, 0.060386, 0.060386" \
          );
        }
        fall_transition (delay_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "1.53001e-05, 1.53001e-05, 1.53001e-05, 1.53001e-05, 1.53001e-05, 1.53001e-05, 1.53001e-05", \
            "0.058176, 0.058176, 0.058176, 0.058176, 0.058176, 0.058176, 0.058176", \
            "0.0842223, 0.0842223, 0.0842223, 0.0842223, 0.0842223, 0.0842223, 0.0842223", \
            "0.160816, 0.160816, 0.160816, 0.160816, 0.160816, 0.160816, 0.160816", \
            "0.320699, 0.320699, 0.320699, 0.320699, 0.320699, 0.320699, 0.320699", \
            "0.643369, 0.643369, 0.643369, 0.643369, 0.643369, 0.643369, 0.643369", \
            "1.29047, 1.29047, 1.29047, 1.29047, 1.29047, 1.29047, 1.29047" \
          );
        }
      }
      internal_power () {
        related_pin : "A";
        rise_power (energy_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.00435128, 0.0043616, 0.00436673, 0.004373, 0.00438045, 0.00438859, 0.00439685", \
            "0.00432167, 0.004327, 0.00433013, 0.00433458, 0.00434051, 0.00434775, 0.00435583", \
            "0.00431827, 0.00432189, 0.00432415, 0.00432748, 0.00433224, 0.00433842, 0.00434571", \
            "0.00431633, 0.00431872, 0.00432034, 0.00432273, 0.0043264, 0.00433154, 0.00433767", \
            "0.00431517, 0.00431682, 0.00431802, 0.00431985, 0.00432257, 0.00432657, 0.00433189", \
            "0.00431447, 0.00431577, 0.00431668, 0.00431811, 0.00432029, 0.0043235, 0.00432798", \
            "0.00431427, 0.00431535, 0.004316, 0.00431706, 0.00431874, 0.00432126, 0.00432489" \
          );
        }
        fall_power (energy_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "-0.000646123, -0.000649337, -0.000650872, -0.000652856, -0.000655365, -0.000658249, -0.000661572", \
            "-0.000709212, -0.00071039, -0.000710855, -0.000711374, -0.000712056, -0.000713039, -0.000714435", \
            "-0.000723403, -0.000725453, -0.000725982, -0.000726491, -0.000727023, -0.000727667, -0.000728652", \
            "-0.000735355, -0.000738518, -0.000738989, -0.0007396, -0.000740233, -0.000740833, -0.000741353", \
            "-0.000746281, -0.000749656, -0.000750315, -0.000750882, -0.000751513, -0.000751981, -0.000752504", \
            "-0.000756803, -0.000758525, -0.000759592, -0.000760335, -0.000760863, -0.000761324, -0.000761817", \
            "-0.000766333, -0.000766634, -0.000767451, -0.000768529, -0.000769447, -0.000770153, -0.000770754" \
          );
        }
      }
      internal_power () {
        related_pin : "B";
        rise_power (energy_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.00432826, 0.00439477, 0.00440256, 0.0044105, 0.00441892, 0.00442762, 0.00443618", \
            "0.0044009, 0.00442981, 0.00443632, 0.00444271, 0.00444978, 0.00445757, 0.00446587", \
            "0.00444285, 0.00444752, 0.00445096, 0.00445496, 0.00446024, 0.00446656, 0.00447393", \
            "0.00450065, 0.00447369, 0.00447196, 0.00447156, 0.00447343, 0.00447728, 0.00448284", \
            "0.00456028, 0.00450981, 0.00450132, 0.00449502, 0.00449161, 0.00449125, 0.0044937", \
            "0.00461424, 0.00455422, 0.00454052, 0.00452789, 0.00451772, 0.00451109, 0.00450837", \
            "0.00466327, 0.00460082, 0.0045844, 0.00456799, 0.00455257, 0.00453953, 0.00453017" \
          );
        }
        fall_power (energy_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.000316669, 0.000362969, 0.000363637, 0.00036333, 0.000361569, 0.000359571, 0.000356706", \
            "0.000384299, 0.000392536, 0.000393556, 0.000393894, 0.000393619, 0.000393011, 0.000391856", \
            "0.000402282, 0.000401439, 0.000401425, 0.00040117, 0.000400778, 0.000400268, 0.000399304", \
            "0.00041943, 0.000411553, 0.00041022, 0.000409019, 0.000407941, 0.000406949, 0.00040588", \
            "0.00043523, 0.000423135, 0.000420466, 0.000418038, 0.000415863, 0.000414024, 0.000412432", \
            "0.000449033, 0.000435675, 0.00043216, 0.000428609, 0.000425195, 0.000422225, 0.000419644", \
            "0.000461349, 0.000447921, 0.000443999, 0.000439919, 0.000435812, 0.000431889, 0.000428305" \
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
