enkjit lcchain block bench

vdd vdd 0 {vdd}
vchain vdd vddc 0

* bench-side line currents
iref_n vdd nbias dc 2.5u
iref_p pbias 0 dc 2.5u

venable enable 0 {vdd}

* 20 MHz clk, rising at 10 ns and every 50 ns after
vclk clk 0 pulse(0 {vdd} 10n 100p 100p 24.9n 50n)
xgate clk enable 0 0 vdd vdd clkb sky130_fd_sc_hd__nand2_1
xreceiver clkb 0 0 vdd vdd clkr sky130_fd_sc_hd__inv_2

* ctrl levels and three pulses, set per run
.param lo=0 hi=0
.param ta_r=64n ta_f=108n tb_r=117n tb_f=158n tc_r=161n tc_f=200n
vctrl ctrlin 0 pwl(0 {lo*vdd} {ta_r} {lo*vdd} {ta_r+100p} {hi*vdd} {ta_f} {hi*vdd} {ta_f+100p} {lo*vdd}
+ {tb_r} {lo*vdd} {tb_r+100p} {hi*vdd} {tb_f} {hi*vdd} {tb_f+100p} {lo*vdd}
+ {tc_r} {lo*vdd} {tc_r+100p} {hi*vdd} {tc_f} {hi*vdd} {tc_f+100p} {lo*vdd})
xdriver ctrlin 0 0 vdd vdd ctrl sky130_fd_sc_hd__buf_4

xchain vddc 0 enable clkb ctrl nbias pbias out enter mode enkjit_lcchain
xenterload enter 0 0 vdd vdd enterr sky130_fd_sc_hd__buf_1
xmodeload1 mode 0 0 vdd vdd moder1 sky130_fd_sc_hd__buf_1
xmodeload2 mode 0 0 vdd vdd moder2 sky130_fd_sc_hd__buf_1

* out loads: logic receiver and sampler clock estimate
xoutload out 0 0 vdd vdd outr sky130_fd_sc_hd__buf_1
csampler out 0 10f

.control
save v(vdd) v(clkb) v(ctrl) v(out) v(enter) v(xchain.s6) i(vchain)
let stages = 6
set stages = $&stages

* fast mode, edge entering at 60 ns
tran 5p 125n 0 50p
meas tran vdd_v find v(vdd) at=1n
let half = vdd_v / 2
set half = $&half
meas tran tin when v(clkb)=$half fall=1 td=55n
meas tran ts0 when v(enter)=$half rise=1 td=55n
meas tran tsn when v(xchain.s6)=$half rise=1 td=55n
meas tran tout when v(out)=$half rise=1 td=55n
meas tran toutf when v(out)=$half fall=1 td=$&tout
meas tran tout2 when v(out)=$half rise=1 td=$&toutf
meas tran ichain avg i(vchain) from=60n to=110n
let lf = tout - tin
let fixed = ts0 - tin + tout - tsn
let high = toutf - tout
let low = tout2 - toutf
let chain_ua = ichain * 1e6
set lf = $&lf
set fixed = $&fixed
set high_f = $&high
set low_f = $&low
set chain_ua = $&chain_ua

* slow mode
alterparam lo=1
alterparam hi=1
reset
tran 5p 165n 0 50p
meas tran tin when v(clkb)=$half fall=1 td=55n
meas tran tout when v(out)=$half rise=1 td=55n
meas tran toutf when v(out)=$half fall=1 td=$&tout
meas tran tout2 when v(out)=$half rise=1 td=$&toutf
let ls = tout - tin
let high = toutf - tout
let low = tout2 - toutf
let lf = $lf
let fixed = $fixed
let x = (ls - fixed) / (lf - fixed)
let tb_r = 110e-9 + 0.9 * lf
let tc_f = 160e-9 + x * lf - (x - 1) * 1e-9 + 1e-9
set ls = $&ls
set x = $&x
set high_s = $&high
set low_s = $&low
set tb_r = $&tb_r
set tc_f = $&tc_f

* mid-flight, ctrl late for the edge at 110 ns and early for the one at 160 ns
alterparam lo=0
alterparam hi=1
alterparam ta_r=64e-9
alterparam ta_f=108e-9
alterparam tb_r=$tb_r
alterparam tb_f=158e-9
alterparam tc_r=161e-9
alterparam tc_f=$tc_f
reset
tran 5p 250n 0 50p
meas tran tin when v(clkb)=$half fall=1 td=55n
meas tran tctrl when v(ctrl)=$half rise=1 td=55n
meas tran tout when v(out)=$half rise=1 td=55n
meas tran toutf when v(out)=$half fall=1 td=$&tout
meas tran tout2 when v(out)=$half rise=1 td=$&toutf
meas tran toutf2 when v(out)=$half fall=1 td=$&tout2
meas tran tout3 when v(out)=$half rise=1 td=$&toutf2
meas tran toutf3 when v(out)=$half fall=1 td=$&tout3
let lf = $lf
let ls = $ls
let fixed = $fixed
let x = $x
let delta = tctrl - tin
let midflight_error = (tout - tin) - (x * lf - (x - 1) * delta)
let high_m = min(toutf - tout, toutf3 - tout3)
let low_m = min(tout2 - toutf, tout3 - toutf2)

let stages = $stages
let lf_ns = lf * 1e9
let ls_ns = ls * 1e9
let fixed_ns = fixed * 1e9
let mu_bf_ps = (lf - fixed) / stages * 1e12
let mu_bs_ps = (ls - fixed) / stages * 1e12
let chain_ua = $chain_ua
let delta_ns = delta * 1e9
let midflight_error_ps = midflight_error * 1e12
let out_high_ns = min(min($high_f, $high_s), high_m) * 1e9
let out_low_ns = min(min($low_f, $low_s), low_m) * 1e9
echo "stages = $&stages"
echo "lf_ns = $&lf_ns"
echo "ls_ns = $&ls_ns"
echo "fixed_ns = $&fixed_ns"
echo "x_steady = $&x"
echo "mu_bf_ps = $&mu_bf_ps"
echo "mu_bs_ps = $&mu_bs_ps"
echo "chain_ua = $&chain_ua"
echo "delta_ns = $&delta_ns"
echo "midflight_error_ps = $&midflight_error_ps"
echo "out_high_ns = $&out_high_ns"
echo "out_low_ns = $&out_low_ns"
.endc
.end
