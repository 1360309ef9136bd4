enkjit sampler decisions on out's slow edge, inputs toggling rail to rail

vdd vdd 0 {vdd}

* tap and its complement, 0.9 ns halves like the fast ring's tap
.param half=0.9n
vtap tap 0 pulse(0 {vdd} 1n 50p 50p {half-50p} {2*half})
vtapb tapb 0 pulse({vdd} 0 1n 50p 50p {half-50p} {2*half})

* out, rising in ramp (a corner parameter) 0.38, 0.45 and 0.52 ns after an input edge
* The period is an odd number of halves, so the expected bit alternates. The tap copies reach
* the sampler about 70 ps after the sources.
.param first={1n + 22*half + 70p} period={57*half}
.param t1={first + 0*period + 0.38n}
.param t2={first + 1*period + 0.38n}
.param t3={first + 2*period + 0.45n}
.param t4={first + 3*period + 0.45n}
.param t5={first + 4*period + 0.52n}
.param t6={first + 5*period + 0.52n}
vout outsrc 0 pwl(0 0
+ {t1-ramp/2} 0 {t1+ramp/2} {vdd} {t1+period/2-ramp/2} {vdd} {t1+period/2+ramp/2} 0
+ {t2-ramp/2} 0 {t2+ramp/2} {vdd} {t2+period/2-ramp/2} {vdd} {t2+period/2+ramp/2} 0
+ {t3-ramp/2} 0 {t3+ramp/2} {vdd} {t3+period/2-ramp/2} {vdd} {t3+period/2+ramp/2} 0
+ {t4-ramp/2} 0 {t4+ramp/2} {vdd} {t4+period/2-ramp/2} {vdd} {t4+period/2+ramp/2} 0
+ {t5-ramp/2} 0 {t5+ramp/2} {vdd} {t5+period/2-ramp/2} {vdd} {t5+period/2+ramp/2} 0
+ {t6-ramp/2} 0 {t6+ramp/2} {vdd} {t6+period/2-ramp/2} {vdd} {t6+period/2+ramp/2} 0)

* sampler with its own drivers and receiver
* Each instance draws its own mismatch, so one run holds 20 samplers.
.subckt sampler_site vdd outsrc tap tapb
rout outsrc clk 100
xinp tapb 0 0 vdd vdd inp sky130_fd_sc_hd__inv_1
xinn tap 0 0 vdd vdd inn sky130_fd_sc_hd__inv_1
xsampler vdd 0 clk inp inn raw enkjit_sampler
xrawrx raw 0 0 vdd vdd raw_rx sky130_fd_sc_hd__buf_1
.ends

x1 vdd outsrc tap tapb sampler_site
x2 vdd outsrc tap tapb sampler_site
x3 vdd outsrc tap tapb sampler_site
x4 vdd outsrc tap tapb sampler_site
x5 vdd outsrc tap tapb sampler_site
x6 vdd outsrc tap tapb sampler_site
x7 vdd outsrc tap tapb sampler_site
x8 vdd outsrc tap tapb sampler_site
x9 vdd outsrc tap tapb sampler_site
x10 vdd outsrc tap tapb sampler_site
x11 vdd outsrc tap tapb sampler_site
x12 vdd outsrc tap tapb sampler_site
x13 vdd outsrc tap tapb sampler_site
x14 vdd outsrc tap tapb sampler_site
x15 vdd outsrc tap tapb sampler_site
x16 vdd outsrc tap tapb sampler_site
x17 vdd outsrc tap tapb sampler_site
x18 vdd outsrc tap tapb sampler_site
x19 vdd outsrc tap tapb sampler_site
x20 vdd outsrc tap tapb sampler_site

.control
save v(x1.clk) v(x1.inp) v(x1.inn) v(x1.raw) v(x2.inp) v(x2.inn) v(x2.raw) v(x3.inp) v(x3.inn) v(x3.raw) v(x4.inp) v(x4.inn) v(x4.raw) v(x5.inp) v(x5.inn) v(x5.raw) v(x6.inp) v(x6.inn) v(x6.raw) v(x7.inp) v(x7.inn) v(x7.raw) v(x8.inp) v(x8.inn) v(x8.raw) v(x9.inp) v(x9.inn) v(x9.raw) v(x10.inp) v(x10.inn) v(x10.raw) v(x11.inp) v(x11.inn) v(x11.raw) v(x12.inp) v(x12.inn) v(x12.raw) v(x13.inp) v(x13.inn) v(x13.raw) v(x14.inp) v(x14.inn) v(x14.raw) v(x15.inp) v(x15.inn) v(x15.raw) v(x16.inp) v(x16.inn) v(x16.raw) v(x17.inp) v(x17.inn) v(x17.raw) v(x18.inp) v(x18.inn) v(x18.raw) v(x19.inp) v(x19.inn) v(x19.raw) v(x20.inp) v(x20.inn) v(x20.raw)

tran 5p 330n 0 50p
set wr_singlescale
set wr_vecnames
wrdata decisions.txt v(x1.clk) v(x1.inp) v(x1.inn) v(x1.raw) v(x2.inp) v(x2.inn) v(x2.raw) v(x3.inp) v(x3.inn) v(x3.raw) v(x4.inp) v(x4.inn) v(x4.raw) v(x5.inp) v(x5.inn) v(x5.raw) v(x6.inp) v(x6.inn) v(x6.raw) v(x7.inp) v(x7.inn) v(x7.raw) v(x8.inp) v(x8.inn) v(x8.raw) v(x9.inp) v(x9.inn) v(x9.raw) v(x10.inp) v(x10.inn) v(x10.raw) v(x11.inp) v(x11.inn) v(x11.raw) v(x12.inp) v(x12.inn) v(x12.raw) v(x13.inp) v(x13.inn) v(x13.raw) v(x14.inp) v(x14.inn) v(x14.raw) v(x15.inp) v(x15.inn) v(x15.raw) v(x16.inp) v(x16.inn) v(x16.raw) v(x17.inp) v(x17.inn) v(x17.raw) v(x18.inp) v(x18.inn) v(x18.raw) v(x19.inp) v(x19.inn) v(x19.raw) v(x20.inp) v(x20.inn) v(x20.raw)
.endc
.end
