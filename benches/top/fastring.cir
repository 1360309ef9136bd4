* fast ring block run: period and its fraction of the clk period

vdd vdd 0 {vdd}
vlogic vdd_logic 0 {vdd}

venable enable_in 0 pwl(0 0 20n 0 20.1n {vdd})
xenable enable_in 0 0 vdd_logic vdd_logic enable sky130_fd_sc_hd__buf_1
xbias vdd 0 enable pchain nchain pfast nfast pringe nringe pringo nringo enkjit_bias
xring vdd 0 enable nfast pfast inp inn enkjit_fastring
xsampler vdd 0 0 inp inn raw enkjit_sampler

* the other lines, each loaded by its block's diode and capacitor
xdpc pchain pchain vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xcpc pchain vdd sky130_fd_pr__cap_mim_m3_1 w=15.65 l=15.65
xdnc nchain nchain 0 0 sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xcnc nchain 0 sky130_fd_pr__cap_mim_m3_1 w=15.65 l=15.65
xdpe pringe pringe vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xcpe pringe vdd sky130_fd_pr__cap_mim_m3_1 w=15.65 l=15.65
xdne nringe nringe 0 0 sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xcne nringe 0 sky130_fd_pr__cap_mim_m3_1 w=15.65 l=15.65
xdpo pringo pringo vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xcpo pringo vdd sky130_fd_pr__cap_mim_m3_1 w=15.65 l=15.65
xdno nringo nringo 0 0 sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xcno nringo 0 sky130_fd_pr__cap_mim_m3_1 w=15.65 l=15.65

* A maximum step of 20 ps locks the ring period to the step grid, 0.65% off at fast_hot; 5 ps is within
* 0.05% of a 1 ps run.
.control
save v(vdd) v(inp)
tran 5p 390n 300n 5p
let half = v(vdd)[0] / 2
set half = $&half
meas tran tfirst when v(inp)=$half rise=2
meas tran tlast when v(inp)=$half rise=22
let period = (tlast - tfirst) / 20
echo "ring_period_s = $&period"
.endc
