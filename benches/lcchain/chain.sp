enkjit lc chain: fast latency, and the latency against the mode switch time, a switch time every 100 ps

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

* ctrl rises on a kit flop clocked a little slower than clk, so each clk edge meets a switch later than
* the one before, and falls 44 ns after each clk edge, when the flop is reset
.param tstep=522n tperiod=50.1n
vstep step_source 0 pulse(0 {vdd} {tstep} 50p 50p 10n {tperiod})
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
set max_step = 20p
save v(vdd) v(clkb) v(step) v(enter) v(mode) v(out)

* run 1: the fast flight of the first edge, and the delay from the flop's clock to the mode, with a
* step that comes after the edge has left
tran 5p 530n 500n 20p
let half = v(vdd)[0] / 2
set half = $&half
meas tran tin1 when v(clkb)=$half fall=1
meas tran tenter1 when v(enter)=$half rise=1
meas tran tout1 when v(out)=$half rise=1
meas tran tstep1 when v(step)=$half rise=1
meas tran tmode1 when v(mode)=$half rise=1
let flight = tout1 - tenter1
let lf = tout1 - tin1
set lf = $&lf
let lead = tenter1 - 510e-9
let offset = tmode1 - tstep1
set flight = $&flight

* run 2: switch times from 0.08 to 0.92 of the flight, 100 ps apart, or a whole fraction of that where
* the flight is too short for 50 of them from 0.15 to 0.85
let reach = ceil(100e-12 / (0.7 * flight / 51))
let spacing = 100e-12 / reach
let first = 510e-9 + lead + 0.08 * flight - offset
let edges = floor(0.84 * flight / spacing) + 1
let tstop = 510e-9 + edges * 50e-9
let period = 50e-9 + spacing
set edges = $&edges
set spacing = $&spacing
set reach = $&reach
set tstop = $&tstop
alterparam tstep = $&first
alterparam tperiod = $&period
reset
tran 5p $tstop 500n $max_step

* the switch time d is mode's rise after enter's, and the latency is out's rise after enter's
let d = vector($edges)
let latency = vector($edges)
let edge = 0
while edge < $edges
  let count = edge + 1
  meas tran tenter when v(enter)=$half rise=$&count
  meas tran tmode when v(mode)=$half rise=$&count
  meas tran tout when v(out)=$half rise=$&count
  let d[edge] = tmode - tenter
  let latency[edge] = tout - tenter
  let edge = edge + 1
end

* least squares over the switch times from 0.15 to 0.85 of the flight
let flight = $flight
let spacing = $spacing
let lo = 0.15 * flight
let hi = 0.85 * flight
let n = 0
let sd = 0
let sl = 0
let sdd = 0
let sdl = 0
let edge = 0
while edge < $edges
  if d[edge] >= lo
    if d[edge] <= hi
      let n = n + 1
      let sd = sd + d[edge]
      let sl = sl + latency[edge]
      let sdd = sdd + d[edge] * d[edge]
      let sdl = sdl + d[edge] * latency[edge]
    end
  end
  let edge = edge + 1
end
let slope = (n * sdl - sd * sl) / (n * sdd - sd * sd)

* every span of about 100 ps inside that range, against the mean slope
let reach = $reach
let worst = 0
let span_min = 1e9
let span_max = -1e9
let spans = 0
let edge = 0
while edge < $edges - reach
  let far = edge + reach
  if d[edge] >= lo
    if d[far] <= hi
      let span = (latency[far] - latency[edge]) / (d[far] - d[edge])
      let worst = max(worst, abs(span - slope) / abs(slope) * 100)
      let span_min = min(span_min, span)
      let span_max = max(span_max, span)
      let spans = spans + 1
    end
  end
  let edge = edge + 1
end

let chain_x = 1 - slope
let chain_slope = slope
let chain_linearity_pct = worst
let chain_span_min = span_min
let chain_span_max = span_max
let chain_points = n
let chain_spans = spans
let chain_span_ps = reach * spacing * 1e12
let chain_flight_ns = flight * 1e9
let chain_lf_ns = $lf * 1e9
echo "chain_x = $&chain_x"
echo "chain_slope = $&chain_slope"
echo "chain_linearity_pct = $&chain_linearity_pct"
echo "chain_span_min = $&chain_span_min"
echo "chain_span_max = $&chain_span_max"
echo "chain_points = $&chain_points"
echo "chain_spans = $&chain_spans"
echo "chain_span_ps = $&chain_span_ps"
echo "chain_flight_ns = $&chain_flight_ns"
echo "chain_lf_ns = $&chain_lf_ns"
.endc
.end
