/* A made-up two-input cell in the form that ivage writes, for the peer tests. Y = A xor B:
   A to Y has two side states (B high and B low), B to Y has one here (A high), so that the
   CharLib case holds one arc ours lacks and lacks one that ours holds. */
library (peer_case) {
  delay_model : table_lookup;
  time_unit : "1ns";
  voltage_unit : "1V";
  capacitive_load_unit (1, pf);
  nom_voltage : 1.8;
  nom_temperature : 25;
  slew_derate_from_library : 1;
  input_threshold_pct_rise : 50;
  input_threshold_pct_fall : 50;
  output_threshold_pct_rise : 50;
  output_threshold_pct_fall : 50;
  slew_lower_threshold_pct_rise : 20;
  slew_lower_threshold_pct_fall : 20;
  slew_upper_threshold_pct_rise : 80;
  slew_upper_threshold_pct_fall : 80;
  cell ("peer_case_x") {
    pin ("A") { direction : input; }
    pin ("B") { direction : input; }
    pin ("Y") {
      direction : output;
      function : "(A&!B) | (!A&B)";
      timing () {
        related_pin : "A";
        when : "!B";
        timing_sense : positive_unate;
        cell_rise ("t") { index_1 ("0.01, 0.05, 0.1"); index_2 ("0.001, 0.01"); values ("0.020, 0.060", "0.025, 0.065", "0.030, 0.070"); }
        cell_fall ("t") { index_1 ("0.01, 0.05, 0.1"); index_2 ("0.001, 0.01"); values ("0.021, 0.061", "0.026, 0.066", "0.031, 0.071"); }
        rise_transition ("t") { index_1 ("0.01, 0.05, 0.1"); index_2 ("0.001, 0.01"); values ("0.010, 0.050", "0.012, 0.052", "0.014, 0.054"); }
        fall_transition ("t") { index_1 ("0.01, 0.05, 0.1"); index_2 ("0.001, 0.01"); values ("0.011, 0.051", "0.013, 0.053", "0.015, 0.055"); }
      }
      timing () {
        related_pin : "A";
        when : "B";
        timing_sense : negative_unate;
        cell_rise ("t") { index_1 ("0.01, 0.05, 0.1"); index_2 ("0.001, 0.01"); values ("0.040, 0.080", "0.045, 0.085", "0.050, 0.090"); }
        cell_fall ("t") { index_1 ("0.01, 0.05, 0.1"); index_2 ("0.001, 0.01"); values ("0.041, 0.081", "0.046, 0.086", "0.051, 0.091"); }
        rise_transition ("t") { index_1 ("0.01, 0.05, 0.1"); index_2 ("0.001, 0.01"); values ("0.030, 0.070", "0.032, 0.072", "0.034, 0.074"); }
        fall_transition ("t") { index_1 ("0.01, 0.05, 0.1"); index_2 ("0.001, 0.01"); values ("0.031, 0.071", "0.033, 0.073", "0.035, 0.075"); }
      }
      timing () {
        related_pin : "B";
        when : "A";
        timing_sense : negative_unate;
        cell_rise ("t") { index_1 ("0.01, 0.05, 0.1"); index_2 ("0.001, 0.01"); values ("0.060, 0.100", "0.065, 0.105", "0.070, 0.110"); }
        cell_fall ("t") { index_1 ("0.01, 0.05, 0.1"); index_2 ("0.001, 0.01"); values ("0.061, 0.101", "0.066, 0.106", "0.071, 0.111"); }
        rise_transition ("t") { index_1 ("0.01, 0.05, 0.1"); index_2 ("0.001, 0.01"); values ("0.050, 0.090", "0.052, 0.092", "0.054, 0.094"); }
        fall_transition ("t") { index_1 ("0.01, 0.05, 0.1"); index_2 ("0.001, 0.01"); values ("0.051, 0.091", "0.053, 0.093", "0.055, 0.095"); }
      }
    }
  }
}
