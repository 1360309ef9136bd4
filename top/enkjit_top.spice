* the bench defines the d_cosim model enkjit_logic, the parameter vdd, and includes the kit cells

.model enkjit_adc adc_bridge(in_low={vdd/2} in_high={vdd/2} rise_delay=1p fall_delay=1p)
.model enkjit_dac dac_bridge(out_low=0 out_high={vdd} out_undef={vdd/2} input_load=1f t_rise=50p t_fall=50p)

.subckt enkjit_top vdd vdd_logic vss enable clk bit bit_valid dbug1 dbug0 unknown

* bias, one pair of line currents for each starved block
xbias vdd vss enable pbias_chain nbias_chain pbias_fast nbias_fast pbias_ringe nbias_ringe pbias_ringo nbias_ringo enkjit_bias

* clk gate as the pin's only load, to avoid toggling anything in power-down
xclkgate clk enable vss vss vdd_logic vdd_logic clkb sky130_fd_sc_hd__nand2_1
xclkrx clkb vss vss vdd_logic vdd_logic clk_rx sky130_fd_sc_hd__inv_2

* jitter amplifier
xctrldrv ctrl_a vss vss vdd_logic vdd_logic ctrl sky130_fd_sc_hd__buf_4
xchain vdd vss enable clkb ctrl nbias_chain pbias_chain out enter mode enkjit_lcchain
xoutrx out vss vss vdd_logic vdd_logic out_rx sky130_fd_sc_hd__buf_1
xenterrx enter vss vss vdd_logic vdd_logic enter_rx sky130_fd_sc_hd__buf_1
xmodeenterrx mode vss vss vdd_logic vdd_logic mode_enter_rx sky130_fd_sc_hd__buf_1
xmodeexitrx mode vss vss vdd_logic vdd_logic mode_exit_rx sky130_fd_sc_hd__buf_1

* counter rings, one for each parity
xrundrve run_e_a vss vss vdd_logic vdd_logic run_e sky130_fd_sc_hd__buf_2
xringe vdd vss run_e nbias_ringe pbias_ringe tick_e enkjit_cntring
xtickrxe tick_e vss vss vdd_logic vdd_logic tick_e_rx sky130_fd_sc_hd__buf_1
xrundrvo run_o_a vss vss vdd_logic vdd_logic run_o sky130_fd_sc_hd__buf_2
xringo vdd vss run_o nbias_ringo pbias_ringo tick_o enkjit_cntring
xtickrxo tick_o vss vss vdd_logic vdd_logic tick_o_rx sky130_fd_sc_hd__buf_1

* entropy source and sampler
xring vdd vss enable nbias_fast pbias_fast inp inn enkjit_fastring
xsampler vdd vss out inp inn raw enkjit_sampler
xrawrx raw vss vss vdd_logic vdd_logic raw_rx sky130_fd_sc_hd__buf_1

* timing logic
xenrx enable vss vss vdd_logic vdd_logic enable_rx sky130_fd_sc_hd__buf_1
aadc [clk_rx enable_rx enter_rx out_rx mode_enter_rx mode_exit_rx tick_e_rx tick_o_rx raw_rx]
+ [clk_d enable_d enter_d out_d mode_enter_d mode_exit_d tick_e_d tick_o_d raw_d] enkjit_adc
alogic [clk_d enable_d enter_d out_d mode_enter_d mode_exit_d tick_e_d tick_o_d raw_d]
+ [run_e_d run_o_d ctrl_d bit_d bit_valid_d dbug1_d dbug0_d unknown_d] enkjit_logic
adac [run_e_d run_o_d ctrl_d bit_d bit_valid_d dbug1_d dbug0_d unknown_d]
+ [run_e_a run_o_a ctrl_a bit_a bit_valid_a dbug1_a dbug0_a unknown] enkjit_dac

* output drivers
xbitdrv bit_a vss vss vdd_logic vdd_logic bit sky130_fd_sc_hd__buf_1
xvaliddrv bit_valid_a vss vss vdd_logic vdd_logic bit_valid sky130_fd_sc_hd__buf_1
xdbug1drv dbug1_a vss vss vdd_logic vdd_logic dbug1 sky130_fd_sc_hd__buf_1
xdbug0drv dbug0_a vss vss vdd_logic vdd_logic dbug0 sky130_fd_sc_hd__buf_1

.ends
