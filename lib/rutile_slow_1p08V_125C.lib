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
      capacitance : 0.00210902;
      rise_capacitance : 0.0021996;
      rise_capacitance_range (0.00208091, 0.00231828);
      fall_capacitance : 0.00201845;
      fall_capacitance_range (0.00201438, 0.00202252);
    }
    pin (B) {
      direction : input;
      max_transition : 2.5074;
      capacitance : 0.00198924;
      rise_capacitance : 0.00225936;
      rise_capacitance_range (0.00168702, 0.0028317);
      fall_capacitance : 0.00171912;
      fall_capacitance_range (0.00167233, 0.00176592);
    }
    pin (Y) {
      direction : output;
      function : "!A";
      min_capacitance : 0.001;
      max_capacitance : 0.3;
      three_state : "(A&!B)|(!A&B)";
      capacitance : 0.0024905;
      rise_capacitance : 0.00251879;
      rise_capacitance_range (0.00244405, 0.00259353);
      fall_capacitance : 0.0024622;
      fall_capacitance_range (0.00244247, 0.00248194);
      timing () {
        related_pin : "A";
        timing_sense : non_unate;
        timing_type : three_state_enable;
        cell_rise (delay_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.046934, 0.273055, 0.430489, 0.690805, 1.12663, 1.85294, 3.06334", \
            "0.0768576, 0.303318, 0.460665, 0.720912, 1.1567, 1.88291, 3.09327", \
            "0.0975656, 0.330706, 0.488164, 0.748478, 1.18429, 1.91054, 3.12085", \
            "0.125009, 0.384824, 0.542405, 0.802862, 1.23884, 1.96532, 3.17565", \
            "0.152103, 0.490316, 0.650091, 0.910921, 1.34707, 2.07346, 3.28381", \
            "0.154735, 0.652235, 0.8498, 1.12444, 1.56167, 2.28874, 3.4995", \
            "0.0689656, 0.858862, 1.13653, 1.49498, 1.98543, 2.71769, 3.93035" \
          );
        }
        rise_transition (delay_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0395376, 0.350635, 0.567143, 0.925138, 1.52451, 2.52339, 4.18817", \
            "0.0437911, 0.350439, 0.566903, 0.924875, 1.52427, 2.52315, 4.188", \
            "0.0554657, 0.350465, 0.566934, 0.924895, 1.52419, 2.52316, 4.18793", \
            "0.0784643, 0.354294, 0.567154, 0.924928, 1.52432, 2.52317, 4.18782", \
            "0.122207, 0.388174, 0.582615, 0.926722, 1.5246, 2.52318, 4.18778", \
            "0.203425, 0.501497, 0.667872, 0.973257, 1.53403, 2.52323, 4.18765", \
            "0.351699, 0.721263, 0.898434, 1.17374, 1.65828, 2.56541, 4.18782" \
          );
        }
        cell_fall (delay_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0365184, 0.192543, 0.301163, 0.480776, 0.781467, 1.28254, 2.11764", \
            "0.0672889, 0.224849, 0.333435, 0.512993, 0.813645, 1.31468, 2.14971", \
            "0.0885099, 0.255543, 0.364205, 0.54389, 0.844611, 1.34567, 2.18069", \
            "0.117216, 0.31661, 0.425429, 0.605195, 0.906071, 1.40734, 2.24227", \
            "0.14767, 0.429669, 0.547219, 0.727506, 1.02858, 1.52973, 2.36479", \
            "0.15954, 0.597644, 0.756606, 0.966934, 1.27209, 1.77412, 2.60966", \
            "0.0956172, 0.817847, 1.05634, 1.35089, 1.73432, 2.26064, 3.09846" \
          );
        }
        fall_transition (delay_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0259121, 0.232285, 0.375916, 0.613398, 1.011, 1.67361, 2.77786", \
            "0.0321524, 0.23217, 0.375789, 0.613222, 1.01084, 1.67349, 2.77773", \
            "0.043935, 0.232359, 0.375826, 0.613315, 1.01079, 1.67352, 2.77769", \
            "0.0664831, 0.241168, 0.377342, 0.613545, 1.01106, 1.67353, 2.77769", \
            "0.109351, 0.287252, 0.403824, 0.621293, 1.01163, 1.67362, 2.77769", \
            "0.188511, 0.404636, 0.51075, 0.690764, 1.03879, 1.6749, 2.77761", \
            "0.333448, 0.621379, 0.741295, 0.919805, 1.20842, 1.76058, 2.79138" \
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
            "0.0545361, 0.282542, 0.440058, 0.700429, 1.13628, 1.86259, 3.07301", \
            "0.0862146, 0.313369, 0.470791, 0.731093, 1.1669, 1.89317, 3.10355", \
            "0.111202, 0.343749, 0.50108, 0.761344, 1.19711, 1.92335, 3.13369", \
            "0.142378, 0.404745, 0.561938, 0.822048, 1.25768, 1.98383, 3.19409", \
            "0.172469, 0.527151, 0.684157, 0.943858, 1.37906, 2.105, 3.31512", \
            "0.178019, 0.714129, 0.918988, 1.18798, 1.62244, 2.34776, 3.55748", \
            "0.095493, 0.932667, 1.23917, 1.62216, 2.11086, 2.83489, 4.04331" \
          );
        }
        rise_transition (delay_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0399132, 0.350681, 0.567155, 0.925148, 1.52452, 2.52336, 4.18815", \
            "0.0426317, 0.35049, 0.566914, 0.924884, 1.52428, 2.52319, 4.18795", \
            "0.0570995, 0.350547, 0.56696, 0.924845, 1.52426, 2.52315, 4.18792", \
            "0.080956, 0.353147, 0.567156, 0.924919, 1.52431, 2.5232, 4.18784", \
            "0.123428, 0.395988, 0.583094, 0.925478, 1.52467, 2.52326, 4.18767", \
            "0.198069, 0.543527, 0.694823, 0.982427, 1.53227, 2.52314, 4.1877", \
            "0.328377, 0.817247, 1.00033, 1.25017, 1.69511, 2.5683, 4.18762" \
          );
        }
        cell_fall (delay_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0405325, 0.197806, 0.306474, 0.486087, 0.786787, 1.2879, 2.12299", \
            "0.0729768, 0.230397, 0.338878, 0.518383, 0.819043, 1.32016, 2.15519", \
            "0.0954718, 0.262531, 0.370931, 0.550283, 0.850871, 1.35198, 2.18701", \
            "0.124791, 0.327205, 0.435335, 0.614512, 0.914778, 1.41558, 2.25053", \
            "0.154474, 0.449247, 0.565041, 0.743567, 1.04335, 1.54382, 2.37848", \
            "0.16314, 0.620107, 0.788522, 1.00152, 1.30181, 1.80137, 2.63549", \
            "0.0944141, 0.824618, 1.08302, 1.40092, 1.79987, 2.31874, 3.15047" \
          );
        }
        fall_transition (delay_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0261158, 0.232317, 0.37592, 0.613402, 1.011, 1.67361, 2.77786", \
            "0.0320291, 0.23219, 0.375797, 0.613257, 1.01086, 1.67343, 2.77784", \
            "0.0452275, 0.232355, 0.375882, 0.613313, 1.01079, 1.67349, 2.77781", \
            "0.0678302, 0.241965, 0.376952, 0.613433, 1.011, 1.67361, 2.77776", \
            "0.108105, 0.299676, 0.410657, 0.621793, 1.01158, 1.67362, 2.77771", \
            "0.179943, 0.446775, 0.547968, 0.712147, 1.04489, 1.67435, 2.77769", \
            "0.307428, 0.700984, 0.834852, 1.01164, 1.26896, 1.78548, 2.79207" \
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
            "0.0169343, 0.0169343, 0.0169343, 0.0169343, 0.0169343, 0.0169343, 0.0169343", \
            "0.000836951, 0.000836951, 0.000836951, 0.000836951, 0.000836951, 0.000836951, 0.000836951", \
            "-0.00719366, -0.00719366, -0.00719366, -0.00719366, -0.00719366, -0.00719366, -0.00719366", \
            "-0.0225821, -0.0225821, -0.0225821, -0.0225821, -0.0225821, -0.0225821, -0.0225821", \
            "-0.0530478, -0.0530478, -0.0530478, -0.0530478, -0.0530478, -0.0530478, -0.0530478", \
            "-0.113734, -0.113734, -0.113734, -0.113734, -0.113734, -0.113734, -0.113734", \
            "-0.234901, -0.234901, -0.234901, -0.234901, -0.234901, -0.234901, -0.234901" \
          );
        }
        rise_transition (delay_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0187867, 0.0187867, 0.0187867, 0.0187867, 0.0187867, 0.0187867, 0.0187867", \
            "0.0475145, 0.0475145, 0.0475145, 0.0475145, 0.0475145, 0.0475145, 0.0475145", \
            "0.0836298, 0.0836298, 0.0836298, 0.0836298, 0.0836298, 0.0836298, 0.0836298", \
            "0.156855, 0.156855, 0.156855, 0.156855, 0.156855, 0.156855, 0.156855", \
            "0.303978, 0.303978, 0.303978, 0.303978, 0.303978, 0.303978, 0.303978", \
            "0.598097, 0.598097, 0.598097, 0.598097, 0.598097, 0.598097, 0.598097", \
            "1.18667, 1.18667, 1.18667, 1.18667, 1.18667, 1.18667, 1.18667" \
          );
        }
        cell_fall (delay_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0198459, 0.0198459, 0.0198459, 0.0198459, 0.0198459, 0.0198459, 0.0198459", \
            "0.0190306, 0.0190306, 0.0190306, 0.0190306, 0.0190306, 0.0190306, 0.0190306", \
            "0.0161474, 0.0161474, 0.0161474, 0.0161474, 0.0161474, 0.0161474, 0.0161474", \
            "0.0143134, 0.0143134, 0.0143134, 0.0143134, 0.0143134, 0.0143134, 0.0143134", \
            "0.0120213, 0.0120213, 0.0120213, 0.0120213, 0.0120213, 0.0120213, 0.0120213", \
            "0.00802036, 0.00802036, 0.00802036, 0.00802036, 0.00802036, 0.00802036, 0.00802036", \
            "0.000274086, 0.000274086, 0.000274086, 0.000274086, 0.000274086, 0.000274086, 0.000274086" \
          );
        }
        fall_transition (delay_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.012356, 0.012356, 0.012356, 0.012356, 0.012356, 0.012356, 0.012356", \
            "0.0523026, 0.0523026, 0.0523026, 0.0523026, 0.0523026, 0.0523026, 0.0523026", \
            "0.0884616, 0.0884616, 0.0884616, 0.0884616, 0.0884616, 0.0884616, 0.0884616", \
            "0.165168, 0.165168, 0.165168, 0.165168, 0.165168, 0.165168, 0.165168", \
            "0.320378, 0.320378, 0.320378, 0.320378, 0.320378, 0.320378, 0.320378", \
            "0.631093, 0.631093, 0.631093, 0.631093, 0.631093, 0.631093, 0.631093", \
            "1.25284, 1.25284, 1.25284, 1.25284, 1.25284, 1.25284, 1.25284" \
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
            "0.0155217, 0.0155217, 0.0155217, 0.0155217, 0.0155217, 0.0155217, 0.0155217", \
            "0.0145854, 0.0145854, 0.0145854, 0.0145854, 0.0145854, 0.0145854, 0.0145854", \
            "0.000133829, 0.000133829, 0.000133829, 0.000133829, 0.000133829, 0.000133829, 0.000133829", \
            "-0.0187322, -0.0187322, -0.0187322, -0.0187322, -0.0187322, -0.0187322, -0.0187322", \
            "-0.0543936, -0.0543936, -0.0543936, -0.0543936, -0.0543936, -0.0543936, -0.0543936", \
            "-0.124846, -0.124846, -0.124846, -0.124846, -0.124846, -0.124846, -0.124846", \
            "-0.265358, -0.265358, -0.265358, -0.265358, -0.265358, -0.265358, -0.265358" \
          );
        }
        rise_transition (delay_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.00026095, 0.00026095, 0.00026095, 0.00026095, 0.00026095, 0.00026095, 0.00026095", \
            "0.0533451, 0.0533451, 0.0533451, 0.0533451, 0.0533451, 0.0533451, 0.0533451", \
            "0.083833, 0.083833, 0.083833, 0.083833, 0.083833, 0.083833, 0.083833", \
            "0.156967, 0.156967, 0.156967, 0.156967, 0.156967, 0.156967, 0.156967", \
            "0.307078, 0.307078, 0.307078, 0.307078, 0.307078, 0.307078, 0.307078", \
            "0.608804, 0.608804, 0.608804, 0.608804, 0.608804, 0.608804, 0.608804", \
            "1.21313, 1.21313, 1.21313, 1.21313, 1.21313, 1.21313, 1.21313" \
          );
        }
        cell_fall (delay_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0155445, 0.0155445, 0.0155445, 0.0155445, 0.0155445, 0.0155445, 0.0155445", \
            "0.0805008, 0.0805008, 0.0805008, 0.0805008, 0.0805008, 0.0805008, 0.0805008", \
            "0.0385512, 0.0385512, 0.0385512, 0.0385512, 0.0385512, 0.0385512, 0.0385512", \
            "0.0262063, 0.0262063, 0.0262063, 0.0262063, 0.0262063, 0.0262063, 0.0262063", \
            "0.016875, 0.016875, 0.016875, 0.016875, 0.016875, 0.016875, 0.016875", \
            "0.00147114, 0.00147114, 0.00147114, 0.00147114, 0.00147114, 0.00147114, 0.00147114", \
            "-0.0279498, -0.0279498, -0.0279498, -0.0279498, -0.0279498, -0.0279498, -0.0279498" \
          );
        }
        fall_transition (delay_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "3.24284e-05, 3.24284e-05, 3.24284e-05, 3.24284e-05, 3.24284e-05, 3.24284e-05, 3.24284e-05", \
            "0.099598, 0.099598, 0.099598, 0.099598, 0.099598, 0.099598, 0.099598", \
            "0.0953783, 0.0953783, 0.0953783, 0.0953783, 0.0953783, 0.0953783, 0.0953783", \
            "0.163507, 0.163507, 0.163507, 0.163507, 0.163507, 0.163507, 0.163507", \
            "0.320191, 0.320191, 0.320191, 0.320191, 0.320191, 0.320191, 0.320191", \
            "0.640055, 0.640055, 0.640055, 0.640055, 0.640055, 0.640055, 0.640055", \
            "1.28323, 1.28323, 1.28323, 1.28323, 1.28323, 1.28323, 1.28323" \
          );
        }
      }
      internal_power () {
        related_pin : "A";
        rise_power (energy_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.00344099, 0.00344992, 0.00345436, 0.00345844, 0.00345585, 0.00343249, 0.00336779", \
            "0.00341044, 0.00341695, 0.00342046, 0.00342412, 0.00342259, 0.00340216, 0.00334126", \
            "0.00340589, 0.00341095, 0.00341381, 0.00341707, 0.00341627, 0.00339821, 0.00334065", \
            "0.00340283, 0.00340657, 0.00340879, 0.00341162, 0.00341203, 0.00339828, 0.00334736", \
            "0.00340103, 0.00340363, 0.00340532, 0.00340769, 0.00340959, 0.00340265, 0.00336418", \
            "0.00339997, 0.00340171, 0.00340301, 0.00340489, 0.00340736, 0.00340716, 0.00338737", \
            "0.0033993, 0.00340033, 0.00340125, 0.00340265, 0.00340463, 0.00340693, 0.00340381" \
          );
        }
        fall_power (energy_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "-0.000408015, -0.000412492, -0.000414416, -0.000416734, -0.000419386, -0.000422319, -0.000425353", \
            "-0.000463785, -0.000464948, -0.000465589, -0.000466487, -0.000467701, -0.000469232, -0.000471032", \
            "-0.000477199, -0.000478254, -0.000478764, -0.000479503, -0.0004805, -0.000481664, -0.000483067", \
            "-0.000488883, -0.000490398, -0.000490815, -0.000491437, -0.000492286, -0.000493307, -0.000494348", \
            "-0.00049867, -0.000500971, -0.000501353, -0.000501815, -0.00050246, -0.000503121, -0.000503887", \
            "-0.000507603, -0.000509922, -0.000510421, -0.000510846, -0.000511287, -0.000511791, -0.000512369", \
            "-0.000516232, -0.000517496, -0.000518235, -0.000518874, -0.000519416, -0.000519912, -0.00052039" \
          );
        }
      }
      internal_power () {
        related_pin : "B";
        rise_power (energy_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.00340905, 0.00346745, 0.00347401, 0.00347937, 0.0034776, 0.00345486, 0.0033907", \
            "0.00345982, 0.00349785, 0.00350468, 0.00351048, 0.00351008, 0.00349029, 0.00342993", \
            "0.00348514, 0.00350951, 0.00351498, 0.00352004, 0.00352033, 0.00350281, 0.00344568", \
            "0.00352393, 0.0035257, 0.00352842, 0.00353177, 0.00353263, 0.00351911, 0.00346824", \
            "0.00357282, 0.00354895, 0.00354714, 0.00354696, 0.00354724, 0.00353905, 0.00349966", \
            "0.00362325, 0.00358052, 0.0035731, 0.00356761, 0.00356441, 0.00356022, 0.00353758", \
            "0.0036698, 0.00361883, 0.0036069, 0.00359616, 0.00358755, 0.00358155, 0.00357242" \
          );
        }
        fall_power (energy_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.000284998, 0.000326044, 0.000326073, 0.000325221, 0.000323341, 0.000320915, 0.000318213", \
            "0.000338224, 0.000357252, 0.000358458, 0.000358954, 0.000358691, 0.000357418, 0.000356143", \
            "0.000357749, 0.00036577, 0.000366421, 0.000366685, 0.000366555, 0.000365607, 0.000364455", \
            "0.000376954, 0.000375533, 0.000375104, 0.00037461, 0.000374045, 0.000373183, 0.000372105", \
            "0.000394638, 0.000386812, 0.000385114, 0.000383516, 0.000382028, 0.00038056, 0.000379147", \
            "0.000410635, 0.000399578, 0.000396599, 0.00039375, 0.000391099, 0.000388739, 0.000386689", \
            "0.000424735, 0.000412959, 0.000409341, 0.000405663, 0.000402079, 0.000398761, 0.000395813" \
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
