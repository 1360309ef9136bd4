enkjit counter ring block run

vdd vdd 0 {vdd}
vss vss 0 0

* bench-side reference
iref vdd nbias 5u
xdn nbias nbias vss vss sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
iprf pbias vss 5u
xdp pbias pbias vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58

* run high from 10 ns to 55 ns and from 110 ns to 155 ns
vrun runin vss pwl(0 0 10n 0 10.1n {vdd} 55n {vdd} 55.1n 0 110n 0 110.1n {vdd} 155n {vdd} 155.1n 0)
xrunbuf runin vss vss vdd vdd run sky130_fd_sc_hd__buf_2

* ring on its own supply branch
vring vdd vddring 0
xring vddring vss run nbias pbias tick enkjit_cntring
xtickload tick vss vss vdd vdd tickr sky130_fd_sc_hd__buf_1

.control
save v(vdd) v(run) v(tick) i(vring)
tran 5p 300n 0 20p
let half = v(vdd)[0]/2

* first run
meas tran trun1 when v(run)=half rise=1
meas tran trunf1 when v(run)=half fall=1
meas tran tr1 when v(tick)=half rise=1 td=$&trun1
meas tran tr2 when v(tick)=half rise=2 td=$&trun1
meas tran tr14 when v(tick)=half rise=14 td=$&trun1
let tc = (tr14 - tr2)/12
meas tran irun avg i(vring) from=$&tr2 to=$&tr14

* high time over the same ticks
let high = 0
let k = 2
while k < 14
  meas tran trk when v(tick)=half rise=$&k td=$&trun1
  meas tran tfk when v(tick)=half fall=$&k td=$&trun1
  let high = high + tfk - trk
  let k = k + 1
end

* second run and stop
meas tran trun2 when v(run)=half rise=2
meas tran trunf2 when v(run)=half fall=2
meas tran tq1 when v(tick)=half rise=1 td=$&trun2
meas tran tlast when v(tick)=half fall=last
let tidle = trunf2 + 3n
meas tran idlemax max v(tick) from=$&tidle to=300n

* the idle current settles for about 50 ns after a stop
meas tran ioff avg i(vring) from=260n to=300n

let tc_ns = tc*1e9
let start = tr1 - trun1
let start_ns = start*1e9
let start_spread_ps = abs((tq1 - trun2) - start)*1e12
let stop = max(0, tlast - trunf2)
if idlemax > half
  let stop = 300n - trunf2
end
let stop_ns = stop*1e9
let duty = high/12/tc
let cntring_ua = irun*1e6
let off_na = ioff*1e9
echo "tc_ns = $&tc_ns"
echo "start_ns = $&start_ns"
echo "start_spread_ps = $&start_spread_ps"
echo "stop_ns = $&stop_ns"
echo "duty = $&duty"
echo "cntring_ua = $&cntring_ua"
echo "off_na = $&off_na"
.endc
.end
