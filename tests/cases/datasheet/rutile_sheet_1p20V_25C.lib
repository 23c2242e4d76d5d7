/* rutile_sheet: datasheet test library. Every delay is a plane in slew and load, so that each drive slope is exact:
   A to Y rises at 2 kohm and falls at 1 kohm, B to Y rises at 4 kohm and falls at 0.5 kohm. */

library (rutile_sheet_1p20V_25C) {
  delay_model : table_lookup;
  capacitive_load_unit (1,pf);
  leakage_power_unit : "1pW";
  time_unit : "1ns";
  voltage_unit : "1V";
  default_max_transition : 0.5;
  nom_process : 1;
  nom_temperature : 25;
  nom_voltage : 1.2;
  lu_table_template (delay_3x3) {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.02, 0.1, 0.5");
    index_2 ("0.001, 0.05, 0.1");
  }
  cell (rut_nand2_test) {
    area : 7.2576;
    cell_leakage_power : 25;
    leakage_power () {
      value : 10;
      when : "!A&!B";
    }
    leakage_power () {
      value : 20;
      when : "!A&B";
    }
    leakage_power () {
      value : 30;
      when : "A&!B";
    }
    leakage_power () {
      value : 40;
      when : "A&B";
    }
    pin (A) {
      direction : input;
      max_transition : 0.5;
      capacitance : 0.002;
    }
    pin (B) {
      direction : input;
      max_transition : 0.4;
      capacitance : 0.003;
    }
    pin (Y) {
      direction : output;
      function : "!(A&B)";
      max_capacitance : 0.1;
      timing () {
        related_pin : "A";
        timing_sense : negative_unate;
        timing_type : combinational;
        cell_rise (delay_3x3) {
          index_1 ("0.02, 0.1, 0.5");
          index_2 ("0.001, 0.05, 0.1");
          values ("0.034, 0.132, 0.232", "0.042, 0.14, 0.24", "0.082, 0.18, 0.28");
        }
        rise_transition (delay_3x3) {
          index_1 ("0.02, 0.1, 0.5");
          index_2 ("0.001, 0.05, 0.1");
          values ("0.017, 0.164, 0.314", "0.033, 0.18, 0.33", "0.113, 0.26, 0.41");
        }
        cell_fall (delay_3x3) {
          index_1 ("0.02, 0.1, 0.5");
          index_2 ("0.001, 0.05, 0.1");
          values ("0.023, 0.072, 0.122", "0.031, 0.08, 0.13", "0.071, 0.12, 0.17");
        }
        fall_transition (delay_3x3) {
          index_1 ("0.02, 0.1, 0.5");
          index_2 ("0.001, 0.05, 0.1");
          values ("0.0155, 0.089, 0.164", "0.0315, 0.105, 0.18", "0.1115, 0.185, 0.26");
        }
      }
      timing () {
        related_pin : "B";
        timing_sense : negative_unate;
        timing_type : combinational;
        cell_rise (delay_3x3) {
          index_1 ("0.02, 0.1, 0.5");
          index_2 ("0.001, 0.05, 0.1");
          values ("0.056, 0.252, 0.452", "0.064, 0.26, 0.46", "0.104, 0.3, 0.5");
        }
        rise_transition (delay_3x3) {
          index_1 ("0.02, 0.1, 0.5");
          index_2 ("0.001, 0.05, 0.1");
          values ("0.017, 0.164, 0.314", "0.033, 0.18, 0.33", "0.113, 0.26, 0.41");
        }
        cell_fall (delay_3x3) {
          index_1 ("0.02, 0.1, 0.5");
          index_2 ("0.001, 0.05, 0.1");
          values ("0.0425, 0.067, 0.092", "0.0505, 0.075, 0.1", "0.0905, 0.115, 0.14");
        }
        fall_transition (delay_3x3) {
          index_1 ("0.02, 0.1, 0.5");
          index_2 ("0.001, 0.05, 0.1");
          values ("0.0155, 0.089, 0.164", "0.0315, 0.105, 0.18", "0.1115, 0.185, 0.26");
        }
      }
    }
  }
}
