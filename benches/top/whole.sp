enkjit whole circuit from enable low, seeded 20 ps clock and history-probe cycles

* the top bench writes clock.sp (the clk source) and builds enkjit_cosim.vvp with the code
.include $ROOT/top/enkjit_top.spice
.include clock.sp
.model enkjit_logic d_cosim simulation="ivlng" sim_args=["enkjit_cosim.vvp"] delay=300p

* trapezoidal integration stopped with a time step too small at fast_hot
.options method=gear klu

vdd vdd 0 {vdd}
vlogic vdd_logic 0 {vdd}
vbench vdd_bench 0 {vdd}

venable enable_in 0 pwl(0 0 99.95n 0 100.05n {vdd})
xenable enable_in 0 0 vdd_bench vdd_bench enable sky130_fd_sc_hd__buf_4
xclk clk_in 0 0 vdd_bench vdd_bench clk sky130_fd_sc_hd__buf_4

xtop vdd vdd_logic 0 enable clk bit bit_valid dbug1 dbug0 unknown enkjit_top
cbit bit 0 5f
cvalid bit_valid 0 5f
cdbug1 dbug1 0 5f
cdbug0 dbug0 0 5f

.control
save v(clk) v(enable) v(xtop.ctrl) v(xtop.mode) v(xtop.enter) v(xtop.out) v(bit) v(bit_valid)
+ v(dbug1) v(dbug0) v(unknown) i(vdd)
tran 5p 5.05u 0 10p
rusage all
eprvcd xtop.clk_d xtop.enable_d xtop.enter_d xtop.out_d xtop.mode_enter_d xtop.mode_exit_d xtop.tick_e_d
+ xtop.tick_o_d xtop.raw_d xtop.run_e_d xtop.run_o_d xtop.ctrl_d xtop.bit_d xtop.bit_valid_d xtop.dbug1_d
+ xtop.dbug0_d xtop.unknown_d > events.vcd
set wr_singlescale
set wr_vecnames
wrdata whole.txt v(clk) v(enable) v(xtop.ctrl) v(xtop.mode) v(xtop.enter) v(xtop.out) v(bit)
+ v(bit_valid) v(dbug1) v(dbug0) v(unknown) i(vdd)
.endc
.end
