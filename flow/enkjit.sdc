current_design enkjit_timing

# gated clk, 20 MHz
set clk_period 50.0
create_clock -name clk -period $clk_period [get_ports clk]

# The ticks are timed at the shortest counter period of the range, crossings included (the
# ring's block run at ff, 1.62 V, 85 C, low R and C in the datasheet), because the ring is
# fastest where the logic is not slowest and the two are not otherwise tied.
set tick_period 1.23
create_clock -name tick_e -period $tick_period [get_ports tick_e]
create_clock -name tick_o -period $tick_period [get_ports tick_o]

# The entry capture is clocked by the chain's own inverter of the gated clock and a kit buffer,
# and clk by one kit inverter of the same node, so enter is taken as clk's edge or 1 ns later.
create_clock -name enter_early -period $clk_period [get_ports enter]

# The exit capture is clocked by out, which rises 5 ns (the fast flight at ff, 1.62 V, 85 C in
# the datasheet) to 43 ns after clk, the latest being 7 ns before the next clk edge as the
# timing budget sets it.
create_clock -name out_early -period $clk_period -waveform {5.0 30.0} [get_ports out]

set clk_group [get_clocks {clk enter_early out_early}]
set tick_groups [list [get_clocks tick_e] [get_clocks tick_o]]

# The late bound of enter and out, and the divider clocks, come in once the tree is built,
# because the tree builder stops on two clocks at one pin and on a clock at a divider's output.
# Each bound is its own clock, and the two never meet on one path.
if { [info exists ::clock_tree_built] && $::clock_tree_built } {
  create_clock -name enter_late -period $clk_period -waveform {1.0 26.0} -add [get_ports enter]
  create_clock -name out_late -period $clk_period -waveform {43.0 68.0} -add [get_ports out]
  set_clock_groups -physically_exclusive -group [get_clocks enter_early] -group [get_clocks enter_late]
  set_clock_groups -physically_exclusive -group [get_clocks out_early] -group [get_clocks out_late]
  set clk_group [get_clocks {clk enter_* out_*}]

  # Each tick is divided by four in a two-bit Johnson counter, whose inverted copy (divider_n)
  # clocks the phases. divider_n[1] rises and falls one tick after divider_n[0], so the two are
  # given their own tick edges.
  foreach path {e o} {
    foreach {bit pattern edges} {0 {*divider_n\[0\]*} {5 9 13} 1 {*divider_n\[1\]*} {7 11 15}} {
      set divider {}
      foreach cell [get_cells path_$path.divider_n*] {
        if { [string match $pattern [get_full_name $cell]] } {
          set divider [get_pins -of_objects $cell -filter "direction == output"]
        }
      }
      create_generated_clock -name divider${bit}_$path -source [get_ports tick_$path] -edges $edges $divider
    }
  }
  set tick_groups [list [get_clocks {tick_e divider*_e}] [get_clocks {tick_o divider*_o}]]
}

# Every crossing between clk and a ring, and between the rings, holds its data steady by the
# protocol, so the clock groups are asynchronous. Settings, targets, operate and rst_n change
# only while both rings are stopped, the counts are read at the clk fall at least 25 ns after the
# ring stopped, run releases a ring's clear ahead of its first tick by the ring's own start delay
# (1.37 ns or more), and ctrl of the other path was raised about 40 ns before its fall is taken.
set_clock_groups -asynchronous \
  -group $clk_group \
  -group [lindex $tick_groups 0] \
  -group [lindex $tick_groups 1]

# kit cells at the logic's edge
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_1 -pin X [all_inputs]
set_driving_cell -lib_cell sky130_fd_sc_hd__inv_2 -pin Y [get_ports clk]
set_load 0.0025 [all_outputs]

# tester settings, held while enable is high
set_input_delay 10.0 -clock clk [get_ports {cstart* cend* test_en}]

# the sampler bench reads a clean decision 3 ns after out rises
set_input_delay 3.0 -clock out_early [get_ports raw]
if { [info exists ::clock_tree_built] && $::clock_tree_built } {
  set_input_delay 3.0 -clock out_late -add_delay [get_ports raw]
}

# registered outputs to the SoC
set_output_delay 10.0 -clock clk [get_ports {bit_out bit_valid dbug*}]

# Enable resets the synchroniser asynchronously and gates clk ahead of the logic, so its release
# always comes before the first gated clk edge.
set_false_path -from [get_ports enable]

# The captures of the chain's mode are the measurement: whether the mode settles before or after
# the enter or out edge is what dbug reports, so these inputs carry no timing requirement.
set_false_path -from [get_ports {mode_enter mode_exit}]

# ctrl and run drive the chain's switches and the rings' starts. Their delay is part of the
# analog timing, which the tester's code and the rings' start delay absorb, so no output delay
# is set on them.
set_false_path -to [get_ports {ctrl run_e run_o}]

# rst_n is released at a clk rise, about when enter rises. The chain's mode is low until the
# logic operates, so the entry capture reads 0 on whichever side of that edge the release lands.
set_false_path -from [get_clocks clk] -to [get_pins -of_objects [get_cells mode_at_enter*] -filter "name == RESET_B"]

# acknowledge toggles only on a tick of a running ring, and the toggle always ends the run, so a
# clear is never released from it.
set_false_path -from [get_cells path_*started*] -rise_to [all_registers -async_pins]

# Each fall toggle feeds back to every fall toggle of its own path through ctrl_other. Only the
# end target's phase ever toggles while the targets stand, so setup is not checked from one
# phase to another.
foreach path {e o} {
  set falls [dict create]
  foreach cell [get_cells path_$path.*ended*] {
    regexp {phase\[([0-3])\]} [get_full_name $cell] -> phase
    dict lappend falls $phase $cell
  }
  foreach from [dict keys $falls] {
    foreach to [dict keys $falls] {
      if { $from != $to } {
        set_false_path -setup -from [dict get $falls $from] -to [dict get $falls $to]
      }
    }
  }
}

set_timing_derate -early 0.95
set_timing_derate -late 1.05
