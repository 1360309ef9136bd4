* fast ring block run: period and its fraction of the clk period

vdd vdd 0 {vdd}
vlogic vdd_logic 0 {vdd}

venable enable_in 0 pwl(0 0 20n 0 20.1n {vdd})
xenable enable_in 0 0 vdd_logic vdd_logic enable sky130_fd_sc_hd__buf_1
xbias vdd 0 enable nbias pbias enkjit_bias
xring vdd 0 enable nbias pbias inp inn enkjit_fastring
xsampler vdd 0 0 inp inn raw enkjit_sampler

.control
save v(vdd) v(inp)
tran 5p 600n 440n 20p
let half = v(vdd)[0] / 2
set half = $&half
meas tran tfirst when v(inp)=$half rise=2
meas tran tlast when v(inp)=$half rise=22
let period = (tlast - tfirst) / 20
echo "ring_period_s = $&period"
.endc
