/* Test fixture with invented figures: the format sample of the flip-flop's Liberty group (rutile char), for tests/test_datasheet.py. Not a characterisation. */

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
  lu_table_template (constraint_4x2) {
    variable_1 : constrained_pin_transition;
    variable_2 : related_pin_transition;
    index_1 ("0.0186, 0.174, 0.6408, 1.263");
    index_2 ("0.0186, 1.263");
  }
  power_lut_template (passive_energy_7) {
    variable_1 : input_transition_time;
    index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
  }
  cell (rut_tmrdff_1) {
    area : 38.5;
    cell_leakage_power : 2500;
    leakage_power () {
      value : 1000;
      when : "!CLK&!D&!Q";
    }
    leakage_power () {
      value : 2000;
      when : "!CLK&!D&Q";
    }
    leakage_power () {
      value : 2000;
      when : "!CLK&D&!Q";
    }
    leakage_power () {
      value : 3000;
      when : "!CLK&D&Q";
    }
    leakage_power () {
      value : 2000;
      when : "CLK&!D&!Q";
    }
    leakage_power () {
      value : 3000;
      when : "CLK&!D&Q";
    }
    leakage_power () {
      value : 3000;
      when : "CLK&D&!Q";
    }
    leakage_power () {
      value : 4000;
      when : "CLK&D&Q";
    }
    ff (IQ, IQN) {
      clocked_on : "CLK";
      next_state : "D";
    }
    pin (CLK) {
      direction : input;
      clock : true;
      max_transition : 1.263;
      capacitance : 0.017175;
      rise_capacitance : 0.01715;
      rise_capacitance_range (0.0171, 0.0172);
      fall_capacitance : 0.0172;
      fall_capacitance_range (0.0171, 0.0173);
      timing () {
        related_pin : "CLK";
        timing_type : min_pulse_width;
        rise_constraint (scalar) {
          values ("0.085");
        }
        fall_constraint (scalar) {
          values ("0.12");
        }
      }
      internal_power () {
        when : "!D&!Q";
        rise_power (passive_energy_7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          values ("0.012, 0.012, 0.012, 0.012, 0.012, 0.012, 0.012");
        }
        fall_power (passive_energy_7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          values ("0.009, 0.009, 0.009, 0.009, 0.009, 0.009, 0.009");
        }
      }
      internal_power () {
        when : "D&Q";
        rise_power (passive_energy_7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          values ("0.013, 0.013, 0.013, 0.013, 0.013, 0.013, 0.013");
        }
        fall_power (passive_energy_7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          values ("0.008, 0.008, 0.008, 0.008, 0.008, 0.008, 0.008");
        }
      }
    }
    pin (D) {
      direction : input;
      nextstate_type : data;
      max_transition : 1.263;
      capacitance : 0.01335;
      rise_capacitance : 0.01335;
      rise_capacitance_range (0.0133, 0.0134);
      fall_capacitance : 0.01335;
      fall_capacitance_range (0.0133, 0.0134);
      timing () {
        related_pin : "CLK";
        timing_type : setup_rising;
        rise_constraint (constraint_4x2) {
          index_1 ("0.0186, 0.174, 0.6408, 1.263");
          index_2 ("0.0186, 1.263");
          values ( \
            "0.03, 0.02", \
            "0.06, 0.05", \
            "0.14, 0.12", \
            "0.23, 0.2" \
          );
        }
        fall_constraint (constraint_4x2) {
          index_1 ("0.0186, 0.174, 0.6408, 1.263");
          index_2 ("0.0186, 1.263");
          values ( \
            "0.045, 0.03", \
            "0.08, 0.06", \
            "0.16, 0.14", \
            "0.25, 0.22" \
          );
        }
      }
      timing () {
        related_pin : "CLK";
        timing_type : hold_rising;
        rise_constraint (constraint_4x2) {
          index_1 ("0.0186, 0.174, 0.6408, 1.263");
          index_2 ("0.0186, 1.263");
          values ( \
            "-0.02, 0.01", \
            "-0.04, -0.005", \
            "-0.09, -0.04", \
            "-0.15, -0.09" \
          );
        }
        fall_constraint (constraint_4x2) {
          index_1 ("0.0186, 0.174, 0.6408, 1.263");
          index_2 ("0.0186, 1.263");
          values ( \
            "0.005, 0.03", \
            "-0.01, 0.015", \
            "-0.06, -0.02", \
            "-0.12, -0.07" \
          );
        }
      }
      internal_power () {
        when : "!CLK";
        rise_power (passive_energy_7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          values ("0.006, 0.006, 0.006, 0.006, 0.006, 0.006, 0.006");
        }
        fall_power (passive_energy_7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          values ("0.005, 0.005, 0.005, 0.005, 0.005, 0.005, 0.005");
        }
      }
      internal_power () {
        when : "CLK";
        rise_power (passive_energy_7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          values ("0.002, 0.002, 0.002, 0.002, 0.002, 0.002, 0.002");
        }
        fall_power (passive_energy_7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          values ("0.0015, 0.0015, 0.0015, 0.0015, 0.0015, 0.0015, 0.0015");
        }
      }
    }
    pin (Q) {
      direction : output;
      function : "IQ";
      min_capacitance : 0.001;
      max_capacitance : 0.3;
      timing () {
        related_pin : "CLK";
        timing_sense : non_unate;
        timing_type : rising_edge;
        cell_rise (delay_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.29772, 0.38732, 0.44972, 0.55292, 0.72572, 1.01372, 1.49372", \
            "0.31332, 0.40292, 0.46532, 0.56852, 0.74132, 1.02932, 1.50932", \
            "0.3288, 0.4184, 0.4808, 0.584, 0.7568, 1.0448, 1.5248", \
            "0.35988, 0.44948, 0.51188, 0.61508, 0.78788, 1.07588, 1.55588", \
            "0.42216, 0.51176, 0.57416, 0.67736, 0.85016, 1.13816, 1.61816", \
            "0.5466, 0.6362, 0.6986, 0.8018, 0.9746, 1.2626, 1.7426", \
            "0.79548, 0.88508, 0.94748, 1.05068, 1.22348, 1.51148, 1.99148" \
          );
        }
        rise_transition (delay_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.14886, 0.19366, 0.22486, 0.27646, 0.36286, 0.50686, 0.74686", \
            "0.15666, 0.20146, 0.23266, 0.28426, 0.37066, 0.51466, 0.75466", \
            "0.1644, 0.2092, 0.2404, 0.292, 0.3784, 0.5224, 0.7624", \
            "0.17994, 0.22474, 0.25594, 0.30754, 0.39394, 0.53794, 0.77794", \
            "0.21108, 0.25588, 0.28708, 0.33868, 0.42508, 0.56908, 0.80908", \
            "0.2733, 0.3181, 0.3493, 0.4009, 0.4873, 0.6313, 0.8713", \
            "0.39774, 0.44254, 0.47374, 0.52534, 0.61174, 0.75574, 0.99574" \
          );
        }
        cell_fall (delay_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.30272, 0.39232, 0.45472, 0.55792, 0.73072, 1.01872, 1.49872", \
            "0.31832, 0.40792, 0.47032, 0.57352, 0.74632, 1.03432, 1.51432", \
            "0.3338, 0.4234, 0.4858, 0.589, 0.7618, 1.0498, 1.5298", \
            "0.36488, 0.45448, 0.51688, 0.62008, 0.79288, 1.08088, 1.56088", \
            "0.42716, 0.51676, 0.57916, 0.68236, 0.85516, 1.14316, 1.62316", \
            "0.5516, 0.6412, 0.7036, 0.8068, 0.9796, 1.2676, 1.7476", \
            "0.80048, 0.89008, 0.95248, 1.05568, 1.22848, 1.51648, 1.99648" \
          );
        }
        fall_transition (delay_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.14886, 0.19366, 0.22486, 0.27646, 0.36286, 0.50686, 0.74686", \
            "0.15666, 0.20146, 0.23266, 0.28426, 0.37066, 0.51466, 0.75466", \
            "0.1644, 0.2092, 0.2404, 0.292, 0.3784, 0.5224, 0.7624", \
            "0.17994, 0.22474, 0.25594, 0.30754, 0.39394, 0.53794, 0.77794", \
            "0.21108, 0.25588, 0.28708, 0.33868, 0.42508, 0.56908, 0.80908", \
            "0.2733, 0.3181, 0.3493, 0.4009, 0.4873, 0.6313, 0.8713", \
            "0.39774, 0.44254, 0.47374, 0.52534, 0.61174, 0.75574, 0.99574" \
          );
        }
      }
      internal_power () {
        related_pin : "CLK";
        rise_power (energy_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.03, 0.03, 0.03, 0.03, 0.03, 0.03, 0.03", \
            "0.03, 0.03, 0.03, 0.03, 0.03, 0.03, 0.03", \
            "0.03, 0.03, 0.03, 0.03, 0.03, 0.03, 0.03", \
            "0.03, 0.03, 0.03, 0.03, 0.03, 0.03, 0.03", \
            "0.03, 0.03, 0.03, 0.03, 0.03, 0.03, 0.03", \
            "0.03, 0.03, 0.03, 0.03, 0.03, 0.03, 0.03", \
            "0.03, 0.03, 0.03, 0.03, 0.03, 0.03, 0.03" \
          );
        }
        fall_power (energy_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.025, 0.025, 0.025, 0.025, 0.025, 0.025, 0.025", \
            "0.025, 0.025, 0.025, 0.025, 0.025, 0.025, 0.025", \
            "0.025, 0.025, 0.025, 0.025, 0.025, 0.025, 0.025", \
            "0.025, 0.025, 0.025, 0.025, 0.025, 0.025, 0.025", \
            "0.025, 0.025, 0.025, 0.025, 0.025, 0.025, 0.025", \
            "0.025, 0.025, 0.025, 0.025, 0.025, 0.025, 0.025", \
            "0.025, 0.025, 0.025, 0.025, 0.025, 0.025, 0.025" \
          );
        }
      }
    }
  }
}
