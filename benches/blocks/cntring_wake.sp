enkjit counter rings from enable, in the timing logic's measurement pattern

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

* windows [475 + 250 k, 675 + 250 k] ns, k = 0 .. 6
vrun run_a 0 pwl(0 0 475n 0 475.05n {vdd} 675n {vdd} 675.05n 0 725n 0 725.05n {vdd} 925n {vdd} 925.05n 0
+ 975n 0 975.05n {vdd} 1175n {vdd} 1175.05n 0 1225n 0 1225.05n {vdd} 1425n {vdd} 1425.05n 0
+ 1475n 0 1475.05n {vdd} 1675n {vdd} 1675.05n 0 1725n 0 1725.05n {vdd} 1925n {vdd} 1925.05n 0
+ 1975n 0 1975.05n {vdd} 2175n {vdd} 2175.05n 0)
xrun run_a 0 0 vdd_logic vdd_logic run sky130_fd_sc_hd__buf_2
xringe vdd 0 run nringe pringe tick_e enkjit_cntring
xringo vdd 0 run nringo pringo tick_o enkjit_cntring
xrxe tick_e 0 0 vdd_logic vdd_logic tick_e_rx sky130_fd_sc_hd__buf_1
xrxo tick_o 0 0 vdd_logic vdd_logic tick_o_rx sky130_fd_sc_hd__buf_1

.control
set wr_singlescale
set wr_vecnames
save v(tick_e_rx) v(tick_o_rx) v(xringe.pgate) v(xringe.ngate) v(pringe) v(nringe)
tran 10p 2200n 0 20p
wrdata wake.txt v(tick_e_rx) v(tick_o_rx) v(xringe.pgate) v(xringe.ngate) v(pringe) v(nringe)
.endc
.end
