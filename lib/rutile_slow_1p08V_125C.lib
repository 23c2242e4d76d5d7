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
      capacitance : 0.00453675;
      rise_capacitance : 0.00455026;
      rise_capacitance_range (0.00390088, 0.00525708);
      fall_capacitance : 0.00452324;
      fall_capacitance_range (0.00392151, 0.00512531);
    }
    pin (B) {
      direction : input;
      max_transition : 2.5074;
      capacitance : 0.00454846;
      rise_capacitance : 0.00458573;
      rise_capacitance_range (0.00422806, 0.00492403);
      fall_capacitance : 0.00451119;
      fall_capacitance_range (0.00421747, 0.00480258);
    }
    pin (C) {
      direction : input;
      max_transition : 2.5074;
      capacitance : 0.00220736;
      rise_capacitance : 0.00218875;
      rise_capacitance_range (0.00163913, 0.0026704);
      fall_capacitance : 0.00222597;
      fall_capacitance_range (0.001776, 0.00267075);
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
            "0.143845, 0.247691, 0.308362, 0.40706, 0.571193, 0.843957, 1.29796", \
            "0.16924, 0.272863, 0.333488, 0.43209, 0.596164, 0.868843, 1.32279", \
            "0.198422, 0.301981, 0.362601, 0.461246, 0.625308, 0.898018, 1.35196", \
            "0.252744, 0.35835, 0.419075, 0.517688, 0.68184, 0.95452, 1.40841", \
            "0.328847, 0.440872, 0.502623, 0.602179, 0.766264, 1.03891, 1.4926", \
            "0.427596, 0.551698, 0.613457, 0.712834, 0.878016, 1.15221, 1.60568", \
            "0.5524, 0.698556, 0.762478, 0.861772, 1.02628, 1.29975, 1.75504" \
          );
        }
        fall_transition (delay_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.035365, 0.142501, 0.218808, 0.348683, 0.567565, 0.932974, 1.54218", \
            "0.0355825, 0.14266, 0.218715, 0.348543, 0.56741, 0.932738, 1.54203", \
            "0.0358746, 0.142902, 0.218802, 0.348653, 0.567472, 0.932766, 1.54193", \
            "0.0405132, 0.145874, 0.220432, 0.349067, 0.567779, 0.933088, 1.54189", \
            "0.0489162, 0.155086, 0.228469, 0.354424, 0.569995, 0.933494, 1.54191", \
            "0.0659811, 0.168061, 0.238154, 0.362042, 0.576027, 0.937633, 1.54429", \
            "0.0910279, 0.193614, 0.26001, 0.375824, 0.583822, 0.943129, 1.54975" \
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
            "0.139439, 0.243325, 0.304045, 0.4028, 0.566996, 0.839857, 1.29394", \
            "0.167375, 0.271281, 0.331963, 0.430659, 0.594846, 0.867701, 1.32175", \
            "0.193783, 0.29766, 0.358383, 0.457094, 0.621295, 0.894145, 1.34823", \
            "0.240745, 0.347067, 0.407808, 0.50646, 0.670633, 0.943439, 1.39741", \
            "0.309092, 0.42174, 0.483311, 0.582504, 0.746727, 1.01959, 1.47356", \
            "0.40136, 0.525372, 0.587668, 0.687015, 0.851726, 1.12494, 1.57879", \
            "0.521522, 0.666469, 0.731509, 0.831643, 0.996499, 1.26948, 1.7239" \
          );
        }
        fall_transition (delay_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0333121, 0.141415, 0.218727, 0.348574, 0.567473, 0.932874, 1.54211", \
            "0.0335956, 0.141428, 0.218622, 0.34853, 0.567392, 0.932801, 1.54188", \
            "0.0337583, 0.141517, 0.218854, 0.348641, 0.567486, 0.932808, 1.54184", \
            "0.0373102, 0.142812, 0.219844, 0.349215, 0.567711, 0.933059, 1.54182", \
            "0.0453276, 0.148057, 0.222917, 0.352073, 0.569258, 0.933757, 1.54192", \
            "0.0613755, 0.158764, 0.23028, 0.356296, 0.571849, 0.936008, 1.54331", \
            "0.0854923, 0.181892, 0.247146, 0.365866, 0.577451, 0.939338, 1.5464" \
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
            "0.124125, 0.227661, 0.288448, 0.386833, 0.550551, 0.8229, 1.27647", \
            "0.151585, 0.255075, 0.315895, 0.414284, 0.578007, 0.850364, 1.30395", \
            "0.181234, 0.284682, 0.345511, 0.44391, 0.607675, 0.880045, 1.33365", \
            "0.232046, 0.337967, 0.398394, 0.496892, 0.660658, 0.933124, 1.38669", \
            "0.301485, 0.41382, 0.475557, 0.575176, 0.738982, 1.01125, 1.46484", \
            "0.390825, 0.516723, 0.580154, 0.679686, 0.844483, 1.1182, 1.57145", \
            "0.504215, 0.657024, 0.72493, 0.82609, 0.990338, 1.26324, 1.71793" \
          );
        }
        fall_transition (delay_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0367812, 0.142742, 0.21866, 0.34736, 0.566193, 0.931615, 1.5408", \
            "0.0372001, 0.142866, 0.218714, 0.347458, 0.566226, 0.931703, 1.5409", \
            "0.0380798, 0.143296, 0.218989, 0.347544, 0.566372, 0.931723, 1.54071", \
            "0.0460577, 0.145838, 0.22037, 0.348244, 0.56668, 0.931957, 1.54085", \
            "0.0608419, 0.153515, 0.226064, 0.352181, 0.568701, 0.932298, 1.5409", \
            "0.0831353, 0.167039, 0.234824, 0.358453, 0.57275, 0.936004, 1.54262", \
            "0.115156, 0.19712, 0.255456, 0.370334, 0.578412, 0.940059, 1.54702" \
          );
        }
      }
      internal_power () {
        related_pin : "A";
        rise_power (energy_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.00243328, 0.00276979, 0.00280424, 0.00282423, 0.00283716, 0.00284694, 0.00285628", \
            "0.00216517, 0.00247399, 0.00251962, 0.00254905, 0.00256879, 0.00258117, 0.00259196", \
            "0.00205604, 0.0023359, 0.00238803, 0.00242776, 0.00245516, 0.00247441, 0.00248891", \
            "0.00201034, 0.00224965, 0.00230685, 0.00235536, 0.0023931, 0.0024205, 0.002441", \
            "0.0021477, 0.00232144, 0.00237908, 0.0024341, 0.00248176, 0.00251939, 0.00254765", \
            "0.00270433, 0.00278099, 0.00283103, 0.00288561, 0.00293824, 0.0029844, 0.00302137", \
            "0.00421907, 0.00414763, 0.00417855, 0.00422079, 0.0042704, 0.0043204, 0.00436557" \
          );
        }
        fall_power (energy_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.00925206, 0.00961789, 0.00967135, 0.0097174, 0.00975913, 0.00979959, 0.00983866", \
            "0.00899226, 0.00932815, 0.00938525, 0.009432, 0.00947455, 0.00951419, 0.00955241", \
            "0.00892585, 0.00923597, 0.0092969, 0.00934836, 0.0093933, 0.00943417, 0.00947266", \
            "0.00893565, 0.00920046, 0.00926517, 0.00932287, 0.00937238, 0.00941461, 0.00945433", \
            "0.00912186, 0.00931122, 0.0093755, 0.00943644, 0.00949034, 0.00953606, 0.00957541", \
            "0.00972319, 0.00979259, 0.00985005, 0.00990767, 0.00996121, 0.0100078, 0.0100468", \
            "0.0112691, 0.011166, 0.0112004, 0.011246, 0.0112955, 0.0113417, 0.011381" \
          );
        }
      }
      internal_power () {
        related_pin : "B";
        rise_power (energy_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0020093, 0.00232128, 0.00236028, 0.00238815, 0.0024091, 0.00242603, 0.00244093", \
            "0.00187152, 0.0021688, 0.0022133, 0.00224586, 0.00226974, 0.00228814, 0.00230364", \
            "0.00181335, 0.00209138, 0.00214208, 0.00218121, 0.00221046, 0.00223256, 0.00225038", \
            "0.00177789, 0.00202229, 0.00207966, 0.00212774, 0.0021655, 0.00219413, 0.00221643", \
            "0.00185686, 0.00204161, 0.00210126, 0.00215702, 0.002205, 0.00224286, 0.00227225", \
            "0.00229042, 0.00238002, 0.00243125, 0.00248743, 0.00254184, 0.00258955, 0.00262824", \
            "0.0036215, 0.00357233, 0.0036047, 0.00364866, 0.00369958, 0.00375086, 0.0037974" \
          );
        }
        fall_power (energy_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.00995177, 0.010318, 0.0103836, 0.0104436, 0.0105008, 0.010556, 0.0106096", \
            "0.00983964, 0.0101855, 0.0102508, 0.0103102, 0.0103667, 0.0104213, 0.0104742", \
            "0.00980441, 0.0101317, 0.0102001, 0.0102623, 0.0103206, 0.010376, 0.0104293", \
            "0.0098007, 0.0100893, 0.0101614, 0.0102283, 0.01029, 0.0103474, 0.0104016", \
            "0.0099134, 0.0101302, 0.0102035, 0.0102738, 0.0103389, 0.0103988, 0.0104535", \
            "0.0103963, 0.0104954, 0.010558, 0.010625, 0.01069, 0.0107496, 0.0108036", \
            "0.0117852, 0.0117197, 0.0117605, 0.0118129, 0.0118705, 0.0119279, 0.0119801" \
          );
        }
      }
      internal_power () {
        related_pin : "C";
        rise_power (energy_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.00289854, 0.00320771, 0.00323662, 0.00325421, 0.00326515, 0.00327258, 0.00327838", \
            "0.00272996, 0.00300948, 0.00305229, 0.00308161, 0.00310041, 0.00311206, 0.00312044", \
            "0.00268282, 0.0029346, 0.00298513, 0.00302438, 0.003052, 0.00307023, 0.00308281", \
            "0.00273745, 0.00294321, 0.00299783, 0.00304564, 0.00308294, 0.00311, 0.00312828", \
            "0.00302698, 0.00316199, 0.00321485, 0.00326627, 0.0033116, 0.0033473, 0.00337345", \
            "0.00380575, 0.0038335, 0.00387608, 0.00392398, 0.00397185, 0.00401414, 0.00404791", \
            "0.00559782, 0.00545163, 0.00547327, 0.00550799, 0.00555055, 0.00559429, 0.00563413" \
          );
        }
        fall_power (energy_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.00734243, 0.00766077, 0.00769734, 0.00772446, 0.00774586, 0.00776364, 0.00777865", \
            "0.00716143, 0.00745659, 0.00750057, 0.00753362, 0.00755917, 0.00757929, 0.00759579", \
            "0.00713277, 0.0074046, 0.00745688, 0.00749714, 0.00752802, 0.00755212, 0.0075715", \
            "0.00720888, 0.00743327, 0.00749155, 0.00754047, 0.00757891, 0.00760868, 0.00763118", \
            "0.00751228, 0.00765308, 0.00771039, 0.00776446, 0.00781097, 0.00784768, 0.00787577", \
            "0.00828159, 0.0082947, 0.00834057, 0.00839237, 0.0084414, 0.00848295, 0.00851569", \
            "0.0100342, 0.00984834, 0.00987298, 0.00991167, 0.00995573, 0.00999791, 0.0100342" \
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
      capacitance : 0.00210738;
      rise_capacitance : 0.00219803;
      rise_capacitance_range (0.0020792, 0.00231686);
      fall_capacitance : 0.00201673;
      fall_capacitance_range (0.00201267, 0.0020208);
    }
    pin (B) {
      direction : input;
      max_transition : 2.5074;
      capacitance : 0.00197887;
      rise_capacitance : 0.00224637;
      rise_capacitance_range (0.00167892, 0.00281382);
      fall_capacitance : 0.00171137;
      fall_capacitance_range (0.00166432, 0.00175843);
    }
    pin (Y) {
      direction : output;
      function : "!A";
      min_capacitance : 0.001;
      max_capacitance : 0.3;
      three_state : "(A&!B)|(!A&B)";
      capacitance : 0.00248488;
      rise_capacitance : 0.00251317;
      rise_capacitance_range (0.00243858, 0.00258775);
      fall_capacitance : 0.00245659;
      fall_capacitance_range (0.002437, 0.00247618);
      timing () {
        related_pin : "A";
        timing_sense : non_unate;
        timing_type : three_state_enable;
        cell_rise (delay_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0468806, 0.273003, 0.430436, 0.690751, 1.12658, 1.85288, 3.06328", \
            "0.0767996, 0.303266, 0.460612, 0.72086, 1.15664, 1.88285, 3.09322", \
            "0.0974916, 0.330667, 0.488101, 0.748429, 1.18423, 1.91049, 3.1208", \
            "0.124897, 0.384761, 0.542353, 0.80281, 1.23879, 1.96527, 3.17559", \
            "0.151919, 0.490259, 0.650029, 0.910867, 1.34704, 2.07341, 3.28376", \
            "0.154462, 0.652137, 0.849725, 1.12437, 1.56167, 2.28867, 3.49944", \
            "0.0684924, 0.858745, 1.13645, 1.49492, 1.98538, 2.71764, 3.9303" \
          );
        }
        rise_transition (delay_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0394608, 0.350559, 0.567065, 0.925064, 1.52444, 2.5233, 4.1881", \
            "0.0437188, 0.350372, 0.566829, 0.924795, 1.52416, 2.52307, 4.18792", \
            "0.0553917, 0.350449, 0.566854, 0.924816, 1.5241, 2.52308, 4.18785", \
            "0.0783734, 0.354208, 0.567057, 0.924874, 1.52424, 2.52304, 4.18774", \
            "0.122149, 0.388186, 0.582577, 0.92665, 1.52431, 2.52312, 4.18769", \
            "0.203316, 0.502238, 0.667536, 0.972635, 1.53417, 2.52311, 4.18758", \
            "0.351491, 0.721205, 0.898398, 1.17369, 1.65821, 2.56534, 4.18773" \
          );
        }
        cell_fall (delay_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0364844, 0.192509, 0.301129, 0.480742, 0.781432, 1.28251, 2.1176", \
            "0.0672521, 0.224817, 0.333401, 0.512961, 0.813611, 1.31465, 2.14967", \
            "0.0884533, 0.255507, 0.364171, 0.543856, 0.844556, 1.34563, 2.18066", \
            "0.117108, 0.316575, 0.425391, 0.605161, 0.906037, 1.40731, 2.24226", \
            "0.147524, 0.429645, 0.547187, 0.727473, 1.02854, 1.52969, 2.36477", \
            "0.159299, 0.597584, 0.75656, 0.966898, 1.27205, 1.77408, 2.60963", \
            "0.0951952, 0.817759, 1.05627, 1.35084, 1.73428, 2.26061, 3.09843" \
          );
        }
        fall_transition (delay_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0258617, 0.232233, 0.375865, 0.613347, 1.01094, 1.67356, 2.77781", \
            "0.0320484, 0.232133, 0.375738, 0.613156, 1.01079, 1.67344, 2.77769", \
            "0.0438854, 0.232309, 0.375774, 0.613265, 1.0108, 1.67347, 2.77764", \
            "0.0664063, 0.241083, 0.377265, 0.613494, 1.01101, 1.67347, 2.77758", \
            "0.109255, 0.287208, 0.404212, 0.621246, 1.01159, 1.67356, 2.77766", \
            "0.188386, 0.404589, 0.510713, 0.690739, 1.03873, 1.67484, 2.77756", \
            "0.333235, 0.621329, 0.741235, 0.919778, 1.20839, 1.76054, 2.79133" \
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
            "0.0543373, 0.282332, 0.439846, 0.700217, 1.13607, 1.86238, 3.07279", \
            "0.086011, 0.313158, 0.47058, 0.730883, 1.16669, 1.89295, 3.10334", \
            "0.110942, 0.343539, 0.500871, 0.761131, 1.1969, 1.92313, 3.13349", \
            "0.142035, 0.404537, 0.561726, 0.821837, 1.25746, 1.98361, 3.19388", \
            "0.172, 0.526933, 0.683933, 0.943646, 1.37885, 2.10479, 3.31491", \
            "0.177441, 0.713868, 0.918748, 1.18777, 1.62223, 2.34755, 3.55726", \
            "0.0944758, 0.932298, 1.23887, 1.62191, 2.11065, 2.83467, 4.0431" \
          );
        }
        rise_transition (delay_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0398302, 0.350603, 0.567076, 0.925073, 1.52444, 2.52329, 4.18808", \
            "0.0426094, 0.350407, 0.566825, 0.924796, 1.5242, 2.52311, 4.18786", \
            "0.0570743, 0.350469, 0.566881, 0.924809, 1.52418, 2.52305, 4.18779", \
            "0.080934, 0.353083, 0.567077, 0.924846, 1.5242, 2.52311, 4.18775", \
            "0.123435, 0.395914, 0.58306, 0.925409, 1.52459, 2.52318, 4.18761", \
            "0.198028, 0.543588, 0.694815, 0.982389, 1.5322, 2.52306, 4.18762", \
            "0.328444, 0.817341, 1.00036, 1.25023, 1.6951, 2.56824, 4.18755" \
          );
        }
        cell_fall (delay_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0403966, 0.19766, 0.306327, 0.48594, 0.786639, 1.28775, 2.12284", \
            "0.0728132, 0.230252, 0.338733, 0.518237, 0.818897, 1.32002, 2.15505", \
            "0.095267, 0.262386, 0.370785, 0.550138, 0.850722, 1.35183, 2.18686", \
            "0.124497, 0.327062, 0.435189, 0.614366, 0.914632, 1.41544, 2.25038", \
            "0.15407, 0.449082, 0.564891, 0.743421, 1.0432, 1.54367, 2.37833", \
            "0.162528, 0.619853, 0.788349, 1.00137, 1.30167, 1.80122, 2.63534", \
            "0.093451, 0.824309, 1.08277, 1.40072, 1.79971, 2.31859, 3.15033" \
          );
        }
        fall_transition (delay_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0260648, 0.232266, 0.375869, 0.61335, 1.01094, 1.67356, 2.77781", \
            "0.0320355, 0.232142, 0.375752, 0.613193, 1.01081, 1.67338, 2.7778", \
            "0.0452012, 0.232305, 0.375831, 0.613263, 1.01075, 1.67344, 2.77776", \
            "0.0678263, 0.241973, 0.376906, 0.613387, 1.01095, 1.67359, 2.7777", \
            "0.108128, 0.299704, 0.410669, 0.621764, 1.01153, 1.67356, 2.77767", \
            "0.180033, 0.446838, 0.547971, 0.712157, 1.04486, 1.6743, 2.77764", \
            "0.307426, 0.70108, 0.834924, 1.01169, 1.26899, 1.78547, 2.79203" \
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
            "0.0169365, 0.0169365, 0.0169365, 0.0169365, 0.0169365, 0.0169365, 0.0169365", \
            "0.0008418, 0.0008418, 0.0008418, 0.0008418, 0.0008418, 0.0008418, 0.0008418", \
            "-0.00719021, -0.00719021, -0.00719021, -0.00719021, -0.00719021, -0.00719021, -0.00719021", \
            "-0.0225804, -0.0225804, -0.0225804, -0.0225804, -0.0225804, -0.0225804, -0.0225804", \
            "-0.0530489, -0.0530489, -0.0530489, -0.0530489, -0.0530489, -0.0530489, -0.0530489", \
            "-0.113732, -0.113732, -0.113732, -0.113732, -0.113732, -0.113732, -0.113732", \
            "-0.234894, -0.234894, -0.234894, -0.234894, -0.234894, -0.234894, -0.234894" \
          );
        }
        rise_transition (delay_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0187822, 0.0187822, 0.0187822, 0.0187822, 0.0187822, 0.0187822, 0.0187822", \
            "0.047512, 0.047512, 0.047512, 0.047512, 0.047512, 0.047512, 0.047512", \
            "0.0836259, 0.0836259, 0.0836259, 0.0836259, 0.0836259, 0.0836259, 0.0836259", \
            "0.156849, 0.156849, 0.156849, 0.156849, 0.156849, 0.156849, 0.156849", \
            "0.30397, 0.30397, 0.30397, 0.30397, 0.30397, 0.30397, 0.30397", \
            "0.598093, 0.598093, 0.598093, 0.598093, 0.598093, 0.598093, 0.598093", \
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
            "0.0155214, 0.0155214, 0.0155214, 0.0155214, 0.0155214, 0.0155214, 0.0155214", \
            "0.0140804, 0.0140804, 0.0140804, 0.0140804, 0.0140804, 0.0140804, 0.0140804", \
            "-7.7694e-05, -7.7694e-05, -7.7694e-05, -7.7694e-05, -7.7694e-05, -7.7694e-05, -7.7694e-05", \
            "-0.0189016, -0.0189016, -0.0189016, -0.0189016, -0.0189016, -0.0189016, -0.0189016", \
            "-0.0545516, -0.0545516, -0.0545516, -0.0545516, -0.0545516, -0.0545516, -0.0545516", \
            "-0.125001, -0.125001, -0.125001, -0.125001, -0.125001, -0.125001, -0.125001", \
            "-0.265512, -0.265512, -0.265512, -0.265512, -0.265512, -0.265512, -0.265512" \
          );
        }
        rise_transition (delay_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.000738151, 0.000738151, 0.000738151, 0.000738151, 0.000738151, 0.000738151, 0.000738151", \
            "0.0529667, 0.0529667, 0.0529667, 0.0529667, 0.0529667, 0.0529667, 0.0529667", \
            "0.0837617, 0.0837617, 0.0837617, 0.0837617, 0.0837617, 0.0837617, 0.0837617", \
            "0.156948, 0.156948, 0.156948, 0.156948, 0.156948, 0.156948, 0.156948", \
            "0.307082, 0.307082, 0.307082, 0.307082, 0.307082, 0.307082, 0.307082", \
            "0.608812, 0.608812, 0.608812, 0.608812, 0.608812, 0.608812, 0.608812", \
            "1.21314, 1.21314, 1.21314, 1.21314, 1.21314, 1.21314, 1.21314" \
          );
        }
        cell_fall (delay_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.015545, 0.015545, 0.015545, 0.015545, 0.015545, 0.015545, 0.015545", \
            "0.0805005, 0.0805005, 0.0805005, 0.0805005, 0.0805005, 0.0805005, 0.0805005", \
            "0.0377929, 0.0377929, 0.0377929, 0.0377929, 0.0377929, 0.0377929, 0.0377929", \
            "0.0258539, 0.0258539, 0.0258539, 0.0258539, 0.0258539, 0.0258539, 0.0258539", \
            "0.0165814, 0.0165814, 0.0165814, 0.0165814, 0.0165814, 0.0165814, 0.0165814", \
            "0.00118821, 0.00118821, 0.00118821, 0.00118821, 0.00118821, 0.00118821, 0.00118821", \
            "-0.0282276, -0.0282276, -0.0282276, -0.0282276, -0.0282276, -0.0282276, -0.0282276" \
          );
        }
        fall_transition (delay_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "3.2812e-05, 3.2812e-05, 3.2812e-05, 3.2812e-05, 3.2812e-05, 3.2812e-05, 3.2812e-05", \
            "0.0998093, 0.0998093, 0.0998093, 0.0998093, 0.0998093, 0.0998093, 0.0998093", \
            "0.0948612, 0.0948612, 0.0948612, 0.0948612, 0.0948612, 0.0948612, 0.0948612", \
            "0.163434, 0.163434, 0.163434, 0.163434, 0.163434, 0.163434, 0.163434", \
            "0.320206, 0.320206, 0.320206, 0.320206, 0.320206, 0.320206, 0.320206", \
            "0.640097, 0.640097, 0.640097, 0.640097, 0.640097, 0.640097, 0.640097", \
            "1.2833, 1.2833, 1.2833, 1.2833, 1.2833, 1.2833, 1.2833" \
          );
        }
      }
      internal_power () {
        related_pin : "A";
        rise_power (energy_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0034306, 0.00343953, 0.00344397, 0.00344805, 0.00344547, 0.00342211, 0.00335742", \
            "0.00340005, 0.00340656, 0.00341007, 0.00341373, 0.0034122, 0.00339178, 0.00333089", \
            "0.0033955, 0.00340055, 0.00340342, 0.00340668, 0.00340589, 0.00338783, 0.00333028", \
            "0.00339244, 0.00339618, 0.00339839, 0.00340122, 0.00340164, 0.0033879, 0.00333698", \
            "0.00339064, 0.00339324, 0.00339492, 0.0033973, 0.0033992, 0.00339227, 0.0033538", \
            "0.00338957, 0.00339132, 0.00339261, 0.0033945, 0.00339697, 0.00339677, 0.00337698", \
            "0.00338891, 0.00338994, 0.00339086, 0.00339226, 0.00339424, 0.00339654, 0.00339342" \
          );
        }
        fall_power (energy_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "-0.000403823, -0.000408298, -0.000410222, -0.000412541, -0.000415196, -0.00041813, -0.000421167", \
            "-0.000459602, -0.000460768, -0.000461408, -0.000462308, -0.000463521, -0.000465053, -0.000466853", \
            "-0.000473007, -0.000474076, -0.000474587, -0.000475326, -0.000476293, -0.000477488, -0.000478891", \
            "-0.00048466, -0.000486218, -0.000486638, -0.000487262, -0.000488111, -0.000489136, -0.000490181", \
            "-0.000494383, -0.000496781, -0.00049717, -0.000497638, -0.000498287, -0.00049895, -0.000499716", \
            "-0.000503265, -0.0005057, -0.000506219, -0.000506657, -0.000507107, -0.000507616, -0.000508197", \
            "-0.000511889, -0.000513214, -0.000513988, -0.000514657, -0.000515219, -0.000515727, -0.000516213" \
          );
        }
      }
      internal_power () {
        related_pin : "B";
        rise_power (energy_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.00339162, 0.00344954, 0.00345609, 0.00346145, 0.00345968, 0.00343695, 0.0033728", \
            "0.00344211, 0.00347996, 0.00348678, 0.00349256, 0.00349216, 0.00347237, 0.00341202", \
            "0.00346742, 0.00349163, 0.00349708, 0.00350212, 0.00350241, 0.00348489, 0.00342777", \
            "0.00350621, 0.00350783, 0.00351052, 0.00351386, 0.00351471, 0.0035012, 0.00345034", \
            "0.00355508, 0.00353105, 0.00352924, 0.00352905, 0.00352932, 0.00352113, 0.00348175", \
            "0.00360546, 0.00356264, 0.00355519, 0.00354969, 0.00354649, 0.0035423, 0.00351966", \
            "0.00365198, 0.00360093, 0.00358899, 0.00357824, 0.00356962, 0.00356362, 0.00355448" \
          );
        }
        fall_power (energy_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.000287362, 0.000327942, 0.000327958, 0.000327096, 0.000325208, 0.000322776, 0.000320069", \
            "0.000340274, 0.000359145, 0.000360337, 0.000360823, 0.000360555, 0.000359276, 0.000357996", \
            "0.000359764, 0.000367656, 0.000368295, 0.000368551, 0.000368415, 0.000367463, 0.000366308", \
            "0.000378861, 0.000377407, 0.000376971, 0.00037647, 0.000375901, 0.000375035, 0.000373955", \
            "0.000396513, 0.00038867, 0.000386968, 0.000385368, 0.000383878, 0.000382409, 0.000380994", \
            "0.000412481, 0.000401418, 0.00039844, 0.000395592, 0.000392941, 0.000390582, 0.000388532", \
            "0.000426569, 0.00041478, 0.000411166, 0.000407491, 0.000403911, 0.000400595, 0.00039765" \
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
