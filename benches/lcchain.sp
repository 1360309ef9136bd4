enkjit lc chain: fast and slow latency and the mid-flight slope

vdd vdd 0 {vdd}
vlogic vdd_logic 0 {vdd}

venable enable_source 0 pwl(0 0 20n 0 20.1n {vdd})
renable enable_source enable_in 100
xenable enable_in 0 0 vdd_logic vdd_logic enable sky130_fd_sc_hd__buf_1

* chain line currents from t = 0, so that the lines charge from their clamped levels when enable rises
ipchain pchain 0 2.5u
inchain vdd nchain 2.5u

* clk from 510 ns, once the lines have settled
* Each voltage source drives its buffer through 100 ohm, because trapezoidal integration stalls on the
* bare branch at fast_hot.
vclk clk_source 0 pulse(0 {vdd} 510n 100p 100p 24.9n 50n)
rclk clk_source clk_in 100
xclk clk_in 0 0 vdd_logic vdd_logic clk sky130_fd_sc_hd__buf_4
xclkgate clk enable 0 0 vdd_logic vdd_logic clkb sky130_fd_sc_hd__nand2_1

* ctrl, edge 1 fast, edges 2 to 11 switched mid-flight and edge 12 slow
* The switch times span 0.1 to 0.7 of the fast flight, about two periods of the slope's stage-to-stage
* ripple. core is the fast flight and lead the delay from the clk source to enter, both set by run 1.
.param core=6n lead=0.2n
.param step={core * 0.6 / 9}
vctrl ctrl_source 0 pwl(0 0
+ {560n + lead + core / 10 + 0 * step} 0 {560n + lead + core / 10 + 0 * step + 50p} {vdd} {590n + lead + core / 10 + 0 * step} {vdd} {590n + lead + core / 10 + 0 * step + 50p} 0
+ {610n + lead + core / 10 + 1 * step} 0 {610n + lead + core / 10 + 1 * step + 50p} {vdd} {640n + lead + core / 10 + 1 * step} {vdd} {640n + lead + core / 10 + 1 * step + 50p} 0
+ {660n + lead + core / 10 + 2 * step} 0 {660n + lead + core / 10 + 2 * step + 50p} {vdd} {690n + lead + core / 10 + 2 * step} {vdd} {690n + lead + core / 10 + 2 * step + 50p} 0
+ {710n + lead + core / 10 + 3 * step} 0 {710n + lead + core / 10 + 3 * step + 50p} {vdd} {740n + lead + core / 10 + 3 * step} {vdd} {740n + lead + core / 10 + 3 * step + 50p} 0
+ {760n + lead + core / 10 + 4 * step} 0 {760n + lead + core / 10 + 4 * step + 50p} {vdd} {790n + lead + core / 10 + 4 * step} {vdd} {790n + lead + core / 10 + 4 * step + 50p} 0
+ {810n + lead + core / 10 + 5 * step} 0 {810n + lead + core / 10 + 5 * step + 50p} {vdd} {840n + lead + core / 10 + 5 * step} {vdd} {840n + lead + core / 10 + 5 * step + 50p} 0
+ {860n + lead + core / 10 + 6 * step} 0 {860n + lead + core / 10 + 6 * step + 50p} {vdd} {890n + lead + core / 10 + 6 * step} {vdd} {890n + lead + core / 10 + 6 * step + 50p} 0
+ {910n + lead + core / 10 + 7 * step} 0 {910n + lead + core / 10 + 7 * step + 50p} {vdd} {940n + lead + core / 10 + 7 * step} {vdd} {940n + lead + core / 10 + 7 * step + 50p} 0
+ {960n + lead + core / 10 + 8 * step} 0 {960n + lead + core / 10 + 8 * step + 50p} {vdd} {990n + lead + core / 10 + 8 * step} {vdd} {990n + lead + core / 10 + 8 * step + 50p} 0
+ {1010n + lead + core / 10 + 9 * step} 0 {1010n + lead + core / 10 + 9 * step + 50p} {vdd} {1040n + lead + core / 10 + 9 * step} {vdd} {1040n + lead + core / 10 + 9 * step + 50p} 0
+ 1055n 0 1055.05n {vdd} 1115n {vdd} 1115.05n 0)
rctrl ctrl_source ctrl_a 100
xctrl ctrl_a 0 0 vdd_logic vdd_logic ctrl sky130_fd_sc_hd__buf_4

xchain vdd 0 enable clkb ctrl nchain pchain out enter mode enkjit_lcchain
xenterrx enter 0 0 vdd_logic vdd_logic enter_rx sky130_fd_sc_hd__buf_1
xmoderx1 mode 0 0 vdd_logic vdd_logic mode_rx1 sky130_fd_sc_hd__buf_1
xmoderx2 mode 0 0 vdd_logic vdd_logic mode_rx2 sky130_fd_sc_hd__buf_1
xoutrx out 0 0 vdd_logic vdd_logic out_rx sky130_fd_sc_hd__buf_1
csampler out 0 10f

.control
save v(vdd) v(clkb) v(enter) v(mode) v(out)

* run 1, fast flight of the first edge
tran 5p 530n 500n 20p
let half = v(vdd)[0] / 2
set half = $&half
meas tran tenter1 when v(enter)=$half rise=1
meas tran tcore1 when v(out)=$half rise=1
let lead = tenter1 - 510e-9
let core = tcore1 - tenter1
alterparam lead = $&lead
alterparam core = $&core
reset

* run 2, fast, mid-flight and slow edges
tran 5p 1120n 500n 20p

* fast and slow latency, clkb falling to out rising
meas tran tin1 when v(clkb)=$half fall=1
meas tran tout1 when v(out)=$half rise=1
meas tran toutf1 when v(out)=$half fall=1
meas tran tin12 when v(clkb)=$half fall=12
meas tran tout12 when v(out)=$half rise=12
let lf = tout1 - tin1
let ls = tout12 - tin12
let high = toutf1 - tout1

* latency from enter against the mode switch time, least squares over ten edges
let sd = 0
let sl = 0
let sdd = 0
let sdl = 0
let edge = 2
while edge <= 11
  meas tran tenter when v(enter)=$half rise=$&edge
  let pulse = edge - 1
  meas tran tmode when v(mode)=$half rise=$&pulse
  meas tran tout when v(out)=$half rise=$&edge
  let d = tmode - tenter
  let latency = tout - tenter
  let sd = sd + d
  let sl = sl + latency
  let sdd = sdd + d * d
  let sdl = sdl + d * latency
  let edge = edge + 1
end
let slope = (10 * sdl - sd * sl) / (10 * sdd - sd * sd)
let chain_x = 1 - slope

let chain_lf_ns = lf * 1e9
let chain_ls_ns = ls * 1e9
let chain_x_steady = ls / lf
let chain_out_high_ns = high * 1e9
echo "chain_x = $&chain_x"
echo "chain_lf_ns = $&chain_lf_ns"
echo "chain_ls_ns = $&chain_ls_ns"
echo "chain_x_steady = $&chain_x_steady"
echo "chain_out_high_ns = $&chain_out_high_ns"
.endc
.end
