library (tiny) {
  delay_model : table_lookup;
  time_unit : "1ns";
  voltage_unit : "1V";
  current_unit : "1mA";
  capacitive_load_unit (1, pf);
  leakage_power_unit : "1nW";
  nom_voltage : 1.8;
  nom_temperature : 25;
  nom_process : 1;
  cell ("lib__inv_1") {
    area : 3.75;
    cell_leakage_power : 0.0025;
    pin ("A") { direction : input; capacitance : 0.002; }
    pin ("Y") {
      direction : output;
      function : "!A";
      timing () { related_pin : "A"; timing_sense : negative_unate;
        cell_rise (scalar) { values ("0.05"); } cell_fall (scalar) { values ("0.05"); }
        rise_transition (scalar) { values ("0.05"); } fall_transition (scalar) { values ("0.05"); } }
    }
  }
  cell ("lib__dff_1") {
    area : 20.0;
    cell_leakage_power : 0.0100;
    ff (IQ, IQN) { clocked_on : "CLK"; next_state : "D"; }
    pin ("CLK") { direction : input; clock : true; capacitance : 0.002; }
    pin ("D") { direction : input; capacitance : 0.002; }
    pin ("Q") {
      direction : output;
      function : "IQ";
      timing () { related_pin : "CLK"; timing_type : rising_edge;
        cell_rise (scalar) { values ("0.3"); } cell_fall (scalar) { values ("0.3"); }
        rise_transition (scalar) { values ("0.05"); } fall_transition (scalar) { values ("0.05"); } }
    }
  }
}
