enkjit power-down current with clk running at 20 MHz

.include $ROOT/top/enkjit_top.spice
.model enkjit_logic d_cosim simulation="ivlng" sim_args=["$ROOT/build/rtl/enkjit_off.vvp"] delay=300p

vdd vdd 0 {vdd}
vlogic vdd_logic 0 {vdd}
vbench vdd_bench 0 {vdd}

* clk keeps running through power-down
vclk clk_in 0 pulse(0 {vdd} 25n 100p 100p 24.9n 50n)
xclk clk_in 0 0 vdd_bench vdd_bench clk sky130_fd_sc_hd__buf_4

* held low for 2 us, then four times up for 575 ns to 612.5 ns, each dropped at another clk phase and read
* 2 us later; one transient, because the co-simulated logic cannot be run again after a reset
venable enable_in 0 pwl(0 0 2050n 0 2050.1n {vdd} 2625n {vdd} 2625.1n 0
+ 4650n 0 4650.1n {vdd} 5237.5n {vdd} 5237.6n 0
+ 7250n 0 7250.1n {vdd} 7850n {vdd} 7850.1n 0
+ 9900n 0 9900.1n {vdd} 10512.5n {vdd} 10512.6n 0)
xenable enable_in 0 0 vdd_bench vdd_bench enable sky130_fd_sc_hd__buf_4

xtop vdd vdd_logic 0 enable clk bit bit_valid dbug1 dbug0 unknown enkjit_top
cbit bit 0 5f
cvalid bit_valid 0 5f
cdbug1 dbug1 0 5f
cdbug0 dbug0 0 5f

.options klu

.control
save i(vdd) i(vlogic)
tran 50p 12.55u 0 200p
let isupply = -(i(vdd) + i(vlogic))

* each read ends 2 us after its drop
meas tran held avg isupply from=1.8u to=2.0u
meas tran phase0 avg isupply from=4.425u to=4.625u
meas tran phase12 avg isupply from=7.0375u to=7.2375u
meas tran phase25 avg isupply from=9.65u to=9.85u
meas tran phase37 avg isupply from=12.3125u to=12.5125u
let worst = max(max(held, phase0), max(max(phase12, phase25), phase37)) * 1e9
let held_na = held * 1e9
echo "held_low_na = $&held_na"
echo "analog_na = $&worst"
.endc
.end
