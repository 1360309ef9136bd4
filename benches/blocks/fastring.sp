enkjit fast ring block run

vdd vdd 0 {vdd}
vss vss 0 0

* enable high at 5 ns, dropped at 600 ns for the power-down check
ven enablein vss pwl(0 0 5n 0 5.2n {vdd} 600n {vdd} 600.2n 0)
xenbuf enablein vss vss vdd vdd enable sky130_fd_sc_hd__buf_1

* bias cell on its own supply branch, other lines into block diodes and capacitors
vbias vdd vddbias 0
xbias vddbias vss enable pchain nchain pfast nfast pringe nringe pringo nringo enkjit_bias
xdpc pchain pchain vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xcpc pchain vdd sky130_fd_pr__cap_mim_m3_1 w=15.65 l=15.65
xdnc nchain nchain vss vss sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xcnc nchain vss sky130_fd_pr__cap_mim_m3_1 w=15.65 l=15.65
xdpe pringe pringe vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xcpe pringe vdd sky130_fd_pr__cap_mim_m3_1 w=15.65 l=15.65
xdne nringe nringe vss vss sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xcne nringe vss sky130_fd_pr__cap_mim_m3_1 w=15.65 l=15.65
xdpo pringo pringo vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xcpo pringo vdd sky130_fd_pr__cap_mim_m3_1 w=15.65 l=15.65
xdno nringo nringo vss vss sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xcno nringo vss sky130_fd_pr__cap_mim_m3_1 w=15.65 l=15.65

* ring on its own supply branch, which also carries its p line's 2.5 uA
vring vdd vddring 0
xring vddring vss enable nfast pfast inp inn enkjit_fastring

* sampler as the load, held in precharge
xsamp vdd vss vss inp inn raw enkjit_sampler
xrawload raw vss vss vdd vdd rawr sky130_fd_sc_hd__buf_1

.control
save v(vdd) v(inp) v(inn) i(vring) i(vbias)
tran 5p 1.2u
meas tran vdd_v find v(vdd) at=1n > /dev/null
let half = vdd_v / 2
set half = $&half

* period over 40 cycles once the lines have settled
meas tran t0 when v(inp)=$half rise=1 td=300n > /dev/null
meas tran t40 when v(inp)=$half rise=41 td=300n > /dev/null
let period = (t40 - t0) / 40
let period_ps = period * 1e12
let f_mhz = 1e-6 / period
let cycles = 50e-9 / period
let ring_fraction = cycles - floor(cycles)
meas tran iavg avg i(vring) from=$&t0 to=$&t40 > /dev/null
let fastring_ua = iavg * 1e6

* output skew, each inp crossing against the nearest inn crossing
let early = t40 - period / 4
meas tran tnf when v(inn)=$half fall=1 td=$&early > /dev/null
meas tran tpf when v(inp)=$half fall=1 td=$&t40 > /dev/null
let early = tpf - period / 4
meas tran tnr when v(inn)=$half rise=1 td=$&early > /dev/null
let skew_ps = 1e12 * max(abs(t40 - tnf), abs(tpf - tnr))
let low = 0.1 * vdd_v
let high = 0.9 * vdd_v
meas tran rise10 when v(inp)=$&low rise=1 td=$&early > /dev/null
meas tran rise90 when v(inp)=$&high rise=1 td=$&early > /dev/null
let edge_ps = 1e12 * (rise90 - rise10)

* power-down current of the ring and of the bias cell, 0.5 us after the drop
meas tran ioff avg i(vring) from=1.1u to=1.2u > /dev/null
meas tran ibiasoff avg i(vbias) from=1.1u to=1.2u > /dev/null
let off_na = ioff * 1e9
let bias_off_na = ibiasoff * 1e9

echo "period_ps = $&period_ps"
echo "f_mhz = $&f_mhz"
echo "ring_fraction = $&ring_fraction"
echo "fastring_ua = $&fastring_ua"
echo "skew_ps = $&skew_ps"
echo "edge_ps = $&edge_ps"
echo "off_na = $&off_na"
echo "bias_off_na = $&bias_off_na"
.endc
.end
