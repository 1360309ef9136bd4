library (tiny) {
  leakage_power_unit : "1uW";
  cell ("lib__inv_1") {
    cell_leakage_power : 0.0025;
  }
}
