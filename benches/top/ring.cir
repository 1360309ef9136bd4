* counter ring block run for the model: run from a dac-like ramp through the macro's driver

vdd vdd 0 {vdd}
vlogic vdd_logic 0 {vdd}

venable enable_in 0 pwl(0 0 20n 0 20.1n {vdd})
xenable enable_in 0 0 vdd_logic vdd_logic enable sky130_fd_sc_hd__buf_1
xbias vdd 0 enable pchain nchain pfast nfast pringe nringe pringo nringo enkjit_bias

* other lines into local diodes
xmpchain pchain pchain vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmnchain nchain nchain 0 0 sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmpfast pfast pfast vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmnfast nfast nfast 0 0 sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmpringo pringo pringo vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmnringo nringo nringo 0 0 sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* two runs of 80 ns, long enough for 17 ticks at the slowest corner
vrun run_a 0 pwl(0 0 250n 0 250.05n {vdd} 330n {vdd} 330.05n 0 350n 0 350.05n {vdd} 430n {vdd} 430.05n 0)
xrun run_a 0 0 vdd_logic vdd_logic run sky130_fd_sc_hd__buf_2
xring vdd 0 run nringe pringe tick enkjit_cntring
xtickrx tick 0 0 vdd_logic vdd_logic tick_rx sky130_fd_sc_hd__buf_1

.control
save v(vdd) v(tick_rx)
tran 5p 440n 240n 20p
let half = v(vdd)[0] / 2
set half = $&half
meas tran tfirst when v(tick_rx)=$half rise=1 td=345n
meas tran tlast when v(tick_rx)=$half rise=17 td=345n
meas tran tfirst_a when v(tick_rx)=$half rise=1 td=245n
let start = tfirst - 350e-9
let start_a = tfirst_a - 250e-9
let period = (tlast - tfirst) / 16
echo "ring_start_s = $&start"
echo "ring_start_first_s = $&start_a"
echo "tc_s = $&period"
.endc
