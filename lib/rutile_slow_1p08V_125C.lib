/* rutile_slow_1p08V_125C: written by rutile char from the netlists of signoff extract at ss, 1.08 V, 125 C. Do not edit. */

library (rutile_slow_1p08V_125C) {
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
  nom_temperature : 125;
  nom_voltage : 1.08;
  operating_conditions (rutile_slow_1p08V_125C) {
    process : 1;
    temperature : 125;
    voltage : 1.08;
  }
  default_operating_conditions : rutile_slow_1p08V_125C;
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
    cell_leakage_power : 821.761;
    leakage_power () {
      value : 526.71;
      when : "!A&!B&!C";
    }
    leakage_power () {
      value : 689.514;
      when : "!A&!B&C";
    }
    leakage_power () {
      value : 690.518;
      when : "!A&B&!C";
    }
    leakage_power () {
      value : 1119.98;
      when : "!A&B&C";
    }
    leakage_power () {
      value : 674.572;
      when : "A&!B&!C";
    }
    leakage_power () {
      value : 989.952;
      when : "A&!B&C";
    }
    leakage_power () {
      value : 1256.9;
      when : "A&B&!C";
    }
    leakage_power () {
      value : 625.939;
      when : "A&B&C";
    }
    pin (A) {
      direction : input;
      max_transition : 2.5074;
      capacitance : 0.00454765;
      rise_capacitance : 0.00456112;
      rise_capacitance_range (0.00391145, 0.00526755);
      fall_capacitance : 0.00453417;
      fall_capacitance_range (0.00393162, 0.00513586);
    }
    pin (B) {
      direction : input;
      max_transition : 2.5074;
      capacitance : 0.00456032;
      rise_capacitance : 0.00459769;
      rise_capacitance_range (0.00423934, 0.00493551);
      fall_capacitance : 0.00452295;
      fall_capacitance_range (0.00422916, 0.0048157);
    }
    pin (C) {
      direction : input;
      max_transition : 2.5074;
      capacitance : 0.00220785;
      rise_capacitance : 0.0021893;
      rise_capacitance_range (0.00163971, 0.00267093);
      fall_capacitance : 0.00222641;
      fall_capacitance_range (0.00177646, 0.0026712);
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
            "0.112625, 0.229953, 0.305985, 0.430923, 0.639526, 0.986723, 1.56501", \
            "0.141973, 0.25899, 0.334991, 0.459983, 0.668573, 1.01575, 1.59405", \
            "0.172875, 0.289625, 0.365721, 0.490726, 0.699402, 1.04662, 1.6249", \
            "0.22525, 0.343924, 0.41998, 0.544983, 0.753687, 1.10091, 1.67919", \
            "0.298875, 0.421892, 0.498415, 0.62375, 0.832489, 1.17975, 1.75792", \
            "0.396036, 0.530021, 0.605996, 0.731232, 0.940759, 1.28827, 1.86638", \
            "0.520587, 0.677698, 0.753735, 0.878706, 1.08759, 1.43518, 2.01446" \
          );
        }
        rise_transition (delay_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0315846, 0.179779, 0.286997, 0.464706, 0.762485, 1.25892, 2.08631", \
            "0.0318293, 0.179769, 0.286943, 0.464695, 0.762464, 1.2589, 2.08623", \
            "0.0326193, 0.179911, 0.287043, 0.464728, 0.762525, 1.25884, 2.08626", \
            "0.0373577, 0.181091, 0.287496, 0.464958, 0.762517, 1.25905, 2.08618", \
            "0.0470445, 0.186644, 0.290599, 0.467381, 0.763609, 1.2594, 2.08623", \
            "0.0645775, 0.195142, 0.297136, 0.470724, 0.766726, 1.26131, 2.08693", \
            "0.0897724, 0.21835, 0.311671, 0.47829, 0.770566, 1.26479, 2.09024" \
          );
        }
        cell_fall (delay_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.14425, 0.247951, 0.308621, 0.407307, 0.571455, 0.844223, 1.29822", \
            "0.16965, 0.273124, 0.333747, 0.432337, 0.596414, 0.869097, 1.32305", \
            "0.19881, 0.302263, 0.362871, 0.461502, 0.62558, 0.898301, 1.35222", \
            "0.253146, 0.35864, 0.41933, 0.518007, 0.682125, 0.954814, 1.40869", \
            "0.329362, 0.441182, 0.502925, 0.602442, 0.766525, 1.03916, 1.49288", \
            "0.428229, 0.552053, 0.61382, 0.713155, 0.878336, 1.15248, 1.60611", \
            "0.553252, 0.69897, 0.762826, 0.862118, 1.02667, 1.30021, 1.7555" \
          );
        }
        fall_transition (delay_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.035639, 0.142737, 0.21908, 0.348921, 0.567829, 0.933243, 1.54243", \
            "0.0357525, 0.142906, 0.218969, 0.348753, 0.567697, 0.933054, 1.5423", \
            "0.0361, 0.143218, 0.219055, 0.348812, 0.567749, 0.933019, 1.54219", \
            "0.0407584, 0.146149, 0.220724, 0.349372, 0.567785, 0.933362, 1.54205", \
            "0.049153, 0.15535, 0.228724, 0.354686, 0.57037, 0.933518, 1.54216", \
            "0.06619, 0.168411, 0.238382, 0.362527, 0.576197, 0.938063, 1.54432", \
            "0.0909793, 0.193801, 0.260324, 0.376375, 0.583703, 0.943533, 1.54986" \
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
            "0.111062, 0.228224, 0.304229, 0.42916, 0.637781, 0.985001, 1.56332", \
            "0.142963, 0.259158, 0.33505, 0.459971, 0.668568, 1.01577, 1.59401", \
            "0.172827, 0.289037, 0.364777, 0.489466, 0.697911, 1.04514, 1.62339", \
            "0.223159, 0.341407, 0.417271, 0.541986, 0.75043, 1.09741, 1.67553", \
            "0.295916, 0.41944, 0.495446, 0.620446, 0.828878, 1.17611, 1.7543", \
            "0.396715, 0.530281, 0.60639, 0.731718, 0.94032, 1.28767, 1.86574", \
            "0.53007, 0.685579, 0.762388, 0.887597, 1.09641, 1.44357, 2.02206" \
          );
        }
        rise_transition (delay_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0303668, 0.179723, 0.286938, 0.464673, 0.762461, 1.25885, 2.08628", \
            "0.0306914, 0.179746, 0.286932, 0.464634, 0.762438, 1.25887, 2.08626", \
            "0.0309559, 0.179941, 0.287026, 0.46473, 0.762525, 1.25891, 2.08619", \
            "0.034918, 0.180915, 0.287588, 0.465122, 0.762686, 1.25886, 2.08622", \
            "0.0432868, 0.183796, 0.288969, 0.466398, 0.763603, 1.25946, 2.0863", \
            "0.0598797, 0.189299, 0.292736, 0.469201, 0.76512, 1.26049, 2.08679", \
            "0.0843782, 0.207365, 0.303589, 0.473801, 0.768216, 1.26292, 2.08853" \
          );
        }
        cell_fall (delay_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.13984, 0.24358, 0.304292, 0.403053, 0.567248, 0.840106, 1.2942", \
            "0.167785, 0.271535, 0.332218, 0.430913, 0.595111, 0.86796, 1.32201", \
            "0.194204, 0.297919, 0.358637, 0.457348, 0.62155, 0.894406, 1.34849", \
            "0.241227, 0.347415, 0.40813, 0.506782, 0.670951, 0.943765, 1.39772", \
            "0.3096, 0.422097, 0.483606, 0.582868, 0.747132, 1.01994, 1.47393", \
            "0.401992, 0.525753, 0.587973, 0.687327, 0.852016, 1.12528, 1.57908", \
            "0.522309, 0.666858, 0.73186, 0.832076, 0.996734, 1.26988, 1.7242" \
          );
        }
        fall_transition (delay_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0335784, 0.141672, 0.218974, 0.348831, 0.56773, 0.933146, 1.54237", \
            "0.0338759, 0.141708, 0.218939, 0.348776, 0.567635, 0.933057, 1.54214", \
            "0.0339924, 0.141758, 0.219096, 0.348894, 0.567739, 0.933074, 1.54218", \
            "0.037587, 0.143348, 0.219977, 0.349453, 0.568012, 0.93336, 1.54202", \
            "0.0455999, 0.148303, 0.22317, 0.3518, 0.569965, 0.934007, 1.54234", \
            "0.0617672, 0.159346, 0.230318, 0.356605, 0.57203, 0.936221, 1.54353", \
            "0.0858985, 0.181891, 0.247388, 0.366159, 0.577738, 0.939781, 1.5467" \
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
            "0.0990489, 0.215897, 0.291417, 0.415882, 0.624028, 0.970946, 1.54898", \
            "0.129595, 0.246061, 0.321711, 0.446256, 0.654556, 1.00148, 1.57957", \
            "0.160285, 0.276318, 0.352131, 0.47691, 0.685353, 1.03234, 1.61041", \
            "0.208677, 0.32697, 0.402706, 0.527509, 0.735956, 1.08295, 1.66102", \
            "0.275647, 0.399734, 0.475778, 0.600656, 0.808856, 1.15556, 1.73341", \
            "0.362771, 0.501492, 0.577217, 0.701909, 0.910467, 1.25744, 1.83505", \
            "0.472267, 0.641235, 0.718952, 0.843378, 1.0514, 1.39811, 1.97642" \
          );
        }
        rise_transition (delay_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0332735, 0.178941, 0.286058, 0.463836, 0.761632, 1.25808, 2.08554", \
            "0.0337113, 0.179006, 0.286159, 0.463911, 0.761724, 1.25814, 2.08541", \
            "0.0358774, 0.179304, 0.286221, 0.464014, 0.761737, 1.25814, 2.08556", \
            "0.0445187, 0.181001, 0.28689, 0.46418, 0.761815, 1.25841, 2.08559", \
            "0.0602212, 0.185824, 0.289446, 0.466493, 0.763172, 1.25861, 2.08558", \
            "0.0838698, 0.194675, 0.294817, 0.46962, 0.765557, 1.26014, 2.08603", \
            "0.117491, 0.219419, 0.309034, 0.475627, 0.769117, 1.26341, 2.08883" \
          );
        }
        cell_fall (delay_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.124527, 0.227916, 0.288702, 0.387082, 0.550809, 0.823154, 1.27672", \
            "0.151983, 0.255328, 0.316152, 0.414526, 0.578256, 0.850612, 1.3042", \
            "0.181639, 0.28495, 0.345768, 0.444173, 0.607923, 0.880307, 1.3339", \
            "0.232487, 0.338244, 0.398661, 0.497128, 0.660975, 0.93337, 1.38697", \
            "0.301967, 0.414146, 0.475865, 0.575469, 0.739282, 1.01152, 1.46513", \
            "0.391514, 0.517045, 0.580504, 0.680018, 0.844797, 1.11854, 1.57178", \
            "0.505181, 0.657447, 0.725323, 0.826346, 0.990764, 1.26361, 1.71829" \
          );
        }
        fall_transition (delay_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0370421, 0.142992, 0.218909, 0.347614, 0.566442, 0.931874, 1.54105", \
            "0.0374088, 0.143128, 0.218996, 0.347716, 0.566523, 0.931962, 1.54115", \
            "0.0383304, 0.143597, 0.21924, 0.347813, 0.566656, 0.931977, 1.54098", \
            "0.0463392, 0.146109, 0.220554, 0.348396, 0.566803, 0.932174, 1.54111", \
            "0.0610257, 0.153684, 0.226476, 0.352407, 0.568757, 0.932508, 1.54116", \
            "0.0834524, 0.167359, 0.235356, 0.358792, 0.572966, 0.936216, 1.543", \
            "0.115565, 0.197331, 0.25568, 0.369879, 0.578749, 0.940345, 1.54731" \
          );
        }
      }
      internal_power () {
        related_pin : "A";
        rise_power (energy_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.00246219, 0.00279778, 0.00283223, 0.00285221, 0.00286512, 0.00287488, 0.00288419", \
            "0.00219371, 0.00250177, 0.00254742, 0.00257684, 0.00259656, 0.00260893, 0.00261968", \
            "0.00208409, 0.0023635, 0.00241562, 0.00245538, 0.00248279, 0.00250204, 0.00251652", \
            "0.00203778, 0.00227698, 0.0023342, 0.00238276, 0.00242054, 0.00244797, 0.00246847", \
            "0.0021743, 0.00234846, 0.00240618, 0.00246127, 0.00250889, 0.00254669, 0.00257494", \
            "0.00273009, 0.00280768, 0.00285782, 0.00291249, 0.00296525, 0.00301148, 0.00304851", \
            "0.00424317, 0.00417398, 0.00420493, 0.00424741, 0.00429711, 0.00434725, 0.00439248" \
          );
        }
        fall_power (energy_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.00928819, 0.00965336, 0.00970705, 0.00975296, 0.00979476, 0.00983532, 0.00987439", \
            "0.00902832, 0.00936367, 0.00942068, 0.00946762, 0.00951022, 0.00954995, 0.00958821", \
            "0.00896169, 0.00927122, 0.00933255, 0.00938398, 0.00942955, 0.00947036, 0.00950843", \
            "0.00897144, 0.00923594, 0.00930076, 0.00935836, 0.00940803, 0.0094502, 0.00948888", \
            "0.00915532, 0.00934591, 0.00941124, 0.00947157, 0.00952579, 0.00957195, 0.00961067", \
            "0.00975454, 0.00982736, 0.0098842, 0.00994228, 0.00999624, 0.0100434, 0.0100824", \
            "0.0113003, 0.011198, 0.0112347, 0.0112796, 0.0113298, 0.0113759, 0.0114155" \
          );
        }
      }
      internal_power () {
        related_pin : "B";
        rise_power (energy_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.00203781, 0.00234895, 0.00238794, 0.00241579, 0.00243674, 0.00245364, 0.00246851", \
            "0.00189966, 0.00219624, 0.00224074, 0.0022733, 0.00229715, 0.00231554, 0.00233103", \
            "0.00184112, 0.00211866, 0.00216936, 0.00220852, 0.00223777, 0.00225985, 0.00227766", \
            "0.0018051, 0.00204937, 0.00210676, 0.00215489, 0.00219267, 0.00222132, 0.0022436", \
            "0.00188334, 0.00206842, 0.00212815, 0.00218398, 0.00223207, 0.00226986, 0.00229929", \
            "0.00231596, 0.00240657, 0.00245789, 0.00251427, 0.00256869, 0.00261645, 0.00265518", \
            "0.00364554, 0.00359852, 0.00363101, 0.00367511, 0.00372615, 0.00377752, 0.00382415" \
          );
        }
        fall_power (energy_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.00998784, 0.0103535, 0.0104191, 0.0104792, 0.0105365, 0.0105918, 0.0106455", \
            "0.00987565, 0.0102211, 0.0102864, 0.0103459, 0.0104025, 0.0104571, 0.01051", \
            "0.00984037, 0.0101672, 0.0102357, 0.010298, 0.0103564, 0.0104119, 0.0104652", \
            "0.00983519, 0.0101246, 0.0101971, 0.0102639, 0.0103256, 0.0103832, 0.0104375", \
            "0.00994797, 0.0101655, 0.0102389, 0.0103094, 0.0103746, 0.0104343, 0.0104893", \
            "0.0104269, 0.0105294, 0.010593, 0.0106599, 0.0107249, 0.0107848, 0.0108388", \
            "0.0118163, 0.0117534, 0.0117948, 0.0118471, 0.0119058, 0.0119626, 0.0120151" \
          );
        }
      }
      internal_power () {
        related_pin : "C";
        rise_power (energy_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.00293074, 0.00323889, 0.00326783, 0.00328544, 0.00329641, 0.00330386, 0.00330967", \
            "0.00276176, 0.00304066, 0.00308349, 0.00311284, 0.0031317, 0.00314336, 0.00315175", \
            "0.00271413, 0.00296564, 0.00301621, 0.00305554, 0.00308322, 0.00310148, 0.00311409", \
            "0.0027681, 0.00297404, 0.0030287, 0.00307661, 0.00311401, 0.00314121, 0.00315945", \
            "0.00305679, 0.00319252, 0.0032455, 0.00329702, 0.00334246, 0.00337824, 0.00340446", \
            "0.00383439, 0.00386373, 0.00390641, 0.00395446, 0.00400245, 0.00404487, 0.00407889", \
            "0.00562459, 0.00548147, 0.00550325, 0.00553812, 0.00558083, 0.00562478, 0.00566467" \
          );
        }
        fall_power (energy_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.00737429, 0.00769178, 0.00772837, 0.00775553, 0.00777702, 0.00779474, 0.00780968", \
            "0.00719296, 0.0074876, 0.00753162, 0.00756479, 0.00759024, 0.00761036, 0.00762693", \
            "0.00716396, 0.00743566, 0.00748773, 0.00752813, 0.00755902, 0.00758319, 0.0076027", \
            "0.00724081, 0.00746437, 0.00752262, 0.00757132, 0.00760974, 0.00763946, 0.00766212", \
            "0.0075436, 0.00768486, 0.0077409, 0.00779514, 0.0078413, 0.00787816, 0.00790605", \
            "0.00830925, 0.0083239, 0.00837198, 0.00842268, 0.00847236, 0.00851393, 0.0085467", \
            "0.0100607, 0.00987814, 0.00990297, 0.00994168, 0.00998605, 0.0100283, 0.0100648" \
          );
        }
      }
    }
  }
  cell (rut_gg_1) {
    area : 5.4432;
    cell_leakage_power : 125.709;
    leakage_power () {
      value : 39.6888;
      when : "!A&!B";
    }
    leakage_power () {
      value : 114.123;
      when : "!A&B";
    }
    leakage_power () {
      value : 126.165;
      when : "A&!B";
    }
    leakage_power () {
      value : 222.86;
      when : "A&B";
    }
    pin (A) {
      direction : input;
      max_transition : 2.5074;
      capacitance : 0.00210979;
      rise_capacitance : 0.00220047;
      rise_capacitance_range (0.00208122, 0.00231973);
      fall_capacitance : 0.00201911;
      fall_capacitance_range (0.002015, 0.00202322);
    }
    pin (B) {
      direction : input;
      max_transition : 2.5074;
      capacitance : 0.00200221;
      rise_capacitance : 0.00227998;
      rise_capacitance_range (0.00169137, 0.00286859);
      fall_capacitance : 0.00172444;
      fall_capacitance_range (0.00167773, 0.00177116);
    }
    pin (Y) {
      direction : output;
      function : "!A";
      min_capacitance : 0.001;
      max_capacitance : 0.3;
      three_state : "(A&!B)|(!A&B)";
      capacitance : 0.00256693;
      rise_capacitance : 0.00259529;
      rise_capacitance_range (0.00251892, 0.00267165);
      fall_capacitance : 0.00253858;
      fall_capacitance_range (0.00251733, 0.00255983);
      timing () {
        related_pin : "A";
        timing_sense : non_unate;
        timing_type : three_state_enable;
        cell_rise (delay_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.047762, 0.273873, 0.431304, 0.691618, 1.12744, 1.85374, 3.06415", \
            "0.0777577, 0.304142, 0.461488, 0.721732, 1.15751, 1.88375, 3.09409", \
            "0.0986908, 0.331538, 0.488982, 0.749303, 1.18509, 1.91136, 3.12166", \
            "0.12662, 0.385653, 0.543234, 0.803658, 1.23967, 1.96614, 3.17647", \
            "0.154555, 0.491193, 0.650926, 0.911737, 1.34785, 2.07427, 3.28463", \
            "0.158742, 0.653312, 0.850727, 1.12525, 1.56251, 2.28956, 3.50033", \
            "0.075745, 0.8605, 1.13779, 1.496, 1.98628, 2.71851, 3.93117" \
          );
        }
        rise_transition (delay_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.040628, 0.351714, 0.568209, 0.926219, 1.52557, 2.52446, 4.18921", \
            "0.0446663, 0.351512, 0.567963, 0.925962, 1.52534, 2.52424, 4.18907", \
            "0.0564016, 0.351582, 0.568031, 0.925928, 1.52529, 2.52424, 4.189", \
            "0.0795919, 0.355323, 0.568241, 0.926084, 1.52539, 2.52423, 4.1889", \
            "0.123527, 0.389117, 0.583523, 0.927803, 1.52576, 2.52421, 4.18886", \
            "0.205194, 0.501565, 0.669044, 0.974217, 1.53507, 2.5243, 4.1887", \
            "0.354133, 0.722173, 0.899309, 1.17456, 1.65932, 2.56643, 4.18891" \
          );
        }
        cell_fall (delay_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0370579, 0.193079, 0.301698, 0.481306, 0.782, 1.28308, 2.11817", \
            "0.0679438, 0.225389, 0.333975, 0.513532, 0.814183, 1.31522, 2.15025", \
            "0.0893796, 0.256087, 0.364747, 0.544431, 0.84513, 1.34621, 2.18124", \
            "0.118423, 0.317149, 0.425974, 0.605734, 0.90661, 1.40786, 2.24285", \
            "0.149753, 0.430321, 0.547755, 0.728047, 1.02908, 1.53028, 2.36532", \
            "0.163128, 0.598541, 0.757307, 0.967507, 1.27264, 1.77467, 2.61021", \
            "0.101746, 0.819189, 1.05736, 1.35167, 1.73493, 2.26118, 3.099" \
          );
        }
        fall_transition (delay_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0266268, 0.233, 0.376623, 0.614077, 1.01171, 1.67433, 2.77855", \
            "0.0326899, 0.232893, 0.376493, 0.613928, 1.01156, 1.67418, 2.77848", \
            "0.0445958, 0.233032, 0.376563, 0.614027, 1.01156, 1.67422, 2.77838", \
            "0.0673918, 0.241921, 0.378091, 0.614262, 1.01177, 1.67429, 2.77833", \
            "0.110357, 0.287799, 0.404419, 0.621999, 1.01233, 1.67432, 2.77831", \
            "0.190063, 0.405217, 0.511275, 0.69116, 1.03958, 1.67562, 2.77826", \
            "0.335822, 0.622023, 0.741913, 0.920295, 1.20898, 1.7612, 2.79208" \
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
            "0.0558695, 0.283873, 0.441388, 0.701756, 1.13761, 1.86391, 3.07433", \
            "0.0875369, 0.314706, 0.472119, 0.732424, 1.16823, 1.8945, 3.10489", \
            "0.112962, 0.345079, 0.502404, 0.762682, 1.19844, 1.92468, 3.13504", \
            "0.144793, 0.406075, 0.56327, 0.823378, 1.25898, 1.98515, 3.19541", \
            "0.175945, 0.528525, 0.685507, 0.945187, 1.38043, 2.10631, 3.31644", \
            "0.183098, 0.715925, 0.920455, 1.1893, 1.62376, 2.34908, 3.55881", \
            "0.103716, 0.935255, 1.24123, 1.62378, 2.1122, 2.83622, 4.04464" \
          );
        }
        rise_transition (delay_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0409887, 0.351756, 0.568234, 0.926214, 1.52557, 2.52445, 4.1892", \
            "0.043372, 0.351543, 0.56802, 0.925973, 1.52533, 2.52427, 4.18901", \
            "0.0579235, 0.35163, 0.56804, 0.925988, 1.52531, 2.52422, 4.18891", \
            "0.0820244, 0.354117, 0.568232, 0.925993, 1.52537, 2.52427, 4.18892", \
            "0.12483, 0.396385, 0.583911, 0.926543, 1.5255, 2.52419, 4.18884", \
            "0.199808, 0.544125, 0.695434, 0.983285, 1.53325, 2.52418, 4.18878", \
            "0.33149, 0.817734, 1.00091, 1.25046, 1.69583, 2.56927, 4.18871" \
          );
        }
        cell_fall (delay_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0414422, 0.198717, 0.307387, 0.487, 0.787698, 1.28881, 2.1239", \
            "0.0740386, 0.231308, 0.339787, 0.519291, 0.819957, 1.32107, 2.1561", \
            "0.096862, 0.263442, 0.371845, 0.551195, 0.851791, 1.35289, 2.18792", \
            "0.126786, 0.328101, 0.436249, 0.615426, 0.915688, 1.41651, 2.25143", \
            "0.157407, 0.450412, 0.565977, 0.744476, 1.04427, 1.54474, 2.37939", \
            "0.167822, 0.621514, 0.789681, 1.00248, 1.30273, 1.80229, 2.63641", \
            "0.101617, 0.826815, 1.08472, 1.40221, 1.8009, 2.31965, 3.15139" \
          );
        }
        fall_transition (delay_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0268264, 0.233018, 0.376633, 0.614106, 1.0117, 1.67432, 2.7786", \
            "0.0324423, 0.232911, 0.376474, 0.613969, 1.01157, 1.67416, 2.7785", \
            "0.0458106, 0.233063, 0.376593, 0.614012, 1.01157, 1.67414, 2.77851", \
            "0.0685917, 0.242447, 0.377647, 0.614127, 1.01173, 1.67417, 2.77846", \
            "0.109167, 0.299866, 0.410731, 0.622391, 1.01228, 1.67437, 2.77841", \
            "0.181574, 0.446972, 0.54829, 0.712513, 1.04547, 1.67507, 2.7784", \
            "0.310088, 0.701277, 0.835072, 1.0118, 1.26926, 1.78598, 2.79275" \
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
            "0.0169126, 0.0169126, 0.0169126, 0.0169126, 0.0169126, 0.0169126, 0.0169126", \
            "0.000846397, 0.000846397, 0.000846397, 0.000846397, 0.000846397, 0.000846397, 0.000846397", \
            "-0.00719146, -0.00719146, -0.00719146, -0.00719146, -0.00719146, -0.00719146, -0.00719146", \
            "-0.0225931, -0.0225931, -0.0225931, -0.0225931, -0.0225931, -0.0225931, -0.0225931", \
            "-0.0530753, -0.0530753, -0.0530753, -0.0530753, -0.0530753, -0.0530753, -0.0530753", \
            "-0.113755, -0.113755, -0.113755, -0.113755, -0.113755, -0.113755, -0.113755", \
            "-0.234888, -0.234888, -0.234888, -0.234888, -0.234888, -0.234888, -0.234888" \
          );
        }
        rise_transition (delay_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0187336, 0.0187336, 0.0187336, 0.0187336, 0.0187336, 0.0187336, 0.0187336", \
            "0.0474906, 0.0474906, 0.0474906, 0.0474906, 0.0474906, 0.0474906, 0.0474906", \
            "0.0835967, 0.0835967, 0.0835967, 0.0835967, 0.0835967, 0.0835967, 0.0835967", \
            "0.15681, 0.15681, 0.15681, 0.15681, 0.15681, 0.15681, 0.15681", \
            "0.303912, 0.303912, 0.303912, 0.303912, 0.303912, 0.303912, 0.303912", \
            "0.598041, 0.598041, 0.598041, 0.598041, 0.598041, 0.598041, 0.598041", \
            "1.18665, 1.18665, 1.18665, 1.18665, 1.18665, 1.18665, 1.18665" \
          );
        }
        cell_fall (delay_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.01984, 0.01984, 0.01984, 0.01984, 0.01984, 0.01984, 0.01984", \
            "0.0187756, 0.0187756, 0.0187756, 0.0187756, 0.0187756, 0.0187756, 0.0187756", \
            "0.0159651, 0.0159651, 0.0159651, 0.0159651, 0.0159651, 0.0159651, 0.0159651", \
            "0.0141146, 0.0141146, 0.0141146, 0.0141146, 0.0141146, 0.0141146, 0.0141146", \
            "0.0118865, 0.0118865, 0.0118865, 0.0118865, 0.0118865, 0.0118865, 0.0118865", \
            "0.00804112, 0.00804112, 0.00804112, 0.00804112, 0.00804112, 0.00804112, 0.00804112", \
            "0.000308717, 0.000308717, 0.000308717, 0.000308717, 0.000308717, 0.000308717, 0.000308717" \
          );
        }
        fall_transition (delay_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0124285, 0.0124285, 0.0124285, 0.0124285, 0.0124285, 0.0124285, 0.0124285", \
            "0.0519458, 0.0519458, 0.0519458, 0.0519458, 0.0519458, 0.0519458, 0.0519458", \
            "0.0881717, 0.0881717, 0.0881717, 0.0881717, 0.0881717, 0.0881717, 0.0881717", \
            "0.164857, 0.164857, 0.164857, 0.164857, 0.164857, 0.164857, 0.164857", \
            "0.320128, 0.320128, 0.320128, 0.320128, 0.320128, 0.320128, 0.320128", \
            "0.631, 0.631, 0.631, 0.631, 0.631, 0.631, 0.631", \
            "1.25276, 1.25276, 1.25276, 1.25276, 1.25276, 1.25276, 1.25276" \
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
            "0.0155216, 0.0155216, 0.0155216, 0.0155216, 0.0155216, 0.0155216, 0.0155216", \
            "0.0164581, 0.0164581, 0.0164581, 0.0164581, 0.0164581, 0.0164581, 0.0164581", \
            "0.000873334, 0.000873334, 0.000873334, 0.000873334, 0.000873334, 0.000873334, 0.000873334", \
            "-0.0181363, -0.0181363, -0.0181363, -0.0181363, -0.0181363, -0.0181363, -0.0181363", \
            "-0.0538374, -0.0538374, -0.0538374, -0.0538374, -0.0538374, -0.0538374, -0.0538374", \
            "-0.124303, -0.124303, -0.124303, -0.124303, -0.124303, -0.124303, -0.124303", \
            "-0.264826, -0.264826, -0.264826, -0.264826, -0.264826, -0.264826, -0.264826" \
          );
        }
        rise_transition (delay_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "2.06768e-05, 2.06768e-05, 2.06768e-05, 2.06768e-05, 2.06768e-05, 2.06768e-05, 2.06768e-05", \
            "0.0547711, 0.0547711, 0.0547711, 0.0547711, 0.0547711, 0.0547711, 0.0547711", \
            "0.0840786, 0.0840786, 0.0840786, 0.0840786, 0.0840786, 0.0840786, 0.0840786", \
            "0.157033, 0.157033, 0.157033, 0.157033, 0.157033, 0.157033, 0.157033", \
            "0.307074, 0.307074, 0.307074, 0.307074, 0.307074, 0.307074, 0.307074", \
            "0.608771, 0.608771, 0.608771, 0.608771, 0.608771, 0.608771, 0.608771", \
            "1.21308, 1.21308, 1.21308, 1.21308, 1.21308, 1.21308, 1.21308" \
          );
        }
        cell_fall (delay_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.015541, 0.015541, 0.015541, 0.015541, 0.015541, 0.015541, 0.015541", \
            "0.0805014, 0.0805014, 0.0805014, 0.0805014, 0.0805014, 0.0805014, 0.0805014", \
            "0.0412697, 0.0412697, 0.0412697, 0.0412697, 0.0412697, 0.0412697, 0.0412697", \
            "0.027463, 0.027463, 0.027463, 0.027463, 0.027463, 0.027463, 0.027463", \
            "0.0179178, 0.0179178, 0.0179178, 0.0179178, 0.0179178, 0.0179178, 0.0179178", \
            "0.00248698, 0.00248698, 0.00248698, 0.00248698, 0.00248698, 0.00248698, 0.00248698", \
            "-0.0269623, -0.0269623, -0.0269623, -0.0269623, -0.0269623, -0.0269623, -0.0269623" \
          );
        }
        fall_transition (delay_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "3.00422e-05, 3.00422e-05, 3.00422e-05, 3.00422e-05, 3.00422e-05, 3.00422e-05, 3.00422e-05", \
            "0.0988402, 0.0988402, 0.0988402, 0.0988402, 0.0988402, 0.0988402, 0.0988402", \
            "0.0972346, 0.0972346, 0.0972346, 0.0972346, 0.0972346, 0.0972346, 0.0972346", \
            "0.163769, 0.163769, 0.163769, 0.163769, 0.163769, 0.163769, 0.163769", \
            "0.320131, 0.320131, 0.320131, 0.320131, 0.320131, 0.320131, 0.320131", \
            "0.639911, 0.639911, 0.639911, 0.639911, 0.639911, 0.639911, 0.639911", \
            "1.28299, 1.28299, 1.28299, 1.28299, 1.28299, 1.28299, 1.28299" \
          );
        }
      }
      internal_power () {
        related_pin : "A";
        rise_power (energy_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.00353947, 0.00354853, 0.00355296, 0.00355705, 0.00355436, 0.00353089, 0.00346605", \
            "0.00351005, 0.00351627, 0.00351965, 0.00352316, 0.00352142, 0.00350073, 0.0034396", \
            "0.00350584, 0.00351055, 0.00351326, 0.00351633, 0.0035153, 0.00349694, 0.0034391", \
            "0.00350311, 0.00350641, 0.00350848, 0.00351112, 0.00351128, 0.00349722, 0.00344596", \
            "0.00350165, 0.00350366, 0.00350519, 0.00350738, 0.00350904, 0.0035018, 0.00346297", \
            "0.00350089, 0.00350189, 0.00350301, 0.0035047, 0.00350694, 0.00350648, 0.00348636", \
            "0.00350027, 0.00350075, 0.00350142, 0.00350257, 0.00350432, 0.00350636, 0.00350296" \
          );
        }
        fall_power (energy_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "-0.000415087, -0.000419512, -0.000421425, -0.000423742, -0.000426395, -0.000429333, -0.000432378", \
            "-0.000470926, -0.000472096, -0.000472731, -0.000473622, -0.000474828, -0.000476354, -0.000478152", \
            "-0.000484276, -0.00048542, -0.000485932, -0.000486668, -0.000487629, -0.000488816, -0.000490215", \
            "-0.000495717, -0.000497553, -0.000497987, -0.000498617, -0.000499468, -0.000500483, -0.000501532", \
            "-0.000504965, -0.000508031, -0.000508475, -0.000508975, -0.000509643, -0.00051031, -0.000511075", \
            "-0.000513423, -0.000516719, -0.000517381, -0.000517913, -0.00051842, -0.000518959, -0.000519555", \
            "-0.000521982, -0.000523782, -0.000524813, -0.000525695, -0.000526403, -0.000527, -0.000527536" \
          );
        }
      }
      internal_power () {
        related_pin : "B";
        rise_power (energy_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.00352759, 0.00358657, 0.00359321, 0.00359859, 0.00359677, 0.00357389, 0.00350957", \
            "0.00357832, 0.00361754, 0.00362443, 0.00363018, 0.00362962, 0.00360959, 0.00354893", \
            "0.00360392, 0.00362949, 0.00363498, 0.00363996, 0.00364006, 0.00362229, 0.00356486", \
            "0.00364297, 0.00364601, 0.00364869, 0.00365193, 0.00365256, 0.00363878, 0.00358757", \
            "0.00369157, 0.00366951, 0.0036677, 0.00366739, 0.00366746, 0.00365898, 0.00361921", \
            "0.0037415, 0.00370108, 0.00369377, 0.00368824, 0.00368487, 0.00368039, 0.00365739", \
            "0.00378768, 0.00373899, 0.00372738, 0.0037168, 0.00370816, 0.00370196, 0.0036925" \
          );
        }
        fall_power (energy_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.000287381, 0.000328683, 0.000328753, 0.00032792, 0.000326064, 0.000323634, 0.000320929", \
            "0.000340448, 0.000359831, 0.00036108, 0.00036161, 0.000361364, 0.000360115, 0.000358861", \
            "0.000359907, 0.000368329, 0.000369023, 0.000369319, 0.000369212, 0.000368288, 0.000367138", \
            "0.000379063, 0.000378066, 0.000377681, 0.000377221, 0.000376683, 0.000375846, 0.000374786", \
            "0.000396683, 0.000389307, 0.000387659, 0.000386099, 0.00038464, 0.000383198, 0.000381805", \
            "0.000412669, 0.000402015, 0.000399095, 0.000396292, 0.000393676, 0.000391347, 0.000389321", \
            "0.000426726, 0.000415324, 0.00041177, 0.000408147, 0.000404608, 0.000401327, 0.000398411" \
          );
        }
      }
    }
  }
  cell (rut_filt_1) {
    area : 32.6592;
    dont_touch : true;
    dont_use : true;
    cell_leakage_power : 1723.59;
    leakage_power () {
      value : 1995.53;
      when : "!A";
    }
    leakage_power () {
      value : 1451.64;
      when : "A";
    }
    pin (A) {
      direction : input;
      max_transition : 2.5074;
      capacitance : 0.0055194;
      rise_capacitance : 0.00555867;
      rise_capacitance_range (0.00555867, 0.00555867);
      fall_capacitance : 0.00548012;
      fall_capacitance_range (0.00548012, 0.00548012);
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
            "0.398493, 0.532996, 0.615263, 0.744097, 0.952923, 1.29975, 1.87762", \
            "0.424001, 0.558562, 0.64081, 0.769499, 0.978322, 1.32514, 1.90302", \
            "0.451875, 0.586372, 0.668504, 0.797172, 1.006, 1.3528, 1.93064", \
            "0.501416, 0.635947, 0.718003, 0.846665, 1.05553, 1.40235, 1.98017", \
            "0.572832, 0.707355, 0.789421, 0.918144, 1.12707, 1.47391, 2.0517", \
            "0.693915, 0.835712, 0.918578, 1.0475, 1.2563, 1.60307, 2.1808", \
            "0.884847, 1.0465, 1.13197, 1.26224, 1.47123, 1.81793, 2.39548" \
          );
        }
        rise_transition (delay_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0409357, 0.196893, 0.302718, 0.475171, 0.766218, 1.25871, 2.08584", \
            "0.0413395, 0.197002, 0.302849, 0.475205, 0.766257, 1.25878, 2.08578", \
            "0.0414977, 0.19703, 0.30294, 0.475336, 0.766339, 1.25893, 2.08587", \
            "0.0415017, 0.197063, 0.302942, 0.47555, 0.766568, 1.25908, 2.08583", \
            "0.0414772, 0.197157, 0.302911, 0.4759, 0.767206, 1.25924, 2.08589", \
            "0.0491059, 0.201727, 0.305964, 0.477398, 0.76712, 1.25934, 2.08588", \
            "0.0687451, 0.215859, 0.316183, 0.48311, 0.769993, 1.25988, 2.08607" \
          );
        }
        cell_fall (delay_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.373007, 0.527888, 0.601132, 0.703569, 0.866907, 1.13882, 1.59212", \
            "0.402663, 0.557282, 0.630389, 0.732844, 0.896418, 1.16836, 1.62167", \
            "0.435337, 0.589756, 0.662852, 0.765431, 0.929084, 1.20098, 1.65429", \
            "0.495992, 0.650199, 0.723279, 0.825888, 0.989543, 1.26148, 1.71472", \
            "0.595573, 0.749573, 0.822679, 0.925335, 1.08912, 1.36103, 1.81423", \
            "0.788984, 0.951806, 1.02541, 1.12806, 1.29163, 1.56335, 2.01641", \
            "1.11792, 1.30105, 1.37749, 1.48137, 1.64515, 1.91686, 2.36962" \
          );
        }
        fall_transition (delay_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0644715, 0.184929, 0.25236, 0.367282, 0.571869, 0.932418, 1.5413", \
            "0.0645902, 0.18504, 0.252512, 0.367383, 0.571938, 0.932516, 1.54139", \
            "0.0648184, 0.185029, 0.252722, 0.367526, 0.57206, 0.932507, 1.54128", \
            "0.064964, 0.185002, 0.25263, 0.367631, 0.572367, 0.932636, 1.54125", \
            "0.0648605, 0.184858, 0.252552, 0.367768, 0.572723, 0.933167, 1.5414", \
            "0.0799546, 0.190346, 0.255308, 0.369142, 0.573278, 0.932972, 1.54118", \
            "0.109832, 0.207314, 0.267478, 0.375794, 0.576515, 0.934091, 1.54152" \
          );
        }
      }
      internal_power () {
        related_pin : "A";
        rise_power (energy_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0150062, 0.0152568, 0.015326, 0.0153865, 0.0154247, 0.0154478, 0.0154639", \
            "0.0146965, 0.014949, 0.0150186, 0.0150729, 0.0151068, 0.0151306, 0.0151479", \
            "0.0145791, 0.0148291, 0.0148959, 0.0149465, 0.0149818, 0.0150046, 0.0150217", \
            "0.0145385, 0.0147854, 0.0148499, 0.0149036, 0.014935, 0.0149588, 0.0149761", \
            "0.0147119, 0.0149536, 0.0150194, 0.0150712, 0.0151075, 0.0151333, 0.0151521", \
            "0.015301, 0.0154867, 0.0155536, 0.0156102, 0.0156524, 0.0156816, 0.0157028", \
            "0.0169625, 0.016993, 0.0170518, 0.0171124, 0.0171614, 0.0171952, 0.0172176" \
          );
        }
        fall_power (energy_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0252302, 0.0251842, 0.0252231, 0.0252463, 0.0252573, 0.0252921, 0.0253273", \
            "0.0249749, 0.0249162, 0.0249471, 0.0249659, 0.0249947, 0.0250284, 0.0250631", \
            "0.0248882, 0.0248182, 0.0248473, 0.024874, 0.0249075, 0.0249401, 0.0249745", \
            "0.0248789, 0.0248039, 0.0248354, 0.0248642, 0.0248981, 0.0249296, 0.024963", \
            "0.0251185, 0.025042, 0.025081, 0.0251189, 0.0251545, 0.0251884, 0.0252222", \
            "0.0265999, 0.026346, 0.0263818, 0.0264223, 0.026457, 0.0264863, 0.0265189", \
            "0.030311, 0.029664, 0.0296715, 0.0296925, 0.0297202, 0.0297466, 0.0297678" \
          );
        }
      }
    }
  }
}
