enkjit bias start-up, line settling, isolation and power-down current

vdd vdd 0 {vdd}

* line loads: block diode, 0.5 pf capacitor and one device of the block's total source width
.subckt enkjit_pload vdd line wsource=1
xdiode line line vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xcap line vdd sky130_fd_pr__cap_mim_m3_1 w=15.65 l=15.65
xsources vdd line vdd vdd sky130_fd_pr__pfet_01v8 w={wsource} l=1 ad={0.29*wsource} as={0.29*wsource} pd={2*wsource+0.58} ps={2*wsource+0.58}
.ends
.subckt enkjit_nload vss line wsource=1
xdiode line line vss vss sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xcap line vss sky130_fd_pr__cap_mim_m3_1 w=15.65 l=15.65
xsources vss line vss vss sky130_fd_pr__nfet_01v8 w={wsource} l=1 ad={0.29*wsource} as={0.29*wsource} pd={2*wsource+0.58} ps={2*wsource+0.58}
.ends

* enable step with the supply steady
vsense vdd vddcell 0
venable enablein 0 pwl(0 0 500n 0 500.1n {vdd})
xenable enablein 0 0 vdd vdd enable sky130_fd_sc_hd__buf_1
xbias vddcell 0 enable pchain nchain pfast nfast pringe nringe pringo nringo enkjit_bias
xlpc vdd pchain enkjit_pload wsource=24
xlnc 0 nchain enkjit_nload wsource=12
xlpf vdd pfast enkjit_pload wsource=70
xlnf 0 nfast enkjit_nload wsource=21
xlpe vdd pringe enkjit_pload wsource=40
xlne 0 nringe enkjit_nload wsource=20
xlpo vdd pringo enkjit_pload wsource=40
xlno 0 nringo enkjit_nload wsource=20

* kick on ring e's p line, far above what its ring couples in
vkick kick 0 pulse(0 {vdd} 1600n 100p 100p 25n 50n)
ckick kick pringe 20f

* supply ramp with enable tied high
vramp vddramp 0 pwl(0 0 100n 0 1.1u {vdd})
xenableramp vddramp 0 0 vddramp vddramp enableramp sky130_fd_sc_hd__buf_1
xbiasramp vddramp 0 enableramp rpchain rnchain rpfast rnfast rpringe rnringe rpringo rnringo enkjit_bias
xrlpc vddramp rpchain enkjit_pload wsource=24
xrlnc 0 rnchain enkjit_nload wsource=12
xrlpf vddramp rpfast enkjit_pload wsource=70
xrlnf 0 rnfast enkjit_nload wsource=21
xrlpe vddramp rpringe enkjit_pload wsource=40
xrlne 0 rnringe enkjit_nload wsource=20
xrlpo vddramp rpringo enkjit_pload wsource=40
xrlno 0 rnringo enkjit_nload wsource=20

* Gear integration is used because trapezoidal integration rings on the idle
* supply current, which alternates between 0 and twice its value at each step.
.option method=gear

.control
save v(vdd) v(enable) v(vddramp) i(vsense)
save @m.xbias.xmref.msky130_fd_pr__nfet_01v8[id] @m.xbiasramp.xmref.msky130_fd_pr__nfet_01v8[id]
save v(pchain) v(nchain) v(pfast) v(nfast) v(pringe) v(nringe) v(pringo) v(nringo)
save v(rpchain) v(rnchain) v(rpfast) v(rnfast) v(rpringe) v(rnringe) v(rpringo) v(rnringo)
tran 0.2n 2u 0 1n
let iref = @m.xbias.xmref.msky130_fd_pr__nfet_01v8[id]
let irefr = @m.xbiasramp.xmref.msky130_fd_pr__nfet_01v8[id]
let isupply = i(vsense)
* Every meas result goes to /dev/null, so that only the echoed figures reach stdout.
meas tran vdd_v find v(vdd) at=100n > /dev/null

* final values over 1.4 to 1.6 us, before the kick
meas tran final avg iref from=1.4u to=1.6u > /dev/null
meas tran finalr avg irefr from=1.4u to=1.6u > /dev/null
meas tran ibias avg isupply from=1.4u to=1.6u > /dev/null
meas tran ioff avg isupply from=300n to=480n > /dev/null

