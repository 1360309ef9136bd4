set results $::env(ENKJIT_RESULTS)

read_liberty $::env(ENKJIT_LIBERTY)
read_db $results/6_final.odb

# timing, one corner loaded
if { $::env(ENKJIT_MODE) == "timing" } {
  read_sdc $results/6_final.sdc
  read_spef $results/6_final.spef
  set_propagated_clock [all_clocks]

  report_worst_slack -max -digits 4
  report_worst_slack -min -digits 4
  report_checks -path_delay max -group_path_count 3 -digits 3
  report_checks -path_delay min -group_path_count 3 -digits 3

  check_antennas
  exit
}

# Logic power at typical. clk runs at 20 MHz, and each ring at the typical counter period of
# 1.61 ns (datasheet, Tc at tt) for about 55% of the time, which is taken as a steady clock of
# 1.61 ns / 0.55. raw changes on half the clk periods, and the chain's mode rises and falls once
# in each. The settings are held, enable is high and test_en low.
set clk_period 50.0
set tick_period [expr {1.61 / 0.55}]

read_spef $results/6_final.spef
create_clock -name clk -period $clk_period [get_ports clk]
create_clock -name enter -period $clk_period [get_ports enter]
create_clock -name out -period $clk_period -waveform {36.0 61.0} [get_ports out]
foreach path {e o} {
  create_clock -name tick_$path -period $tick_period [get_ports tick_$path]
  foreach {bit pattern edges} {0 {*divider_n\[0\]*} {5 9 13} 1 {*divider_n\[1\]*} {7 11 15}} {
    foreach cell [get_cells path_$path.divider_n*] {
      if { [string match $pattern [get_full_name $cell]] } {
        set divider [get_pins -of_objects $cell -filter "direction == output"]
        create_generated_clock -name divider${bit}_$path -source [get_ports tick_$path] -edges $edges $divider
      }
    }
  }
}
set_propagated_clock [all_clocks]
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_1 -pin X [all_inputs]
set_driving_cell -lib_cell sky130_fd_sc_hd__inv_2 -pin Y [get_ports clk]
set_load 0.0025 [all_outputs]

# densities are in transitions per ns
set toggle_rate [expr {1.0 / $clk_period}]
set_power_activity -input_ports [get_ports {cstart* cend*}] -density 0 -duty 0.5
set_power_activity -input_ports [get_ports enable] -density 0 -duty 1
set_power_activity -input_ports [get_ports test_en] -density 0 -duty 0
set_power_activity -input_ports [get_ports raw] -density [expr {0.5 * $toggle_rate}] -duty 0.5
set_power_activity -input_ports [get_ports {mode_enter mode_exit}] -density [expr {2 * $toggle_rate}] -duty 0.5

report_power -digits 6
