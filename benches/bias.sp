enkjit bias start-up, reference current and power-down current

vdd vdd 0 {vdd}

* enable step with the supply steady
vsense vdd vddcell 0
venable enablein 0 pwl(0 0 500n 0 500.1n {vdd})
xenable enablein 0 0 vdd vdd enable sky130_fd_sc_hd__buf_1
xbias vddcell 0 enable nbias pbias enkjit_bias

* gate load of the mirrors in the other blocks, pbias referred to the supply
cnload nbias 0 1p
cpload pbias vdd 1p

* supply ramp with enable tied high
vramp vddramp 0 pwl(0 0 100n 0 1.1u {vdd})
xenableramp vddramp 0 0 vddramp vddramp enableramp sky130_fd_sc_hd__buf_1
xbiasramp vddramp 0 enableramp nbiasramp pbiasramp enkjit_bias
cnloadramp nbiasramp 0 1p
cploadramp pbiasramp vddramp 1p

* Gear integration is used because trapezoidal integration rings on the idle
* supply current, which alternates between 0 and twice its value at each step.
.option method=gear

.control
save v(vdd) v(enable) v(vddramp) i(vsense)
save @m.xbias.xmref.msky130_fd_pr__nfet_01v8[id] @m.xbiasramp.xmref.msky130_fd_pr__nfet_01v8[id]
tran 0.2n 2.5u 0 1n
let iref = @m.xbias.xmref.msky130_fd_pr__nfet_01v8[id]
let irefr = @m.xbiasramp.xmref.msky130_fd_pr__nfet_01v8[id]
let isupply = i(vsense)

* final values over the last 200 ns
meas tran vdd_v find v(vdd) at=100n
meas tran final avg iref from=2.3u to=2.5u
meas tran finalr avg irefr from=2.3u to=2.5u
meas tran ibias avg isupply from=2.3u to=2.5u
meas tran ioff avg isupply from=300n to=480n

* settled means within 5% of the final value from then on, so an overshoot counts;
* a reference that never reaches 1 uA is taken as not started and reads 1 s
let band = 0.05 * final
let outside = abs(iref - final) gt band
let started = final gt 1e-6
let tref = started * vecmax(outside * time) + (1 - started)
let bandr = 0.05 * finalr
let outsider = abs(irefr - finalr) gt bandr
let startedr = finalr gt 1e-6
let trefr = startedr * vecmax(outsider * time) + (1 - startedr)

* enable step from half supply, ramp from 95% of supply
let half = vdd_v / 2
meas tran ten when v(enable)=$&half rise=1
let vlevel = 0.95 * vdd_v
meas tran tramp when v(vddramp)=$&vlevel rise=1

let start_enable_ns = (tref - ten) * 1e9
let start_ramp_ns = (trefr - tramp) * 1e9
let start_ns = max(start_enable_ns, start_ramp_ns)
let iref_ua = final * 1e6
let bias_ua = ibias * 1e6
let off_na = ioff * 1e9
echo "start_ns = $&start_ns"
echo "start_enable_ns = $&start_enable_ns"
echo "start_ramp_ns = $&start_ramp_ns"
echo "iref_ua = $&iref_ua"
echo "bias_ua = $&bias_ua"
echo "off_na = $&off_na"
.endc
.end