* reference settling to 5%, overshoot included
* A reference or line that never comes up reads 1 s.
let before = time lt 1.6u
let band = 0.05 * final
let outside = before * (abs(iref - final) gt band)
let started = final gt 1e-6
let tref = started * vecmax(outside * time) + (1 - started)
let bandr = 0.05 * finalr
let outsider = before * (abs(irefr - finalr) gt bandr)
let startedr = finalr gt 1e-6
let trefr = startedr * vecmax(outsider * time) + (1 - startedr)

* start times, enable at half supply and ramp at 95% of supply
* A ramp figure reads 0 when the reference or the lines settle before the supply reaches 95%.
let half = vdd_v / 2
meas tran ten when v(enable)=$&half rise=1 > /dev/null
let vlevel = 0.95 * vdd_v
meas tran tramp when v(vddramp)=$&vlevel rise=1 > /dev/null

* line gate-source voltages, p lines referred to their supply
let vpc = v(vdd) - v(pchain)
let vnc = v(nchain)
let vpf = v(vdd) - v(pfast)
let vnf = v(nfast)
let vpe = v(vdd) - v(pringe)
let vne = v(nringe)
let vpo = v(vdd) - v(pringo)
let vno = v(nringo)
let rvpc = v(vddramp) - v(rpchain)
let rvnc = v(rnchain)
let rvpf = v(vddramp) - v(rpfast)
let rvnf = v(rnfast)
let rvpe = v(vddramp) - v(rpringe)
let rvne = v(rnringe)
let rvpo = v(vddramp) - v(rpringo)
let rvno = v(rnringo)

* line settling to 0.1%
let tlines = 0
foreach line vpc vnc vpf vnf vpe vne vpo vno
  meas tran lfinal avg $line from=1.4u to=1.6u > /dev/null
  let lout = before * (abs($line - lfinal) gt 0.001 * lfinal)
  let lup = lfinal gt 0.1
  let tlines = max(tlines, lup * vecmax(lout * time) + (1 - lup))
end
let tlinesr = 0
foreach line rvpc rvnc rvpf rvnf rvpe rvne rvpo rvno
  meas tran lfinal avg $line from=1.4u to=1.6u > /dev/null
  let lout = before * (abs($line - lfinal) gt 0.001 * lfinal)
  let lup = lfinal gt 0.1
  let tlinesr = max(tlinesr, lup * vecmax(lout * time) + (1 - lup))
end

* largest excursion of the other lines while ring e's p line is kicked
let after = time gt 1.6u
meas tran lfinal avg vpe from=1.4u to=1.6u > /dev/null
let kickmax = vecmax(after * abs(vpe - lfinal))
let crossmax = 0
foreach line vpc vnc vpf vnf vne vpo vno
  meas tran lfinal avg $line from=1.4u to=1.6u > /dev/null
  let crossmax = max(crossmax, vecmax(after * abs($line - lfinal)))
end

let start_enable_ns = (tref - ten) * 1e9
let start_ramp_ns = max(0, (trefr - tramp) * 1e9)
let start_ns = max(start_enable_ns, start_ramp_ns)
let settle_enable_ns = (tlines - ten) * 1e9
let settle_ramp_ns = max(0, (tlinesr - tramp) * 1e9)
let settle_ns = max(settle_enable_ns, settle_ramp_ns)
let iref_ua = final * 1e6
let bias_ua = ibias * 1e6
let off_na = ioff * 1e9
let kick_mv = kickmax * 1e3
let crosstalk_uv = crossmax * 1e6
echo "start_ns = $&start_ns"
echo "start_enable_ns = $&start_enable_ns"
echo "start_ramp_ns = $&start_ramp_ns"
echo "settle_ns = $&settle_ns"
echo "settle_enable_ns = $&settle_enable_ns"
echo "settle_ramp_ns = $&settle_ramp_ns"
echo "iref_ua = $&iref_ua"
echo "bias_ua = $&bias_ua"
echo "off_na = $&off_na"
echo "kick_mv = $&kick_mv"
echo "crosstalk_uv = $&crosstalk_uv"
.endc
.end
