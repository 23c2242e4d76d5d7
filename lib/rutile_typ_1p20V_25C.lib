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
      capacitance : 0.00219744;
      rise_capacitance : 0.00229047;
      rise_capacitance_range (0.00216921, 0.00241174);
      fall_capacitance : 0.00210441;
      fall_capacitance_range (0.00210118, 0.00210765);
    }
    pin (B) {
      direction : input;
      max_transition : 2.5074;
      capacitance : 0.00196257;
      rise_capacitance : 0.00217055;
      rise_capacitance_range (0.00171958, 0.00262152);
      fall_capacitance : 0.00175459;
      fall_capacitance_range (0.00170887, 0.00180031);
    }
    pin (Y) {
      direction : output;
      function : "!A";
      min_capacitance : 0.001;
      max_capacitance : 0.3;
      three_state : "(A&!B)|(!A&B)";
      capacitance : 0.00243814;
      rise_capacitance : 0.00247165;
      rise_capacitance_range (0.00239543, 0.00254787);
      fall_capacitance : 0.00240462;
      fall_capacitance_range (0.00239297, 0.00241627);
      timing () {
        related_pin : "A";
        timing_sense : non_unate;
        timing_type : three_state_enable;
        cell_rise (delay_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0321925, 0.175722, 0.275664, 0.440934, 0.717653, 1.17883, 1.94742", \
            "0.0550753, 0.202166, 0.302132, 0.467386, 0.744094, 1.20522, 1.97379", \
            "0.067602, 0.226926, 0.326982, 0.492359, 0.769162, 1.23029, 1.99883", \
            "0.0797191, 0.275811, 0.376269, 0.541857, 0.818785, 1.28013, 2.04872", \
            "0.0794272, 0.354888, 0.471397, 0.640043, 0.917645, 1.37909, 2.14779", \
            "0.0352895, 0.454928, 0.611171, 0.818906, 1.11202, 1.57496, 2.34444", \
            "-0.127699, 0.546671, 0.777036, 1.06497, 1.44287, 1.96082, 2.73635" \
          );
        }
        rise_transition (delay_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0249687, 0.225376, 0.364881, 0.595608, 0.981876, 1.62563, 2.69846", \
            "0.033516, 0.225379, 0.364834, 0.595496, 0.981789, 1.62555, 2.69845", \
            "0.0448555, 0.226427, 0.364951, 0.595607, 0.981843, 1.62557, 2.69828", \
            "0.0664565, 0.24057, 0.369965, 0.595786, 0.982028, 1.62574, 2.69826", \
            "0.105961, 0.294939, 0.406703, 0.612555, 0.984157, 1.62582, 2.69835", \
            "0.177045, 0.405206, 0.519209, 0.699928, 1.03206, 1.63611, 2.69835", \
            "0.302742, 0.603607, 0.73385, 0.926742, 1.23136, 1.76121, 2.74154" \
          );
        }
        cell_fall (delay_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0250002, 0.118791, 0.184102, 0.292095, 0.472901, 0.774233, 1.27644", \
            "0.0486257, 0.148376, 0.213727, 0.321749, 0.502556, 0.803863, 1.30606", \
            "0.0618186, 0.176902, 0.242353, 0.350502, 0.531381, 0.832694, 1.33484", \
            "0.0758196, 0.231018, 0.299331, 0.407753, 0.588854, 0.890411, 1.39253", \
            "0.0800596, 0.312544, 0.401321, 0.521391, 0.703438, 1.00516, 1.50747", \
            "0.0460644, 0.41863, 0.546744, 0.708365, 0.924354, 1.23263, 1.73598", \
            "-0.0959571, 0.525808, 0.726335, 0.967344, 1.26754, 1.65675, 2.19104" \
          );
        }
        fall_transition (delay_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.015405, 0.140428, 0.227486, 0.371414, 0.612448, 1.01412, 1.68339", \
            "0.0249457, 0.140524, 0.227562, 0.371476, 0.612449, 1.01399, 1.68345", \
            "0.0358161, 0.14431, 0.228014, 0.371509, 0.612572, 1.01407, 1.6834", \
            "0.0566842, 0.164446, 0.239409, 0.373981, 0.612686, 1.01437, 1.68352", \
            "0.0948255, 0.222718, 0.288482, 0.404595, 0.623495, 1.01481, 1.68342", \
            "0.164922, 0.330051, 0.403378, 0.513287, 0.696687, 1.04668, 1.68589", \
            "0.29081, 0.52474, 0.613354, 0.737681, 0.924226, 1.22221, 1.7799" \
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
            "0.0371157, 0.181862, 0.281873, 0.447186, 0.723922, 1.18511, 1.95372", \
            "0.0645604, 0.211086, 0.311037, 0.476327, 0.753027, 1.21418, 1.98274", \
            "0.0797502, 0.240002, 0.339863, 0.505056, 0.781736, 1.24285, 2.01136", \
            "0.0945573, 0.298149, 0.397815, 0.56279, 0.839361, 1.3004, 2.06882", \
            "0.0966038, 0.395706, 0.513393, 0.678843, 0.955097, 1.41577, 2.18394", \
            "0.0544085, 0.509394, 0.681272, 0.898691, 1.18643, 1.64663, 2.41434", \
            "-0.106931, 0.603097, 0.862537, 1.18509, 1.59217, 2.10966, 2.8768" \
          );
        }
        rise_transition (delay_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0252102, 0.225406, 0.364912, 0.595618, 0.981869, 1.62565, 2.69856", \
            "0.0340117, 0.225386, 0.36485, 0.595528, 0.981709, 1.62551, 2.69835", \
            "0.0459649, 0.225658, 0.364928, 0.595547, 0.981797, 1.62555, 2.69834", \
            "0.0668662, 0.242583, 0.369188, 0.595804, 0.982025, 1.62567, 2.69826", \
            "0.103617, 0.31251, 0.416258, 0.614338, 0.98285, 1.62579, 2.69835", \
            "0.166661, 0.455342, 0.568933, 0.732052, 1.04268, 1.63378, 2.69833", \
            "0.27659, 0.693886, 0.843721, 1.0405, 1.31624, 1.80188, 2.74448" \
          );
        }
        cell_fall (delay_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0274681, 0.121997, 0.187337, 0.295334, 0.476161, 0.777508, 1.27972", \
            "0.0540861, 0.153601, 0.218797, 0.326698, 0.507499, 0.80882, 1.31103", \
            "0.068546, 0.184922, 0.250008, 0.357835, 0.53848, 0.83973, 1.34197", \
            "0.0835514, 0.24603, 0.312875, 0.420467, 0.600891, 0.90174, 1.40385", \
            "0.0884793, 0.334423, 0.427415, 0.546419, 0.726282, 1.02691, 1.52862", \
            "0.0546869, 0.441295, 0.580593, 0.754196, 0.974913, 1.27809, 1.77905", \
            "-0.086706, 0.536405, 0.753736, 1.01833, 1.34626, 1.75459, 2.28174" \
          );
        }
        fall_transition (delay_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0155279, 0.140448, 0.227512, 0.371457, 0.612467, 1.01415, 1.68358", \
            "0.0255567, 0.14055, 0.227561, 0.371436, 0.612469, 1.01409, 1.68357", \
            "0.0363208, 0.144382, 0.227735, 0.371489, 0.612591, 1.01416, 1.68337", \
            "0.0554824, 0.169584, 0.24115, 0.37376, 0.61274, 1.01452, 1.68337", \
            "0.0897991, 0.242406, 0.303157, 0.412072, 0.624158, 1.01481, 1.68352", \
            "0.149994, 0.37083, 0.449368, 0.555218, 0.720032, 1.05288, 1.68471", \
            "0.256711, 0.588786, 0.696801, 0.835165, 1.01991, 1.2859, 1.80509" \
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
            "0.0158771, 0.0158771, 0.0158771, 0.0158771, 0.0158771, 0.0158771, 0.0158771", \
            "0.00124205, 0.00124205, 0.00124205, 0.00124205, 0.00124205, 0.00124205, 0.00124205", \
            "-0.00318444, -0.00318444, -0.00318444, -0.00318444, -0.00318444, -0.00318444, -0.00318444", \
            "-0.0117701, -0.0117701, -0.0117701, -0.0117701, -0.0117701, -0.0117701, -0.0117701", \
            "-0.0288107, -0.0288107, -0.0288107, -0.0288107, -0.0288107, -0.0288107, -0.0288107", \
            "-0.0627683, -0.0627683, -0.0627683, -0.0627683, -0.0627683, -0.0627683, -0.0627683", \
            "-0.130734, -0.130734, -0.130734, -0.130734, -0.130734, -0.130734, -0.130734" \
          );
        }
        rise_transition (delay_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0198676, 0.0198676, 0.0198676, 0.0198676, 0.0198676, 0.0198676, 0.0198676", \
            "0.0470205, 0.0470205, 0.0470205, 0.0470205, 0.0470205, 0.0470205, 0.0470205", \
            "0.0840553, 0.0840553, 0.0840553, 0.0840553, 0.0840553, 0.0840553, 0.0840553", \
            "0.158727, 0.158727, 0.158727, 0.158727, 0.158727, 0.158727, 0.158727", \
            "0.308527, 0.308527, 0.308527, 0.308527, 0.308527, 0.308527, 0.308527", \
            "0.607907, 0.607907, 0.607907, 0.607907, 0.607907, 0.607907, 0.607907", \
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
            "0.0155054, 0.0155054, 0.0155054, 0.0155054, 0.0155054, 0.0155054, 0.0155054", \
            "0.00607734, 0.00607734, 0.00607734, 0.00607734, 0.00607734, 0.00607734, 0.00607734", \
            "-0.000347575, -0.000347575, -0.000347575, -0.000347575, -0.000347575, -0.000347575, -0.000347575", \
            "-0.0116909, -0.0116909, -0.0116909, -0.0116909, -0.0116909, -0.0116909, -0.0116909", \
            "-0.0338052, -0.0338052, -0.0338052, -0.0338052, -0.0338052, -0.0338052, -0.0338052", \
            "-0.0777712, -0.0777712, -0.0777712, -0.0777712, -0.0777712, -0.0777712, -0.0777712", \
            "-0.165603, -0.165603, -0.165603, -0.165603, -0.165603, -0.165603, -0.165603" \
          );
        }
        rise_transition (delay_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0153496, 0.0153496, 0.0153496, 0.0153496, 0.0153496, 0.0153496, 0.0153496", \
            "0.0470261, 0.0470261, 0.0470261, 0.0470261, 0.0470261, 0.0470261, 0.0470261", \
            "0.0837646, 0.0837646, 0.0837646, 0.0837646, 0.0837646, 0.0837646, 0.0837646", \
            "0.160184, 0.160184, 0.160184, 0.160184, 0.160184, 0.160184, 0.160184", \
            "0.31479, 0.31479, 0.31479, 0.31479, 0.31479, 0.31479, 0.31479", \
            "0.624392, 0.624392, 0.624392, 0.624392, 0.624392, 0.624392, 0.624392", \
            "1.24403, 1.24403, 1.24403, 1.24403, 1.24403, 1.24403, 1.24403" \
          );
        }
        cell_fall (delay_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0155148, 0.0155148, 0.0155148, 0.0155148, 0.0155148, 0.0155148, 0.0155148", \
            "0.0337883, 0.0337883, 0.0337883, 0.0337883, 0.0337883, 0.0337883, 0.0337883", \
            "0.0251619, 0.0251619, 0.0251619, 0.0251619, 0.0251619, 0.0251619, 0.0251619", \
            "0.0259805, 0.0259805, 0.0259805, 0.0259805, 0.0259805, 0.0259805, 0.0259805", \
            "0.0303989, 0.0303989, 0.0303989, 0.0303989, 0.0303989, 0.0303989, 0.0303989", \
            "0.0401532, 0.0401532, 0.0401532, 0.0401532, 0.0401532, 0.0401532, 0.0401532", \
            "0.0600692, 0.0600692, 0.0600692, 0.0600692, 0.0600692, 0.0600692, 0.0600692" \
          );
        }
        fall_transition (delay_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "1.36616e-05, 1.36616e-05, 1.36616e-05, 1.36616e-05, 1.36616e-05, 1.36616e-05, 1.36616e-05", \
            "0.0567265, 0.0567265, 0.0567265, 0.0567265, 0.0567265, 0.0567265, 0.0567265", \
            "0.0840624, 0.0840624, 0.0840624, 0.0840624, 0.0840624, 0.0840624, 0.0840624", \
            "0.160864, 0.160864, 0.160864, 0.160864, 0.160864, 0.160864, 0.160864", \
            "0.320789, 0.320789, 0.320789, 0.320789, 0.320789, 0.320789, 0.320789", \
            "0.643528, 0.643528, 0.643528, 0.643528, 0.643528, 0.643528, 0.643528", \
            "1.29065, 1.29065, 1.29065, 1.29065, 1.29065, 1.29065, 1.29065" \
          );
        }
      }
      internal_power () {
        related_pin : "A";
        rise_power (energy_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.00432685, 0.00433717, 0.0043423, 0.00434856, 0.00435601, 0.00436415, 0.00437242", \
            "0.00429724, 0.00430256, 0.0043057, 0.00431014, 0.00431608, 0.00432331, 0.00433139", \
            "0.00429383, 0.00429745, 0.00429971, 0.00430304, 0.00430778, 0.00431398, 0.00432131", \
            "0.0042919, 0.00429428, 0.0042959, 0.00429829, 0.00430196, 0.00430685, 0.00431324", \
            "0.00429074, 0.00429239, 0.00429359, 0.00429541, 0.00429813, 0.00430213, 0.00430745", \
            "0.00429004, 0.00429134, 0.00429225, 0.00429367, 0.00429585, 0.00429907, 0.00430355", \
            "0.00428984, 0.00429091, 0.00429156, 0.00429262, 0.0042943, 0.00429682, 0.00430045" \
          );
        }
        fall_power (energy_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "-0.000642635, -0.000645845, -0.000647378, -0.000649362, -0.000651872, -0.000654757, -0.000658081", \
            "-0.000705715, -0.000706914, -0.000707381, -0.000707899, -0.000708582, -0.000709563, -0.000710961", \
            "-0.000719866, -0.000721976, -0.000722506, -0.000723019, -0.000723551, -0.000724197, -0.000725156", \
            "-0.000731736, -0.000735029, -0.000735509, -0.000736125, -0.000736763, -0.000737367, -0.000737886", \
            "-0.000742594, -0.000746134, -0.000746814, -0.000747396, -0.000748036, -0.00074851, -0.000749037", \
            "-0.000753107, -0.000754931, -0.000756043, -0.000756819, -0.000757369, -0.000757843, -0.000758345", \
            "-0.000762639, -0.000762957, -0.000763816, -0.000764947, -0.00076591, -0.000766648, -0.000767267" \
          );
        }
      }
      internal_power () {
        related_pin : "B";
        rise_power (energy_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.00427586, 0.00434137, 0.00434906, 0.00435697, 0.00436538, 0.00437407, 0.00438262", \
            "0.00434783, 0.0043764, 0.00438283, 0.00438918, 0.00439625, 0.00440401, 0.0044123", \
            "0.00438988, 0.00439413, 0.0043975, 0.00440146, 0.00440671, 0.00441302, 0.00442036", \
            "0.00444762, 0.00442028, 0.0044185, 0.00441806, 0.0044199, 0.00442374, 0.00442928", \
            "0.00450703, 0.00445639, 0.00444785, 0.00444152, 0.00443808, 0.00443771, 0.00444015", \
            "0.004561, 0.00450077, 0.00448703, 0.00447438, 0.00446422, 0.00445755, 0.00445482", \
            "0.00460995, 0.00454734, 0.0045309, 0.00451447, 0.00449904, 0.00448598, 0.00447662" \
          );
        }
        fall_power (energy_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.000324576, 0.000369834, 0.000370477, 0.000370147, 0.000368371, 0.000366364, 0.000363491", \
            "0.000391338, 0.000399375, 0.00040037, 0.000400691, 0.000400404, 0.000399792, 0.00039863", \
            "0.000409223, 0.000408261, 0.000408229, 0.000407959, 0.000407561, 0.000407039, 0.000406075", \
            "0.000426296, 0.000418353, 0.000417009, 0.000415798, 0.000414714, 0.000413717, 0.000412645", \
            "0.000442053, 0.000429908, 0.000427237, 0.000424807, 0.000422628, 0.000420786, 0.000419192", \
            "0.000455809, 0.00044243, 0.000438928, 0.000435366, 0.000431947, 0.000428979, 0.000426398", \
            "0.000468093, 0.000454653, 0.000450733, 0.000446657, 0.000442553, 0.000438633, 0.000435051" \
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
