library (tiny) {
  leakage_power_unit : "1nW";
  cell ("lib__inv_1") {
    area : 3.75;
    cell_leakage_power : 0.0025;
    pin ("A") { direction : "input"; }
  }
  cell ("lib__dff_1") {
    cell_leakage_power : 0.0100;
  }
}
