/* A made-up CharLib output for the peer tests, in the form CharLib 1.0.0 writes. */
library (ivage_peer) {
  technology : cmos;
  delay_model : table_lookup;
  time_unit : "1ns";
  voltage_unit : "1V";
  capacitive_load_unit : "1pF";
  nom_voltage : 3.3;
  cell (PEER_CASE_X) {
    pin (A) {
      direction : input;
      capacitance : 0.001;
    }
    pin (B) {
      direction : input;
      capacitance : 0.001;
    }
    pin (Y) {
      direction : output;
      function : "(A&(!B))|((!A)&B)";
      timing () {
        related_pin : "A";
        cell_rise (delay_template_1x2) {
          index_1 ("0.0166667");
          index_2 ("0.001, 0.01");
          values ( \
            "0.040000, 0.070000");
        }
        cell_fall (delay_template_1x2) {
          index_1 ("0.0166667");
          index_2 ("0.001, 0.01");
          values ( \
            "0.041000, 0.081000");
        }
        rise_transition (delay_template_1x2) {
          index_1 ("0.0166667");
          index_2 ("0.001, 0.01");
          values ( \
            "0.030000, 0.070000");
        }
        fall_transition (delay_template_1x2) {
          index_1 ("0.0166667");
          index_2 ("0.001, 0.01");
          values ( \
            "0.031000, 0.071000");
        }
      }
      timing () {
        related_pin : "B";
        cell_rise (delay_template_1x2) {
          index_1 ("0.0166667");
          index_2 ("0.001, 0.01");
          values ( \
            "0.060000, 0.100000");
        }
        cell_fall (delay_template_1x2) {
          index_1 ("0.0166667");
          index_2 ("0.001, 0.01");
          values ( \
            "0.061000, 0.101000");
        }
        rise_transition (delay_template_1x2) {
          index_1 ("0.0166667");
          index_2 ("0.001, 0.01");
          values ( \
            "0.050000, 0.090000");
        }
        fall_transition (delay_template_1x2) {
          index_1 ("0.0166667");
          index_2 ("0.001, 0.01");
          values ( \
            "0.051000, 0.091000");
        }
      }
    }
  }
}
