enkjit lc chain: latency against the mode switch time, a switch time every 100 ps in one transient

vdd vdd 0 {vdd}
vlogic vdd_logic 0 {vdd}

venable enable_source 0 pwl(0 0 20n 0 20.1n {vdd})
renable enable_source enable_in 100
xenable enable_in 0 0 vdd_logic vdd_logic enable sky130_fd_sc_hd__buf_1

* chain line currents from t = 0, so that the lines charge from their clamped levels when enable rises
ipchain pchain 0 2.5u
inchain vdd nchain 2.5u

* clk from 510 ns, once the lines have settled; 100 ohm on each source, as in the chain's other decks
vclk clk_source 0 pulse(0 {vdd} 510n 100p 100p 24.9n 50n)
rclk clk_source clk_in 100
xclk clk_in 0 0 vdd_logic vdd_logic clk sky130_fd_sc_hd__buf_4
xclkgate clk enable 0 0 vdd_logic vdd_logic clkb sky130_fd_sc_hd__nand2_1

* ctrl rises on a kit flop clocked every 50.1 ns, so each clk edge meets a switch 100 ps later than
* the one before, and falls 44 ns after each clk edge, when the flop is reset
.param tstep=522n
vstep step_source 0 pulse(0 {vdd} {tstep} 50p 50p 10n 50.1n)
rstep step_source step_in 100
xstep step_in 0 0 vdd_logic vdd_logic step sky130_fd_sc_hd__buf_1
vreset reset_source 0 pulse({vdd} 0 4n 50p 50p 5n 50n)
rreset reset_source reset_in 100
xreset reset_in 0 0 vdd_logic vdd_logic resetb sky130_fd_sc_hd__buf_1
xflop step vdd_logic resetb 0 0 vdd_logic vdd_logic ctrl_a sky130_fd_sc_hd__dfrtp_1
xctrl ctrl_a 0 0 vdd_logic vdd_logic ctrl sky130_fd_sc_hd__buf_4

xchain vdd 0 enable clkb ctrl nchain pchain out enter mode enkjit_lcchain
xenterrx enter 0 0 vdd_logic vdd_logic enter_rx sky130_fd_sc_hd__buf_1
xmoderx1 mode 0 0 vdd_logic vdd_logic mode_rx1 sky130_fd_sc_hd__buf_1
xmoderx2 mode 0 0 vdd_logic vdd_logic mode_rx2 sky130_fd_sc_hd__buf_1
xoutrx out 0 0 vdd_logic vdd_logic out_rx sky130_fd_sc_hd__buf_1
csampler out 0 10f

.control
save v(vdd) v(step) v(enter) v(mode) v(out)

* run 1: the fast flight of the first edge, and the delay from the flop's clock to the mode, with a
* step that comes after the edge has left
tran 5p 530n 500n 20p
let half = v(vdd)[0] / 2
set half = $&half
meas tran tenter1 when v(enter)=$half rise=1
meas tran tout1 when v(out)=$half rise=1
meas tran tstep1 when v(step)=$half rise=1
meas tran tmode1 when v(mode)=$half rise=1
let flight = tout1 - tenter1
let lead = tenter1 - 510e-9
let offset = tmode1 - tstep1
set flight = $&flight

* run 2: switch times from 0.08 to 0.92 of the flight, 100 ps apart
let first = 510e-9 + lead + 0.08 * flight - offset
let edges = floor(0.84 * flight / 100e-12) + 1
let tstop = 510e-9 + edges * 50e-9
set edges = $&edges
set tstop = $&tstop
alterparam tstep = $&first
reset
tran 5p $tstop 500n 20p

* the switch time d is mode's rise after enter's, and the latency is out's rise after enter's; the
* points with d from 0.15 to 0.85 of the flight are kept, with the least-squares slope over them
let flight = $flight
let lo = 0.15 * flight
let hi = 0.85 * flight
let n = 0
let sd = 0
let sl = 0
let sdd = 0
let sdl = 0
let edge = 1
while edge <= $edges
  meas tran tenter when v(enter)=$half rise=$&edge
  meas tran tmode when v(mode)=$half rise=$&edge
  meas tran tout when v(out)=$half rise=$&edge
  let d = tmode - tenter
  let latency = tout - tenter
  if d >= lo
    if d <= hi
      let n = n + 1
      let sd = sd + d
      let sl = sl + latency
      let sdd = sdd + d * d
      let sdl = sdl + d * latency
    end
  end
  let edge = edge + 1
end
let slope = (n * sdl - sd * sl) / (n * sdd - sd * sd)

* each 100 ps span between neighbouring switch times, against the mean slope
let worst = 0
let span_min = 1e9
let span_max = -1e9
let spans = 0
let d_prev = -1
let l_prev = 0
let edge = 1
while edge <= $edges
  meas tran tenter when v(enter)=$half rise=$&edge
  meas tran tmode when v(mode)=$half rise=$&edge
  meas tran tout when v(out)=$half rise=$&edge
  let d = tmode - tenter
  let latency = tout - tenter
  if d <= hi
    if d_prev >= lo
      let span = (latency - l_prev) / (d - d_prev)
      let dev = abs(span - slope) / abs(slope) * 100
      let worst = max(worst, dev)
      let span_min = min(span_min, span)
      let span_max = max(span_max, span)
      let spans = spans + 1
    end
  end
  let d_prev = d
  let l_prev = latency
  let edge = edge + 1
end

let lin_x = 1 - slope
let lin_slope = slope
let lin_dev_pct = worst
let lin_span_min = span_min
let lin_span_max = span_max
let lin_points = n
let lin_spans = spans
let lin_flight_ns = flight * 1e9
echo "lin_x = $&lin_x"
echo "lin_slope = $&lin_slope"
echo "lin_dev_pct = $&lin_dev_pct"
echo "lin_span_min = $&lin_span_min"
echo "lin_span_max = $&lin_span_max"
echo "lin_points = $&lin_points"
echo "lin_spans = $&lin_spans"
echo "lin_flight_ns = $&lin_flight_ns"
.endc
.end
