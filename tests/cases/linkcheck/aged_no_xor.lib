library (aged) {
  comment : "made-up values of an aged corner";
  delay_model : table_lookup;
  time_unit : "1ns";
  voltage_unit : "1V";
  current_unit : "1mA";
  capacitive_load_unit (1, pf);
  pulling_resistance_unit : "1kohm";
  leakage_power_unit : "1nW";
  nom_voltage : 1.08;
  nom_temperature : 125;
  nom_process : 1;
  lu_table_template (t) {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.01, 1");
    index_2 ("0.001, 0.1");
  }
  cell (sg13g2_inv_1) {
    area : 1.8;
    pin (A) { direction : input; capacitance : 0.002; }
    pin (Y) { direction : output; function : "!A";
      timing () { related_pin : "A"; timing_sense : negative_unate;
        cell_rise (t) { index_1 ("0.01, 1"); index_2 ("0.001, 0.1"); values ("0.12, 0.24", "0.36, 0.48"); }
        rise_transition (t) { index_1 ("0.01, 1"); index_2 ("0.001, 0.1"); values ("0.12, 0.24", "0.36, 0.48"); }
        cell_fall (t) { index_1 ("0.01, 1"); index_2 ("0.001, 0.1"); values ("0.096, 0.192", "0.288, 0.384"); }
        fall_transition (t) { index_1 ("0.01, 1"); index_2 ("0.001, 0.1"); values ("0.096, 0.192", "0.288, 0.384"); }
      }
    }
  }
  cell (sg13g2_nand2_1) {
    area : 3.6;
    pin (A) { direction : input; capacitance : 0.002; }
    pin (B) { direction : input; capacitance : 0.002; }
    pin (Y) { direction : output; function : "!(A&B)";
      timing () { related_pin : "A"; timing_sense : negative_unate;
        cell_rise (t) { index_1 ("0.01, 1"); index_2 ("0.001, 0.1"); values ("0.12, 0.24", "0.36, 0.48"); }
        rise_transition (t) { index_1 ("0.01, 1"); index_2 ("0.001, 0.1"); values ("0.12, 0.24", "0.36, 0.48"); }
        cell_fall (t) { index_1 ("0.01, 1"); index_2 ("0.001, 0.1"); values ("0.096, 0.192", "0.288, 0.384"); }
        fall_transition (t) { index_1 ("0.01, 1"); index_2 ("0.001, 0.1"); values ("0.096, 0.192", "0.288, 0.384"); }
      }
      timing () { related_pin : "B"; timing_sense : negative_unate;
        cell_rise (t) { index_1 ("0.01, 1"); index_2 ("0.001, 0.1"); values ("0.12, 0.24", "0.36, 0.48"); }
        rise_transition (t) { index_1 ("0.01, 1"); index_2 ("0.001, 0.1"); values ("0.12, 0.24", "0.36, 0.48"); }
        cell_fall (t) { index_1 ("0.01, 1"); index_2 ("0.001, 0.1"); values ("0.096, 0.192", "0.288, 0.384"); }
        fall_transition (t) { index_1 ("0.01, 1"); index_2 ("0.001, 0.1"); values ("0.096, 0.192", "0.288, 0.384"); }
      }
    }
  }
}
