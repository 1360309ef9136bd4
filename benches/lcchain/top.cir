* lc chain block run for the model: clk gate, ctrl driver and receivers as in the macro

vdd vdd 0 {vdd}
vlogic vdd_logic 0 {vdd}

venable enable_in 0 pwl(0 0 20n 0 20.1n {vdd})
xenable enable_in 0 0 vdd_logic vdd_logic enable sky130_fd_sc_hd__buf_1
xbias vdd 0 enable pchain nchain pfast nfast pringe nringe pringo nringo enkjit_bias

* other lines into local diodes
xmpfast pfast pfast vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmnfast nfast nfast 0 0 sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmpringe pringe pringe vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmnringe nringe nringe 0 0 sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmpringo pringo pringo vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmnringo nringo nringo 0 0 sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* clk, first rise at 260 ns: the lines settle within 202 ns at worst
vclk clk_in 0 pulse(0 {vdd} 260n 100p 100p 24.9n 50n)
xclk clk_in 0 0 vdd_logic vdd_logic clk sky130_fd_sc_hd__buf_4
xclkgate clk enable 0 0 vdd_logic vdd_logic clkb sky130_fd_sc_hd__nand2_1
xclkrx clkb 0 0 vdd_logic vdd_logic clk_rx sky130_fd_sc_hd__inv_2

* ctrl as the dac bridge gives it
.param tctrl=1
vctrl ctrl_a 0 pwl(0 0 {tctrl} 0 {tctrl+50p} {vdd} {tctrl+30n} {vdd} {tctrl+30.05n} 0)
xctrl ctrl_a 0 0 vdd_logic vdd_logic ctrl sky130_fd_sc_hd__buf_4

xchain vdd 0 enable clkb ctrl nchain pchain out enter mode enkjit_lcchain
xenterrx enter 0 0 vdd_logic vdd_logic enter_rx sky130_fd_sc_hd__buf_1
xmoderx1 mode 0 0 vdd_logic vdd_logic mode_rx sky130_fd_sc_hd__buf_1
xmoderx2 mode 0 0 vdd_logic vdd_logic mode_rx2 sky130_fd_sc_hd__buf_1
xoutrx out 0 0 vdd_logic vdd_logic out_rx sky130_fd_sc_hd__buf_1
xsampler vdd 0 out vdd 0 raw enkjit_sampler
xrawrx raw 0 0 vdd_logic vdd_logic raw_rx sky130_fd_sc_hd__buf_1

.control
save v(vdd) v(clk) v(clk_rx) v(enter) v(enter_rx) v(ctrl_a) v(ctrl) v(mode) v(mode_rx) v(xchain.s6) v(out) v(out_rx)

* values carried from run to run are variables, because each tran makes a new plot
set tctrl = 1

* mid-flight ctrl times, as fractions of the fast flight
set first_at = 0.3
set second_at = 0.6
set run = 0
while $run < 3
  alterparam tctrl = $tctrl
  reset
  tran 5p 370n 250n 20p
  let half = v(vdd)[0] / 2
  set half = $&half
  meas tran tclk when v(clk)=$half rise=2
  meas tran tclkrx when v(clk_rx)=$half rise=2
  meas tran ts0 when v(enter)=$half rise=2
  meas tran tenterrx when v(enter_rx)=$half rise=2
  meas tran ts6 when v(xchain.s6)=$half rise=2
  meas tran tout when v(out)=$half rise=2
  meas tran toutrx when v(out_rx)=$half rise=2
  let core = ts6 - ts0
  let ctrl_offset = $tctrl - ts0
  if $run = 0
    let clk_in = tclkrx - tclk
    let chain_in = ts0 - tclk
    let chain_out = tout - ts6
    let out_delay = toutrx - tout
    echo "clk_in_s = $&clk_in"
    echo "chain_in_s = $&chain_in"
    echo "chain_out_s = $&chain_out"
    echo "out_s = $&out_delay"
    echo "core_fast_s = $&core"
    let enter_delay = tenterrx - ts0
    echo "enter_s = $&enter_delay"
    let next = ts0 + $first_at * core
    set next = $&next
    let later = ts0 + $second_at * core
    set later = $&later
    set tctrl = $next
  end
  if $run = 1
    meas tran tctrla when v(ctrl_a)=$half rise=1
    meas tran tctrlpin when v(ctrl)=$half rise=1
    meas tran tmode when v(mode)=$half rise=1
    meas tran tmoderx when v(mode_rx)=$half rise=1
    let mode_delay = tmoderx - tmode
    let ctrl_mode = tmode - tctrlpin
    let ctrl_a_mode = tmode - tctrla
    echo "mode_s = $&mode_delay"
    echo "ctrl_mode_s = $&ctrl_mode"
    echo "ctrl_a_mode_s = $&ctrl_a_mode"
    echo "ctrl_first_s = $&ctrl_offset"
    echo "core_first_s = $&core"
    set tctrl = $later
  end
  if $run = 2
    echo "ctrl_second_s = $&ctrl_offset"
    echo "core_second_s = $&core"
  end
  let run = $run + 1
  set run = $&run
end
.endc
