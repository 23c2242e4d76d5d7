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
      capacitance : 0.00453662;
      rise_capacitance : 0.00455019;
      rise_capacitance_range (0.00390112, 0.00525708);
      fall_capacitance : 0.00452305;
      fall_capacitance_range (0.00392154, 0.00512491);
    }
    pin (B) {
      direction : input;
      max_transition : 2.5074;
      capacitance : 0.00454809;
      rise_capacitance : 0.00458551;
      rise_capacitance_range (0.00422784, 0.0049238);
      fall_capacitance : 0.00451067;
      fall_capacitance_range (0.00421735, 0.00480195);
    }
    pin (C) {
      direction : input;
      max_transition : 2.5074;
      capacitance : 0.00220733;
      rise_capacitance : 0.00218882;
      rise_capacitance_range (0.00163938, 0.0026704);
      fall_capacitance : 0.00222585;
      fall_capacitance_range (0.00177567, 0.00267055);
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
            "0.112217, 0.229634, 0.305667, 0.430597, 0.639206, 0.986397, 1.56469", \
            "0.141572, 0.258688, 0.334698, 0.459667, 0.668257, 1.01543, 1.59373", \
            "0.172477, 0.289336, 0.36539, 0.490445, 0.699071, 1.04631, 1.62461", \
            "0.224803, 0.343597, 0.419655, 0.544662, 0.753321, 1.10058, 1.67883", \
            "0.298313, 0.421538, 0.498057, 0.623401, 0.83213, 1.17939, 1.75757", \
            "0.395332, 0.52963, 0.605606, 0.730847, 0.940371, 1.28788, 1.86598", \
            "0.519654, 0.677245, 0.753292, 0.878265, 1.08715, 1.43474, 2.01402" \
          );
        }
        rise_transition (delay_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0312915, 0.179459, 0.286669, 0.4644, 0.762172, 1.25861, 2.08599", \
            "0.0315362, 0.179441, 0.286623, 0.464359, 0.762142, 1.25857, 2.08594", \
            "0.0323121, 0.179489, 0.286674, 0.464362, 0.762189, 1.25854, 2.08585", \
            "0.0370213, 0.180774, 0.287208, 0.464649, 0.762263, 1.25873, 2.08589", \
            "0.0467648, 0.186304, 0.290336, 0.467069, 0.76326, 1.25908, 2.08585", \
            "0.0642639, 0.194872, 0.296802, 0.470974, 0.766392, 1.26102, 2.08665", \
            "0.0893556, 0.218077, 0.311442, 0.477972, 0.770239, 1.26447, 2.08992" \
          );
        }
        cell_fall (delay_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.143844, 0.247689, 0.308362, 0.407066, 0.571187, 0.843914, 1.29764", \
            "0.169244, 0.272877, 0.333494, 0.432086, 0.596134, 0.868855, 1.32259", \
            "0.198419, 0.301996, 0.362622, 0.461242, 0.625336, 0.898029, 1.35181", \
            "0.252712, 0.358353, 0.419058, 0.517717, 0.681862, 0.954543, 1.40833", \
            "0.328695, 0.440862, 0.502645, 0.602187, 0.766352, 1.03891, 1.49257", \
            "0.42766, 0.551752, 0.61348, 0.712777, 0.878091, 1.15221, 1.60568", \
            "0.552418, 0.698552, 0.762444, 0.861741, 1.02629, 1.29975, 1.75504" \
          );
        }
        fall_transition (delay_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0353634, 0.142502, 0.218824, 0.348662, 0.567572, 0.932973, 1.54209", \
            "0.0355268, 0.142662, 0.218721, 0.348579, 0.567458, 0.932876, 1.54196", \
            "0.0358137, 0.142981, 0.218821, 0.348658, 0.567487, 0.932876, 1.54193", \
            "0.0404872, 0.145907, 0.220501, 0.348873, 0.567577, 0.933109, 1.54189", \
            "0.0486799, 0.155096, 0.228535, 0.354451, 0.569876, 0.933494, 1.54191", \
            "0.0661222, 0.168247, 0.238381, 0.361937, 0.575924, 0.937636, 1.54429", \
            "0.0907671, 0.193592, 0.260054, 0.376141, 0.58348, 0.943347, 1.54976" \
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
            "0.110654, 0.227902, 0.303908, 0.428841, 0.63746, 0.984679, 1.563", \
            "0.142605, 0.258881, 0.334735, 0.459658, 0.668254, 1.01545, 1.59374", \
            "0.172463, 0.288755, 0.364492, 0.489188, 0.697605, 1.04482, 1.62306", \
            "0.222758, 0.341113, 0.416928, 0.54169, 0.75012, 1.09709, 1.67521", \
            "0.295393, 0.419139, 0.495124, 0.620148, 0.828603, 1.17568, 1.75396", \
            "0.396021, 0.529906, 0.606004, 0.731397, 0.939941, 1.28729, 1.86537", \
            "0.529183, 0.685135, 0.761957, 0.887165, 1.09599, 1.44314, 2.02163" \
          );
        }
        rise_transition (delay_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0300677, 0.179405, 0.286616, 0.464336, 0.762146, 1.25852, 2.08596", \
            "0.0303939, 0.179411, 0.286615, 0.464325, 0.762095, 1.25854, 2.08596", \
            "0.0306787, 0.179619, 0.286717, 0.464412, 0.762133, 1.25857, 2.08591", \
            "0.0346253, 0.180353, 0.287186, 0.464798, 0.762388, 1.25862, 2.08587", \
            "0.0429708, 0.183524, 0.288567, 0.46632, 0.763461, 1.25903, 2.08598", \
            "0.0595477, 0.189, 0.292582, 0.468654, 0.76471, 1.26002, 2.08646", \
            "0.0844459, 0.207071, 0.303135, 0.47331, 0.767898, 1.26259, 2.08815" \
          );
        }
        cell_fall (delay_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.139433, 0.24324, 0.303926, 0.402654, 0.566844, 0.839626, 1.2935", \
            "0.167372, 0.271153, 0.331814, 0.430482, 0.594625, 0.867427, 1.32132", \
            "0.193776, 0.297562, 0.358213, 0.456903, 0.621062, 0.893875, 1.34778", \
            "0.240715, 0.346788, 0.407397, 0.505966, 0.670175, 0.942987, 1.39696", \
            "0.309042, 0.421461, 0.48287, 0.581994, 0.746183, 1.01899, 1.47285", \
            "0.401373, 0.525333, 0.587534, 0.686935, 0.851553, 1.12481, 1.57864", \
            "0.521575, 0.666492, 0.73153, 0.831686, 0.996421, 1.26954, 1.72382" \
          );
        }
        fall_transition (delay_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0333152, 0.141421, 0.21873, 0.348579, 0.567477, 0.932863, 1.54211", \
            "0.0336224, 0.141361, 0.218676, 0.348534, 0.56739, 0.932803, 1.542", \
            "0.0337569, 0.14157, 0.218841, 0.348649, 0.567489, 0.932745, 1.54191", \
            "0.0373177, 0.142944, 0.219596, 0.349232, 0.567854, 0.933098, 1.54192", \
            "0.0454631, 0.148049, 0.222924, 0.351749, 0.569253, 0.933763, 1.54207", \
            "0.0614668, 0.158789, 0.230165, 0.35617, 0.571886, 0.935918, 1.5433", \
            "0.0855379, 0.181908, 0.247387, 0.365855, 0.577458, 0.939541, 1.54648" \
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
            "0.0986763, 0.215606, 0.291127, 0.415592, 0.623735, 0.970655, 1.5487", \
            "0.129222, 0.245779, 0.321422, 0.445958, 0.654267, 1.00122, 1.57927", \
            "0.159911, 0.276022, 0.351839, 0.476617, 0.685063, 1.03204, 1.61011", \
            "0.208232, 0.326685, 0.402452, 0.527239, 0.73564, 1.08271, 1.66072", \
            "0.275113, 0.399401, 0.475451, 0.600325, 0.808562, 1.15524, 1.7331", \
            "0.362058, 0.501136, 0.576816, 0.70156, 0.910106, 1.25707, 1.83468", \
            "0.471337, 0.640794, 0.718533, 0.842964, 1.05098, 1.39777, 1.97601" \
          );
        }
        rise_transition (delay_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0329928, 0.178625, 0.28573, 0.463518, 0.761318, 1.25776, 2.08521", \
            "0.0333773, 0.178705, 0.285835, 0.463573, 0.761398, 1.25772, 2.0851", \
            "0.0355939, 0.179001, 0.285896, 0.463692, 0.761428, 1.25779, 2.08524", \
            "0.0442841, 0.180867, 0.286602, 0.46399, 0.761548, 1.25792, 2.08526", \
            "0.0599907, 0.185351, 0.289157, 0.466181, 0.762851, 1.25827, 2.08521", \
            "0.0835628, 0.194326, 0.294089, 0.469302, 0.76523, 1.25995, 2.08591", \
            "0.117051, 0.219109, 0.308453, 0.475315, 0.76879, 1.26308, 2.08851" \
          );
        }
        cell_fall (delay_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.124125, 0.227462, 0.288182, 0.386522, 0.550177, 0.822463, 1.2758", \
            "0.151588, 0.254906, 0.315664, 0.413982, 0.577648, 0.849974, 1.30337", \
            "0.181243, 0.284514, 0.345286, 0.443647, 0.607359, 0.87969, 1.33308", \
            "0.232035, 0.337967, 0.398315, 0.496604, 0.660319, 0.932708, 1.38619", \
            "0.301434, 0.413835, 0.475291, 0.574798, 0.738494, 1.01073, 1.46417", \
            "0.390815, 0.516491, 0.579906, 0.679262, 0.84387, 1.1175, 1.57067", \
            "0.504138, 0.656792, 0.724638, 0.825603, 0.989821, 1.2625, 1.71698" \
          );
        }
        fall_transition (delay_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.036771, 0.142709, 0.218623, 0.34736, 0.566193, 0.931618, 1.54074", \
            "0.0371929, 0.14294, 0.218748, 0.347457, 0.56629, 0.931572, 1.5409", \
            "0.0380649, 0.143267, 0.218973, 0.347615, 0.566397, 0.931801, 1.54071", \
            "0.0460544, 0.145552, 0.220116, 0.348171, 0.56669, 0.93193, 1.54085", \
            "0.0607082, 0.153444, 0.226086, 0.352279, 0.568719, 0.932298, 1.5409", \
            "0.0831123, 0.167097, 0.235139, 0.358506, 0.572569, 0.936004, 1.54262", \
            "0.115158, 0.19616, 0.255391, 0.370521, 0.578959, 0.940059, 1.54702" \
          );
        }
      }
      internal_power () {
        related_pin : "A";
        rise_power (energy_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.00243281, 0.00276336, 0.00279589, 0.00281375, 0.0028184, 0.00277454, 0.00257891", \
            "0.00216474, 0.0024679, 0.00251161, 0.00253903, 0.00255292, 0.00252362, 0.00235546", \
            "0.00205564, 0.0023301, 0.00238032, 0.00241808, 0.00244115, 0.00242805, 0.00228665", \
            "0.00201, 0.00224435, 0.00229968, 0.00234623, 0.00238117, 0.00238943, 0.00229401", \
            "0.00214743, 0.00231691, 0.00237276, 0.00242581, 0.00247139, 0.00250205, 0.00247024", \
            "0.00270413, 0.00277744, 0.00282588, 0.00287856, 0.00292911, 0.00297284, 0.00299475", \
            "0.00421895, 0.00414512, 0.00417475, 0.00421531, 0.00426288, 0.00431066, 0.004353" \
          );
        }
        fall_power (energy_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0092499, 0.00958772, 0.00963204, 0.00966912, 0.00969774, 0.00968208, 0.00951842", \
            "0.00899067, 0.00930288, 0.00935139, 0.00939002, 0.00942154, 0.00941673, 0.00927956", \
            "0.00892445, 0.00921389, 0.0092673, 0.0093112, 0.00934576, 0.00935192, 0.0092389", \
            "0.0089348, 0.00918281, 0.00924102, 0.00929139, 0.00933359, 0.0093537, 0.00928174", \
            "0.00912012, 0.0092979, 0.00935741, 0.00941219, 0.00946033, 0.00949596, 0.00947775", \
            "0.0097245, 0.0097858, 0.00983836, 0.00989218, 0.00994157, 0.00998311, 0.0100069", \
            "0.0112689, 0.0111603, 0.0111928, 0.0112367, 0.0112834, 0.0113269, 0.0113634" \
          );
        }
      }
      internal_power () {
        related_pin : "B";
        rise_power (energy_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.00200872, 0.00231333, 0.00234994, 0.00237525, 0.00238757, 0.00235063, 0.00216049", \
            "0.00187099, 0.00216125, 0.00220338, 0.00223347, 0.00225111, 0.00222745, 0.00206363", \
            "0.00181286, 0.0020842, 0.00213254, 0.00216924, 0.00219376, 0.00218316, 0.00204477", \
            "0.00177747, 0.00201574, 0.00207079, 0.00211646, 0.002151, 0.00216012, 0.00206617", \
            "0.00185653, 0.00203599, 0.00209345, 0.00214678, 0.00219224, 0.00222272, 0.00219157", \
            "0.00229018, 0.00237561, 0.00242487, 0.00247873, 0.00253061, 0.00257546, 0.00259862", \
            "0.00362135, 0.00356921, 0.00359999, 0.00364189, 0.00369035, 0.00373895, 0.00378226" \
          );
        }
        fall_power (energy_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.00994891, 0.010278, 0.0103316, 0.0103799, 0.0104211, 0.0104188, 0.0102685", \
            "0.0098372, 0.0101502, 0.0102039, 0.0102517, 0.0102941, 0.0103027, 0.0101788", \
            "0.00980234, 0.0100993, 0.0101566, 0.0102072, 0.0102527, 0.0102711, 0.0101715", \
            "0.00979798, 0.0100607, 0.0101229, 0.0101784, 0.0102287, 0.0102615, 0.0102026", \
            "0.00991206, 0.0101084, 0.0101726, 0.0102329, 0.0102881, 0.0103336, 0.0103283", \
            "0.0103942, 0.0104809, 0.0105378, 0.0105963, 0.0106532, 0.0107037, 0.0107386", \
            "0.0117847, 0.011711, 0.011748, 0.0117949, 0.0118462, 0.0118963, 0.0119421" \
          );
        }
      }
      internal_power () {
        related_pin : "C";
        rise_power (energy_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.00289843, 0.00320607, 0.00323445, 0.00325121, 0.00325521, 0.00321102, 0.00301503", \
            "0.00272985, 0.00300793, 0.00305019, 0.00307882, 0.00309305, 0.0030648, 0.00289716", \
            "0.00268272, 0.00293311, 0.00298312, 0.00302173, 0.00304626, 0.00303372, 0.00289302", \
            "0.00273736, 0.00294186, 0.00299595, 0.00304316, 0.00307892, 0.00308825, 0.00299304", \
            "0.00302691, 0.00316085, 0.00321322, 0.00326405, 0.0033086, 0.00333858, 0.00330662", \
            "0.0038057, 0.00383263, 0.00387478, 0.00392213, 0.00396931, 0.00401041, 0.00403041", \
            "0.00559779, 0.00545103, 0.00547233, 0.00550657, 0.00554847, 0.00559136, 0.00562959" \
          );
        }
        fall_power (energy_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.00734169, 0.00765064, 0.00768409, 0.00770837, 0.00772151, 0.00768796, 0.00750437", \
            "0.0071609, 0.00744714, 0.00748832, 0.00751846, 0.00753764, 0.007519, 0.00736473", \
            "0.00713232, 0.00739612, 0.00744534, 0.00748327, 0.00750914, 0.00750322, 0.00737565", \
            "0.00720942, 0.00742595, 0.00748186, 0.00752728, 0.00756244, 0.00757424, 0.00749045", \
            "0.00751298, 0.00764654, 0.00770247, 0.00775436, 0.00779646, 0.00782698, 0.00780153", \
            "0.00828075, 0.00828859, 0.00833484, 0.00838387, 0.00843055, 0.00846887, 0.00848875", \
            "0.0100343, 0.00984551, 0.00986915, 0.00990574, 0.0099477, 0.00998753, 0.0100216" \
          );
        }
      }
    }
  }
}
