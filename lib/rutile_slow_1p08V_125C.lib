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
      capacitance : 0.0045401;
      rise_capacitance : 0.00455364;
      rise_capacitance_range (0.00390453, 0.00525954);
      fall_capacitance : 0.00452657;
      fall_capacitance_range (0.00392473, 0.00512746);
    }
    pin (B) {
      direction : input;
      max_transition : 2.5074;
      capacitance : 0.00455097;
      rise_capacitance : 0.00458835;
      rise_capacitance_range (0.00423031, 0.00492586);
      fall_capacitance : 0.00451359;
      fall_capacitance_range (0.0042202, 0.00480602);
    }
    pin (C) {
      direction : input;
      max_transition : 2.5074;
      capacitance : 0.00220717;
      rise_capacitance : 0.00218856;
      rise_capacitance_range (0.00163925, 0.00266988);
      fall_capacitance : 0.00222577;
      fall_capacitance_range (0.00177613, 0.00267021);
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
            "0.112356, 0.229797, 0.305833, 0.430764, 0.639374, 0.986586, 1.56488", \
            "0.141705, 0.258832, 0.334858, 0.459828, 0.66842, 1.01559, 1.5939", \
            "0.172607, 0.289472, 0.365567, 0.490597, 0.69925, 1.04647, 1.62475", \
            "0.224961, 0.343767, 0.419792, 0.544834, 0.753529, 1.10082, 1.67903", \
            "0.298521, 0.421741, 0.498254, 0.623599, 0.832345, 1.17961, 1.75778", \
            "0.395604, 0.529885, 0.605859, 0.731116, 0.940616, 1.28813, 1.86624", \
            "0.520044, 0.677588, 0.75362, 0.878589, 1.08746, 1.43505, 2.01433" \
          );
        }
        rise_transition (delay_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0313283, 0.179512, 0.286722, 0.464454, 0.762227, 1.25858, 2.08594", \
            "0.0315782, 0.179504, 0.286697, 0.464423, 0.762192, 1.25863, 2.08596", \
            "0.0323611, 0.179652, 0.286775, 0.464362, 0.762254, 1.25857, 2.08598", \
            "0.0370486, 0.180719, 0.287354, 0.464706, 0.762473, 1.25863, 2.08594", \
            "0.0468343, 0.186389, 0.290256, 0.467106, 0.763352, 1.25894, 2.08598", \
            "0.0644097, 0.194927, 0.296867, 0.470929, 0.766455, 1.2611, 2.08662", \
            "0.0895455, 0.218159, 0.31147, 0.4784, 0.770306, 1.26452, 2.08994" \
          );
        }
        cell_fall (delay_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.143964, 0.247835, 0.308514, 0.407198, 0.571329, 0.844108, 1.29812", \
            "0.16936, 0.273007, 0.333645, 0.432243, 0.596308, 0.869007, 1.32295", \
            "0.198525, 0.302125, 0.362747, 0.461399, 0.62547, 0.8982, 1.35209", \
            "0.25287, 0.358498, 0.419206, 0.51788, 0.682006, 0.954723, 1.4086", \
            "0.32888, 0.441056, 0.502801, 0.602356, 0.766529, 1.03906, 1.49281", \
            "0.427817, 0.551929, 0.6137, 0.713046, 0.878228, 1.15242, 1.60597", \
            "0.552752, 0.698885, 0.762805, 0.862069, 1.02657, 1.30016, 1.75543" \
          );
        }
        fall_transition (delay_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0354261, 0.142577, 0.218907, 0.348757, 0.567633, 0.933066, 1.54226", \
            "0.0355998, 0.142736, 0.218797, 0.348657, 0.567432, 0.932794, 1.54212", \
            "0.0358591, 0.143041, 0.218865, 0.348724, 0.567559, 0.932953, 1.54191", \
            "0.0405593, 0.145879, 0.220547, 0.348963, 0.567853, 0.933168, 1.54188", \
            "0.048733, 0.155171, 0.228561, 0.35452, 0.570116, 0.933333, 1.54199", \
            "0.0660195, 0.168315, 0.238448, 0.36251, 0.576144, 0.937864, 1.54431", \
            "0.0912603, 0.19379, 0.260129, 0.376233, 0.583493, 0.943417, 1.54984" \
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
            "0.110786, 0.228061, 0.304071, 0.429005, 0.637628, 0.984847, 1.56317", \
            "0.142692, 0.258994, 0.334892, 0.459814, 0.668413, 1.01561, 1.59391", \
            "0.172556, 0.288874, 0.364632, 0.489313, 0.697769, 1.04496, 1.62324", \
            "0.222866, 0.341247, 0.417112, 0.541843, 0.750277, 1.09722, 1.67537", \
            "0.295572, 0.41928, 0.495371, 0.620292, 0.828759, 1.17587, 1.75414", \
            "0.396305, 0.53013, 0.606237, 0.731569, 0.940167, 1.28752, 1.8656", \
            "0.529532, 0.685451, 0.762254, 0.887466, 1.09628, 1.44344, 2.02192" \
          );
        }
        rise_transition (delay_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.030114, 0.179458, 0.28667, 0.464393, 0.762209, 1.25857, 2.086", \
            "0.0304358, 0.179482, 0.286666, 0.464363, 0.762165, 1.2586, 2.08601", \
            "0.0307028, 0.179669, 0.286723, 0.464463, 0.762189, 1.25859, 2.0859", \
            "0.0346785, 0.180623, 0.287359, 0.464852, 0.762431, 1.2586, 2.08595", \
            "0.0430617, 0.183483, 0.288729, 0.466252, 0.763422, 1.25909, 2.08603", \
            "0.0596636, 0.18912, 0.292546, 0.468952, 0.764784, 1.26012, 2.08652", \
            "0.0841607, 0.20716, 0.30331, 0.473406, 0.767869, 1.26265, 2.08829" \
          );
        }
        cell_fall (delay_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.139549, 0.243462, 0.304181, 0.402944, 0.567129, 0.839974, 1.29407", \
            "0.167496, 0.271412, 0.332107, 0.430803, 0.595012, 0.867858, 1.32191", \
            "0.193914, 0.297803, 0.358502, 0.457239, 0.621452, 0.89431, 1.34838", \
            "0.240931, 0.347289, 0.408014, 0.506672, 0.670851, 0.943661, 1.3976", \
            "0.309248, 0.421967, 0.483544, 0.58276, 0.746991, 1.01982, 1.47383", \
            "0.401569, 0.525642, 0.58788, 0.687224, 0.851879, 1.12517, 1.57894", \
            "0.521872, 0.666802, 0.731751, 0.83196, 0.996732, 1.26975, 1.72412" \
          );
        }
        fall_transition (delay_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0333726, 0.141492, 0.2188, 0.348657, 0.567553, 0.932858, 1.54217", \
            "0.0336636, 0.141458, 0.218761, 0.348613, 0.567446, 0.93288, 1.54196", \
            "0.0338199, 0.141602, 0.218832, 0.348713, 0.567569, 0.93277, 1.54191", \
            "0.0374273, 0.142864, 0.219831, 0.349289, 0.567824, 0.933167, 1.54201", \
            "0.0453723, 0.148144, 0.222966, 0.351689, 0.569802, 0.933836, 1.54217", \
            "0.0613508, 0.159204, 0.230314, 0.356277, 0.571938, 0.936001, 1.54347", \
            "0.0856601, 0.18226, 0.247425, 0.366111, 0.577567, 0.939391, 1.54651" \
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
            "0.0987771, 0.215733, 0.291258, 0.415716, 0.623871, 0.970789, 1.54884", \
            "0.129324, 0.245899, 0.321552, 0.446096, 0.654405, 1.00136, 1.57941", \
            "0.160013, 0.27615, 0.351978, 0.476759, 0.685202, 1.03221, 1.61025", \
            "0.208384, 0.326812, 0.402609, 0.527317, 0.735787, 1.0828, 1.66084", \
            "0.275294, 0.399573, 0.47563, 0.600504, 0.808758, 1.1554, 1.73327", \
            "0.362307, 0.501309, 0.577047, 0.701751, 0.91027, 1.25726, 1.83489", \
            "0.471696, 0.641095, 0.718811, 0.843239, 1.05126, 1.39794, 1.97627" \
          );
        }
        rise_transition (delay_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0330303, 0.178675, 0.285781, 0.463569, 0.761373, 1.25781, 2.08525", \
            "0.0334293, 0.178733, 0.285883, 0.463645, 0.76145, 1.25777, 2.08515", \
            "0.0356382, 0.179054, 0.285968, 0.463742, 0.761474, 1.25796, 2.0853", \
            "0.0443242, 0.180553, 0.286663, 0.463789, 0.761614, 1.25811, 2.08532", \
            "0.0600605, 0.185593, 0.289174, 0.46621, 0.762824, 1.25834, 2.08529", \
            "0.0836626, 0.19421, 0.294075, 0.469352, 0.765316, 1.26011, 2.08594", \
            "0.117255, 0.219212, 0.308668, 0.475405, 0.768851, 1.26313, 2.08855" \
          );
        }
        cell_fall (delay_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.124233, 0.227799, 0.288589, 0.386974, 0.550707, 0.823055, 1.27663", \
            "0.151695, 0.255216, 0.316055, 0.414426, 0.578156, 0.850512, 1.3041", \
            "0.181348, 0.284831, 0.345657, 0.444077, 0.607851, 0.880223, 1.33382", \
            "0.232169, 0.338117, 0.39855, 0.497074, 0.660858, 0.933268, 1.38683", \
            "0.301633, 0.414005, 0.475761, 0.575369, 0.739124, 1.01149, 1.46503", \
            "0.391097, 0.516931, 0.58044, 0.679922, 0.844658, 1.11842, 1.57169", \
            "0.504756, 0.657306, 0.725265, 0.826386, 0.990601, 1.26357, 1.7182" \
          );
        }
        fall_transition (delay_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0368378, 0.142818, 0.218723, 0.347395, 0.56627, 0.931686, 1.5409", \
            "0.0372571, 0.142994, 0.21885, 0.347532, 0.566278, 0.931773, 1.54076", \
            "0.038135, 0.143427, 0.21906, 0.347655, 0.566483, 0.931761, 1.54099", \
            "0.0461249, 0.145946, 0.220397, 0.348343, 0.566756, 0.932105, 1.54094", \
            "0.060857, 0.153578, 0.226295, 0.352023, 0.56905, 0.932299, 1.54098", \
            "0.0832442, 0.167111, 0.234807, 0.358673, 0.572685, 0.93621, 1.54282", \
            "0.115422, 0.196151, 0.255589, 0.370267, 0.578939, 0.940312, 1.54714" \
          );
        }
      }
      internal_power () {
        related_pin : "A";
        rise_power (energy_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.00244407, 0.00278269, 0.00281716, 0.00283705, 0.00284984, 0.00285948, 0.00286861", \
            "0.0021758, 0.0024866, 0.0025324, 0.0025618, 0.0025814, 0.00259371, 0.00260438", \
            "0.00206633, 0.00234834, 0.00240047, 0.00244019, 0.00246766, 0.00248682, 0.00250126", \
            "0.00202029, 0.00226146, 0.00231875, 0.00236748, 0.00240534, 0.00243277, 0.00245325", \
            "0.00215726, 0.00233247, 0.00239046, 0.00244579, 0.00249356, 0.00253144, 0.0025597", \
            "0.00271366, 0.00279161, 0.00284181, 0.00289673, 0.00294973, 0.00299615, 0.0030332", \
            "0.00422829, 0.00415755, 0.0041887, 0.00423146, 0.00428139, 0.00433188, 0.00437707" \
          );
        }
        fall_power (energy_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0092606, 0.00962853, 0.00968209, 0.00972806, 0.00976996, 0.00981029, 0.00984917", \
            "0.0090011, 0.00933883, 0.00939575, 0.00944286, 0.00948531, 0.00952495, 0.00956319", \
            "0.00893432, 0.00924643, 0.00930774, 0.00935915, 0.00940363, 0.00944464, 0.00948316", \
            "0.00894348, 0.00921045, 0.0092759, 0.00933353, 0.00938302, 0.00942527, 0.00946393", \
            "0.00912908, 0.00932083, 0.0093854, 0.00944655, 0.00950079, 0.00954648, 0.00958643", \
            "0.00972913, 0.00980109, 0.00985852, 0.00991715, 0.00997122, 0.0100186, 0.0100577", \
            "0.0112756, 0.011172, 0.011208, 0.0112542, 0.0113044, 0.011351, 0.0113903" \
          );
        }
      }
      internal_power () {
        related_pin : "B";
        rise_power (energy_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.00201985, 0.00233398, 0.00237318, 0.00240114, 0.00242214, 0.00243907, 0.00245396", \
            "0.00188193, 0.0021813, 0.00222604, 0.00225874, 0.00228266, 0.00230108, 0.00231659", \
            "0.00182362, 0.00210361, 0.00215459, 0.00219395, 0.0022233, 0.00224545, 0.00226326", \
            "0.00178794, 0.00203417, 0.00209184, 0.0021403, 0.00217816, 0.00220689, 0.00222922", \
            "0.00186669, 0.002053, 0.00211305, 0.00216921, 0.00221744, 0.00225538, 0.00228489", \
            "0.0023001, 0.00239098, 0.00244246, 0.00249923, 0.00255393, 0.00260186, 0.00264072", \
            "0.00363097, 0.00358277, 0.00361551, 0.00365986, 0.00371117, 0.00376277, 0.00380959" \
          );
        }
        fall_power (energy_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.00995899, 0.0103274, 0.0103933, 0.0104535, 0.0105107, 0.0105662, 0.0106199", \
            "0.00984701, 0.0101951, 0.0102607, 0.0103203, 0.0103769, 0.0104315, 0.0104845", \
            "0.00981201, 0.0101412, 0.01021, 0.0102724, 0.0103309, 0.0103863, 0.0104397", \
            "0.0098071, 0.0100984, 0.0101711, 0.0102383, 0.0103001, 0.0103577, 0.010412", \
            "0.00992023, 0.0101392, 0.010213, 0.0102838, 0.0103493, 0.010409, 0.0104638", \
            "0.0104009, 0.0105028, 0.0105668, 0.0106338, 0.0106993, 0.0107595, 0.0108132", \
            "0.0117925, 0.0117266, 0.0117687, 0.0118211, 0.0118794, 0.0119369, 0.0119893" \
          );
        }
      }
      internal_power () {
        related_pin : "C";
        rise_power (energy_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.00291298, 0.00322447, 0.00325362, 0.00327135, 0.00328238, 0.00328986, 0.00329568", \
            "0.0027445, 0.00302617, 0.00306931, 0.00309879, 0.00311772, 0.00312945, 0.00313787", \
            "0.00269719, 0.00295097, 0.00300181, 0.00304137, 0.00306918, 0.00308755, 0.0031002", \
            "0.00275162, 0.00295909, 0.0030142, 0.00306241, 0.00309991, 0.00312722, 0.00314553", \
            "0.00304098, 0.0031774, 0.00323074, 0.00328254, 0.00332822, 0.00336415, 0.00339049", \
            "0.00381961, 0.00384845, 0.00389141, 0.00393975, 0.00398799, 0.00403062, 0.00406464", \
            "0.0056117, 0.00546607, 0.00548804, 0.00552319, 0.00556616, 0.00561036, 0.00565046" \
          );
        }
        fall_power (energy_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0073446, 0.0076653, 0.00770211, 0.00772927, 0.00775094, 0.00776868, 0.00778374", \
            "0.00716373, 0.00746104, 0.00750532, 0.00753861, 0.0075642, 0.00758441, 0.00760091", \
            "0.00713483, 0.00740892, 0.00746137, 0.00750211, 0.00753297, 0.00755723, 0.0075766", \
            "0.00721212, 0.00743741, 0.00749618, 0.00754519, 0.00758369, 0.00761315, 0.00763649", \
            "0.00751419, 0.00765592, 0.00771442, 0.00776898, 0.00781538, 0.0078521, 0.00788029", \
            "0.00828429, 0.00829556, 0.00834354, 0.00839623, 0.00844632, 0.0084873, 0.00852033", \
            "0.010036, 0.00985084, 0.00987627, 0.00991499, 0.00995942, 0.0100021, 0.0100385" \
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
      capacitance : 0.00209972;
      rise_capacitance : 0.00219031;
      rise_capacitance_range (0.00207146, 0.00230915);
      fall_capacitance : 0.00200914;
      fall_capacitance_range (0.00200493, 0.00201335);
    }
    pin (B) {
      direction : input;
      max_transition : 2.5074;
      capacitance : 0.00195568;
      rise_capacitance : 0.00222047;
      rise_capacitance_range (0.00165866, 0.00278228);
      fall_capacitance : 0.0016909;
      fall_capacitance_range (0.00164364, 0.00173817);
    }
    pin (Y) {
      direction : output;
      function : "!A";
      min_capacitance : 0.001;
      max_capacitance : 0.3;
      three_state : "(A&!B)|(!A&B)";
      capacitance : 0.00247566;
      rise_capacitance : 0.00250395;
      rise_capacitance_range (0.00242936, 0.00257853);
      fall_capacitance : 0.00244737;
      fall_capacitance_range (0.00242778, 0.00246696);
      timing () {
        related_pin : "A";
        timing_sense : non_unate;
        timing_type : three_state_enable;
        cell_rise (delay_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0467879, 0.272909, 0.430343, 0.690659, 1.12648, 1.85279, 3.06319", \
            "0.0766978, 0.303173, 0.460518, 0.720767, 1.15654, 1.88276, 3.09313", \
            "0.0973625, 0.330574, 0.488006, 0.748336, 1.18413, 1.9104, 3.1207", \
            "0.124713, 0.384675, 0.542262, 0.802716, 1.2387, 1.96517, 3.1755", \
            "0.151648, 0.49016, 0.649941, 0.910774, 1.34693, 2.07332, 3.28367", \
            "0.153994, 0.652025, 0.849616, 1.12427, 1.56155, 2.28858, 3.49935", \
            "0.0676953, 0.858559, 1.1363, 1.4948, 1.98528, 2.71754, 3.93021" \
          );
        }
        rise_transition (delay_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0393338, 0.350429, 0.566935, 0.924932, 1.5243, 2.52318, 4.18797", \
            "0.0435962, 0.350237, 0.566701, 0.924665, 1.52406, 2.52294, 4.1878", \
            "0.055278, 0.35032, 0.566731, 0.924682, 1.52398, 2.52296, 4.18772", \
            "0.0782402, 0.354098, 0.56695, 0.924734, 1.52411, 2.52296, 4.18761", \
            "0.121956, 0.388085, 0.582445, 0.926523, 1.52438, 2.52299, 4.18757", \
            "0.203093, 0.501302, 0.667439, 0.972487, 1.53392, 2.52297, 4.18749", \
            "0.351179, 0.72109, 0.898281, 1.17359, 1.65808, 2.56522, 4.1876" \
          );
        }
        cell_fall (delay_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0364201, 0.192445, 0.301065, 0.480678, 0.781368, 1.28245, 2.11754", \
            "0.0671736, 0.22475, 0.333337, 0.512896, 0.813547, 1.31458, 2.14961", \
            "0.0883478, 0.255443, 0.364107, 0.543792, 0.844513, 1.34557, 2.18059", \
            "0.116952, 0.316511, 0.425329, 0.605097, 0.905973, 1.40724, 2.24219", \
            "0.14735, 0.429559, 0.547123, 0.727408, 1.02846, 1.52963, 2.3647", \
            "0.158873, 0.59748, 0.756477, 0.966829, 1.27199, 1.77402, 2.60957", \
            "0.0944416, 0.817597, 1.05614, 1.35075, 1.73421, 2.26054, 3.09836" \
          );
        }
        fall_transition (delay_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0257767, 0.232147, 0.37578, 0.613262, 1.01086, 1.67348, 2.77773", \
            "0.0319831, 0.232031, 0.375654, 0.613083, 1.0107, 1.67336, 2.7776", \
            "0.0438062, 0.232224, 0.375687, 0.61318, 1.01065, 1.67338, 2.77756", \
            "0.0663132, 0.241028, 0.3772, 0.613408, 1.01092, 1.67339, 2.7775", \
            "0.10926, 0.287147, 0.404075, 0.62116, 1.0115, 1.67348, 2.77757", \
            "0.188196, 0.404536, 0.510642, 0.690665, 1.03866, 1.67476, 2.77747", \
            "0.332954, 0.621252, 0.74117, 0.919715, 1.20832, 1.76046, 2.79125" \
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
            "0.0540792, 0.282058, 0.439571, 0.699942, 1.13579, 1.8621, 3.07251", \
            "0.0857539, 0.312889, 0.470307, 0.730611, 1.16641, 1.89268, 3.10306", \
            "0.1106, 0.343267, 0.5006, 0.760866, 1.19663, 1.92287, 3.13321", \
            "0.141578, 0.404266, 0.561407, 0.821568, 1.25718, 1.98333, 3.19362", \
            "0.171365, 0.52665, 0.68364, 0.943373, 1.37858, 2.10451, 3.31463", \
            "0.17631, 0.713525, 0.918426, 1.18748, 1.62196, 2.34727, 3.55698", \
            "0.0930694, 0.931807, 1.23847, 1.62159, 2.11038, 2.8344, 4.04282" \
          );
        }
        rise_transition (delay_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0397038, 0.350471, 0.566951, 0.924947, 1.52432, 2.52317, 4.18795", \
            "0.0425387, 0.350264, 0.566705, 0.924663, 1.52408, 2.52297, 4.18773", \
            "0.0570089, 0.350338, 0.566749, 0.924699, 1.52405, 2.52287, 4.18772", \
            "0.0808622, 0.352975, 0.566817, 0.924763, 1.52402, 2.52292, 4.18764", \
            "0.123376, 0.395829, 0.582972, 0.925286, 1.52446, 2.52304, 4.18752", \
            "0.197982, 0.543675, 0.694893, 0.982375, 1.53209, 2.52294, 4.1875", \
            "0.328368, 0.817412, 1.00035, 1.25019, 1.69506, 2.56813, 4.18742" \
          );
        }
        cell_fall (delay_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0402167, 0.19747, 0.306137, 0.485749, 0.786449, 1.28756, 2.12265", \
            "0.0725983, 0.230066, 0.338545, 0.518047, 0.818707, 1.31983, 2.15486", \
            "0.094997, 0.262195, 0.370598, 0.549949, 0.850527, 1.35164, 2.18667", \
            "0.124107, 0.326875, 0.435, 0.614176, 0.914432, 1.41526, 2.25019", \
            "0.153508, 0.448866, 0.564699, 0.743233, 1.04301, 1.5435, 2.37814", \
            "0.161696, 0.619526, 0.788122, 1.00117, 1.30148, 1.80103, 2.63516", \
            "0.0921956, 0.823899, 1.08245, 1.40047, 1.7995, 2.31841, 3.15014" \
          );
        }
        fall_transition (delay_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0259788, 0.23218, 0.375784, 0.613265, 1.01086, 1.67348, 2.77772", \
            "0.0320103, 0.232075, 0.375672, 0.61308, 1.01072, 1.67329, 2.77772", \
            "0.0451791, 0.232227, 0.375755, 0.613182, 1.0107, 1.67336, 2.77768", \
            "0.067785, 0.241957, 0.376826, 0.61323, 1.0109, 1.67352, 2.77759", \
            "0.108112, 0.299708, 0.410658, 0.621706, 1.01145, 1.67355, 2.7776", \
            "0.180042, 0.446882, 0.547999, 0.712061, 1.0448, 1.67421, 2.77755", \
            "0.307431, 0.701161, 0.834985, 1.01174, 1.26894, 1.78543, 2.79195" \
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
            "0.0169348, 0.0169348, 0.0169348, 0.0169348, 0.0169348, 0.0169348, 0.0169348", \
            "0.000841635, 0.000841635, 0.000841635, 0.000841635, 0.000841635, 0.000841635, 0.000841635", \
            "-0.00719029, -0.00719029, -0.00719029, -0.00719029, -0.00719029, -0.00719029, -0.00719029", \
            "-0.0225804, -0.0225804, -0.0225804, -0.0225804, -0.0225804, -0.0225804, -0.0225804", \
            "-0.0530486, -0.0530486, -0.0530486, -0.0530486, -0.0530486, -0.0530486, -0.0530486", \
            "-0.113732, -0.113732, -0.113732, -0.113732, -0.113732, -0.113732, -0.113732", \
            "-0.234895, -0.234895, -0.234895, -0.234895, -0.234895, -0.234895, -0.234895" \
          );
        }
        rise_transition (delay_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0187804, 0.0187804, 0.0187804, 0.0187804, 0.0187804, 0.0187804, 0.0187804", \
            "0.0475119, 0.0475119, 0.0475119, 0.0475119, 0.0475119, 0.0475119, 0.0475119", \
            "0.0836257, 0.0836257, 0.0836257, 0.0836257, 0.0836257, 0.0836257, 0.0836257", \
            "0.156849, 0.156849, 0.156849, 0.156849, 0.156849, 0.156849, 0.156849", \
            "0.30397, 0.30397, 0.30397, 0.30397, 0.30397, 0.30397, 0.30397", \
            "0.598091, 0.598091, 0.598091, 0.598091, 0.598091, 0.598091, 0.598091", \
            "1.18667, 1.18667, 1.18667, 1.18667, 1.18667, 1.18667, 1.18667" \
          );
        }
        cell_fall (delay_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0198457, 0.0198457, 0.0198457, 0.0198457, 0.0198457, 0.0198457, 0.0198457", \
            "0.0190464, 0.0190464, 0.0190464, 0.0190464, 0.0190464, 0.0190464, 0.0190464", \
            "0.0161575, 0.0161575, 0.0161575, 0.0161575, 0.0161575, 0.0161575, 0.0161575", \
            "0.0143223, 0.0143223, 0.0143223, 0.0143223, 0.0143223, 0.0143223, 0.0143223", \
            "0.0120297, 0.0120297, 0.0120297, 0.0120297, 0.0120297, 0.0120297, 0.0120297", \
            "0.00802829, 0.00802829, 0.00802829, 0.00802829, 0.00802829, 0.00802829, 0.00802829", \
            "0.000281916, 0.000281916, 0.000281916, 0.000281916, 0.000281916, 0.000281916, 0.000281916" \
          );
        }
        fall_transition (delay_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0123396, 0.0123396, 0.0123396, 0.0123396, 0.0123396, 0.0123396, 0.0123396", \
            "0.0523083, 0.0523083, 0.0523083, 0.0523083, 0.0523083, 0.0523083, 0.0523083", \
            "0.0884611, 0.0884611, 0.0884611, 0.0884611, 0.0884611, 0.0884611, 0.0884611", \
            "0.165165, 0.165165, 0.165165, 0.165165, 0.165165, 0.165165, 0.165165", \
            "0.320375, 0.320375, 0.320375, 0.320375, 0.320375, 0.320375, 0.320375", \
            "0.63109, 0.63109, 0.63109, 0.63109, 0.63109, 0.63109, 0.63109", \
            "1.25283, 1.25283, 1.25283, 1.25283, 1.25283, 1.25283, 1.25283" \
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
            "0.015521, 0.015521, 0.015521, 0.015521, 0.015521, 0.015521, 0.015521", \
            "0.0135324, 0.0135324, 0.0135324, 0.0135324, 0.0135324, 0.0135324, 0.0135324", \
            "-0.000325393, -0.000325393, -0.000325393, -0.000325393, -0.000325393, -0.000325393, -0.000325393", \
            "-0.0190996, -0.0190996, -0.0190996, -0.0190996, -0.0190996, -0.0190996, -0.0190996", \
            "-0.0547359, -0.0547359, -0.0547359, -0.0547359, -0.0547359, -0.0547359, -0.0547359", \
            "-0.125184, -0.125184, -0.125184, -0.125184, -0.125184, -0.125184, -0.125184", \
            "-0.265692, -0.265692, -0.265692, -0.265692, -0.265692, -0.265692, -0.265692" \
          );
        }
        rise_transition (delay_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.00130652, 0.00130652, 0.00130652, 0.00130652, 0.00130652, 0.00130652, 0.00130652", \
            "0.0525667, 0.0525667, 0.0525667, 0.0525667, 0.0525667, 0.0525667, 0.0525667", \
            "0.0836779, 0.0836779, 0.0836779, 0.0836779, 0.0836779, 0.0836779, 0.0836779", \
            "0.156925, 0.156925, 0.156925, 0.156925, 0.156925, 0.156925, 0.156925", \
            "0.307087, 0.307087, 0.307087, 0.307087, 0.307087, 0.307087, 0.307087", \
            "0.608822, 0.608822, 0.608822, 0.608822, 0.608822, 0.608822, 0.608822", \
            "1.21315, 1.21315, 1.21315, 1.21315, 1.21315, 1.21315, 1.21315" \
          );
        }
        cell_fall (delay_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0155417, 0.0155417, 0.0155417, 0.0155417, 0.0155417, 0.0155417, 0.0155417", \
            "0.0805001, 0.0805001, 0.0805001, 0.0805001, 0.0805001, 0.0805001, 0.0805001", \
            "0.0370024, 0.0370024, 0.0370024, 0.0370024, 0.0370024, 0.0370024, 0.0370024", \
            "0.0254424, 0.0254424, 0.0254424, 0.0254424, 0.0254424, 0.0254424, 0.0254424", \
            "0.0162437, 0.0162437, 0.0162437, 0.0162437, 0.0162437, 0.0162437, 0.0162437", \
            "0.000909287, 0.000909287, 0.000909287, 0.000909287, 0.000909287, 0.000909287, 0.000909287", \
            "-0.0285029, -0.0285029, -0.0285029, -0.0285029, -0.0285029, -0.0285029, -0.0285029" \
          );
        }
        fall_transition (delay_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "3.10473e-05, 3.10473e-05, 3.10473e-05, 3.10473e-05, 3.10473e-05, 3.10473e-05, 3.10473e-05", \
            "0.100055, 0.100055, 0.100055, 0.100055, 0.100055, 0.100055, 0.100055", \
            "0.0943487, 0.0943487, 0.0943487, 0.0943487, 0.0943487, 0.0943487, 0.0943487", \
            "0.163348, 0.163348, 0.163348, 0.163348, 0.163348, 0.163348, 0.163348", \
            "0.320228, 0.320228, 0.320228, 0.320228, 0.320228, 0.320228, 0.320228", \
            "0.640194, 0.640194, 0.640194, 0.640194, 0.640194, 0.640194, 0.640194", \
            "1.28336, 1.28336, 1.28336, 1.28336, 1.28336, 1.28336, 1.28336" \
          );
        }
      }
      internal_power () {
        related_pin : "A";
        rise_power (energy_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.00342121, 0.00343013, 0.00343457, 0.00343865, 0.00343608, 0.00341274, 0.00334806", \
            "0.00339065, 0.00339716, 0.00340067, 0.00340433, 0.00340281, 0.0033824, 0.00332152", \
            "0.0033861, 0.00339115, 0.00339402, 0.00339728, 0.0033965, 0.00337845, 0.00332092", \
            "0.00338304, 0.00338678, 0.003389, 0.00339182, 0.00339225, 0.00337851, 0.00332761", \
            "0.00338124, 0.00338384, 0.00338552, 0.0033879, 0.0033898, 0.00338288, 0.00334442", \
            "0.00338018, 0.00338191, 0.00338321, 0.0033851, 0.00338756, 0.00338737, 0.0033676", \
            "0.00337951, 0.00338054, 0.00338146, 0.00338286, 0.00338484, 0.00338714, 0.00338402" \
          );
        }
        fall_power (energy_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "-0.000405173, -0.00040965, -0.000411574, -0.000413894, -0.000416548, -0.000419483, -0.00042252", \
            "-0.000460955, -0.00046212, -0.000462761, -0.00046366, -0.000464874, -0.000466406, -0.000468206", \
            "-0.00047436, -0.000475429, -0.00047594, -0.000476679, -0.000477676, -0.000478841, -0.000480244", \
            "-0.00048601, -0.000487571, -0.000487991, -0.000488615, -0.000489464, -0.000490487, -0.000491532", \
            "-0.000495731, -0.000498133, -0.000498523, -0.00049899, -0.000499639, -0.000500302, -0.000501069", \
            "-0.000504618, -0.000507053, -0.000507572, -0.00050801, -0.00050846, -0.000508969, -0.00050955", \
            "-0.000513242, -0.000514566, -0.000515341, -0.00051601, -0.000516572, -0.00051708, -0.000517566" \
          );
        }
      }
      internal_power () {
        related_pin : "B";
        rise_power (energy_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0033667, 0.00342414, 0.00343067, 0.00343603, 0.00343426, 0.00341153, 0.0033474", \
            "0.00341691, 0.00345457, 0.00346137, 0.00346713, 0.00346673, 0.00344696, 0.00338663", \
            "0.00344221, 0.00346625, 0.00347167, 0.00347669, 0.00347698, 0.00345947, 0.00340236", \
            "0.00348103, 0.00348245, 0.00348511, 0.00348844, 0.00348929, 0.00347578, 0.00342495", \
            "0.00352987, 0.00350567, 0.00350384, 0.00350363, 0.00350389, 0.0034957, 0.00345633", \
            "0.00358023, 0.00353725, 0.00352979, 0.00352427, 0.00352105, 0.00351686, 0.00349423", \
            "0.00362669, 0.00357553, 0.00356358, 0.00355282, 0.00354419, 0.00353818, 0.00352905" \
          );
        }
        fall_power (energy_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.00029151, 0.000331622, 0.000331626, 0.000330754, 0.000328858, 0.000326423, 0.000323713", \
            "0.000344131, 0.000362829, 0.000364005, 0.000364481, 0.000364207, 0.000362924, 0.000361639", \
            "0.000363556, 0.000371336, 0.000371961, 0.000372209, 0.000372067, 0.000371109, 0.000369953", \
            "0.000382602, 0.000381081, 0.000380634, 0.000380126, 0.000379552, 0.000378682, 0.000377599", \
            "0.000400239, 0.000392335, 0.000390628, 0.000389021, 0.000387527, 0.000386055, 0.000384638", \
            "0.000416188, 0.000405078, 0.000402095, 0.000399243, 0.000396589, 0.000394228, 0.000392176", \
            "0.000430264, 0.000418435, 0.000414817, 0.000411139, 0.000407557, 0.000404239, 0.000401293" \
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
      capacitance : 0.00552913;
      rise_capacitance : 0.00556859;
      rise_capacitance_range (0.00556859, 0.00556859);
      fall_capacitance : 0.00548967;
      fall_capacitance_range (0.00548967, 0.00548967);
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
            "0.394759, 0.52962, 0.611914, 0.740768, 0.949625, 1.29645, 1.87432", \
            "0.420239, 0.555157, 0.637452, 0.766181, 0.974987, 1.32181, 1.89968", \
            "0.448075, 0.582977, 0.665153, 0.793842, 1.00267, 1.34947, 1.9273", \
            "0.497654, 0.63259, 0.714673, 0.843362, 1.05222, 1.39904, 1.97682", \
            "0.569094, 0.703942, 0.786084, 0.91485, 1.12379, 1.47061, 2.04837", \
            "0.68919, 0.831682, 0.914629, 1.04358, 1.25239, 1.5992, 2.17693", \
            "0.877711, 1.04092, 1.12648, 1.25689, 1.46592, 1.81269, 2.39021" \
          );
        }
        rise_transition (delay_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0386454, 0.19469, 0.300648, 0.473122, 0.764167, 1.25666, 2.08371", \
            "0.0391205, 0.194799, 0.300767, 0.473187, 0.764224, 1.25662, 2.08368", \
            "0.039241, 0.194874, 0.300896, 0.473251, 0.764271, 1.25679, 2.08375", \
            "0.0391683, 0.194925, 0.300953, 0.473429, 0.764418, 1.25693, 2.08374", \
            "0.0392044, 0.194864, 0.300869, 0.473886, 0.765115, 1.25717, 2.08378", \
            "0.0465134, 0.199426, 0.30379, 0.475131, 0.765542, 1.25691, 2.08376", \
            "0.0653147, 0.213319, 0.313904, 0.481043, 0.76801, 1.25799, 2.08404" \
          );
        }
        cell_fall (delay_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.366617, 0.522962, 0.596389, 0.698939, 0.862245, 1.13417, 1.58746", \
            "0.396237, 0.552329, 0.625632, 0.72819, 0.891761, 1.16369, 1.61699", \
            "0.428921, 0.584775, 0.658079, 0.760757, 0.924392, 1.19631, 1.6496", \
            "0.489594, 0.645268, 0.718573, 0.821299, 0.984969, 1.25683, 1.71009", \
            "0.589221, 0.744666, 0.817965, 0.920715, 1.08445, 1.35637, 1.80962", \
            "0.781046, 0.946336, 1.02013, 1.1229, 1.28648, 1.5582, 2.0113", \
            "1.10748, 1.29417, 1.37092, 1.47496, 1.63871, 1.91046, 2.36332" \
          );
        }
        fall_transition (delay_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.060684, 0.182737, 0.250257, 0.365106, 0.569575, 0.930141, 1.53906", \
            "0.0607857, 0.182848, 0.25042, 0.365174, 0.56972, 0.930277, 1.53894", \
            "0.0609306, 0.182864, 0.250468, 0.365321, 0.569838, 0.930349, 1.53902", \
            "0.0611314, 0.182826, 0.25053, 0.365643, 0.569861, 0.930522, 1.539", \
            "0.0610848, 0.18268, 0.250445, 0.365801, 0.570672, 0.930926, 1.53919", \
            "0.0758045, 0.188217, 0.253313, 0.367104, 0.570613, 0.930713, 1.5388", \
            "0.105188, 0.204919, 0.265177, 0.373923, 0.573871, 0.931755, 1.53929" \
          );
        }
      }
      internal_power () {
        related_pin : "A";
        rise_power (energy_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0146436, 0.0148625, 0.014925, 0.0149782, 0.0150124, 0.0150339, 0.0150501", \
            "0.0143327, 0.0145542, 0.0146161, 0.0146637, 0.0146943, 0.0147158, 0.0147329", \
            "0.0142147, 0.0144339, 0.0144931, 0.0145365, 0.0145689, 0.0145896, 0.0146057", \
            "0.0141728, 0.014388, 0.0144482, 0.0144916, 0.0145221, 0.0145437, 0.0145595", \
            "0.0143472, 0.0145564, 0.0146154, 0.0146617, 0.0146931, 0.0147183, 0.0147347", \
            "0.014939, 0.015097, 0.0151556, 0.0152061, 0.0152432, 0.0152701, 0.0152894", \
            "0.0165966, 0.0166087, 0.0166602, 0.0167126, 0.0167546, 0.0167841, 0.0168035" \
          );
        }
        fall_power (energy_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0249689, 0.0249174, 0.0249514, 0.0249719, 0.0249812, 0.0250143, 0.0250499", \
            "0.024712, 0.0246479, 0.0246749, 0.0246903, 0.0247178, 0.0247497, 0.0247849", \
            "0.024625, 0.0245497, 0.0245738, 0.0245983, 0.0246303, 0.0246617, 0.0246948", \
            "0.0246158, 0.024533, 0.0245616, 0.0245886, 0.0246192, 0.0246496, 0.024682", \
            "0.0248562, 0.0247728, 0.0248064, 0.0248414, 0.0248732, 0.0249064, 0.0249417", \
            "0.0263254, 0.0260708, 0.0260984, 0.0261345, 0.0261662, 0.0261925, 0.026225", \
            "0.0300078, 0.029379, 0.0293802, 0.0293964, 0.0294172, 0.0294391, 0.029459" \
          );
        }
      }
    }
  }
}
