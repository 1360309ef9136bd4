enkjit sampler decision sweep across a ring crossing

vdd vdd 0 {vdd}
vss vss 0 0

.param tclk=12n clk_period=5n clk_width={clk_period-2*ramp-1n}
.param ring_delay=6n ring_width=100n ring_period=200n

* ring edge into the tap copy
vring ringin vss pulse(0 {vdd} {ring_delay} 50p 50p {ring_width} {ring_period})
xringbuf ringin vss vss vdd vdd tapin sky130_fd_sc_hd__buf_1
* slows the tap input towards the edge of a starved ring node
cring tapin vss 10f

* copy of the fast ring's tap stage
xmgp1 tapb tapin vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmgp2 tapb vdd vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmgn1 tapb tapin mg vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmgn2 mg vdd vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmap tapt tapb vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xman tapt tapb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmbn tapb vdd tapc vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmbp tapb vss tapc vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xmpp inp tapc vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xmpn inp tapc vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmnp inn tapt vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xmnn inn tapt vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
cwt tapb vss 1f
cwa tapt vss 1f
cwb tapc vss 1f
cwp inp vss 2f
cwn inn vss 2f

* clk as out rises in operation, ramp long (a corner parameter); one edge with inp low and then the edge under test
vclk clkin vss pulse(0 {vdd} {tclk-clk_period} {ramp} {ramp} {clk_width} {clk_period})
rclk clkin clk 100
xclkload clk vss vss vdd vdd clkr sky130_fd_sc_hd__buf_1

vsamp vdd vddsamp 0
xsamp vddsamp vss clk inp inn raw enkjit_sampler
xrawload raw vss vss vdd vdd rawr sky130_fd_sc_hd__buf_1

.control
save v(vdd) v(inp) v(inn) v(clk) v(raw) v(xsamp.outm) v(xsamp.outp) i(vsamp)

* crossing time and clk delay at tclk = 12 ns
tran 1p 12.5n
meas tran vdd_v find v(vdd) at=0.5n > /dev/null
let half = vdd_v / 2
let low = 0.1 * vdd_v
let high = 0.9 * vdd_v
set half = $&half
set low = $&low
set high = $&high
meas tran tcross when v(inp)=v(inn) cross=1 td=5n > /dev/null
meas tran tout when v(clk)=$half rise=2 > /dev/null
meas tran rise1 when v(inp)=$low rise=1 td=5n > /dev/null
meas tran rise2 when v(inp)=$high rise=1 td=5n > /dev/null
let edge_ps = (rise2 - rise1) * 1e12
let clk_delay = tout - 12e-9
set tcross = $&tcross
set clk_delay = $&clk_delay
set edge_ps = $&edge_ps

* decision runs: both ends at 400 ps, six bisections, then 25 steps of 5 ps
* A failed end of the range reads as a dead zone reaching 405 ps.
set lower = -400
set upper = 400
set last_low = -405
set first_high = 405
set sweep_low = 1
set far_high = 1
set decisions = ( )
let run = 0
set run = 0
while $run lt 33
  if $run eq 0
    set target = -400
  end
  if $run eq 1
    set target = 400
  end
  if ($run ge 2) and ($run le 7)
    let target = ($lower + $upper) / 2
    set target = $&target
  end
  if $run eq 8
    let centre = ($lower + $upper) / 2
    set centre = $&centre
  end
  if $run ge 8
    let target = $centre - 60 + 5 * ($run - 8)
    set target = $&target
  end

  let tset = $tcross + $target * 1e-12 - $clk_delay
  alterparam tclk = $&tset
  reset
  tran 1p 10.5n 4n
  meas tran tclk_at when v(clk)=$half rise=1 td=4n > /dev/null
  let tcheck = tclk_at + 3e-9
  meas tran raw_v find v(raw) at=$&tcheck > /dev/null
  meas tran outm_v find v(xsamp.outm) at=$&tcheck > /dev/null
  meas tran outp_v find v(xsamp.outp) at=$&tcheck > /dev/null
  let offset = (tclk_at - $tcross) * 1e12
  let is_high = (raw_v gt $high) and (outm_v lt $low) and (outp_v gt $high)
  let is_low = (raw_v lt $low) and (outp_v lt $low) and (outm_v gt $high)
  set is_high = $&is_high
  set is_low = $&is_low

  if ($run eq 0) and ($is_low eq 0)
    set sweep_low = 0
  end
  if ($run eq 1) and ($is_high eq 0)
    set far_high = 0
  end
  if ($run ge 2) and ($run le 7)
    if $is_high
      set upper = $target
    else
      set lower = $target
    end
  end
  if $run ge 8
    let decision = is_high - is_low
    set decisions = ( $decisions $&decision )
    if $is_low and $sweep_low
      set last_low = $&offset
    end
    if $is_low eq 0
      set sweep_low = 0
    end
    if $is_high eq 0
      let next = offset + 5
      set first_high = $&next
    end
    if ($run eq 32) and ($is_high eq 0)
      set far_high = 0
    end
  end
  let run = $run + 1
  set run = $&run
end
echo decisions $decisions
if $far_high eq 0
  set first_high = 405
end

* supply current with clk at 20 MHz and the tap at 410 MHz
alterparam tclk = 55n
alterparam clk_period = 50n
alterparam clk_width = 25n
alterparam ring_delay = 1n
alterparam ring_width = 1.17n
alterparam ring_period = 2.44n
reset
tran 5p 210n
meas tran isamp avg i(vsamp) from=4n to=204n > /dev/null
let sampler_ua = isamp * 1e6

* dead zone is the span between the last clean low and the first clean high
let last_low = $last_low
let first_high = $first_high
let dead_zone_ps = first_high - last_low
let offset_ps = (first_high + last_low) / 2
let input_edge_ps = $edge_ps
echo "dead_zone_ps = $&dead_zone_ps"
echo "offset_ps = $&offset_ps"
echo "sampler_ua = $&sampler_ua"
echo "input_edge_ps = $&input_edge_ps"
.endc
.end
