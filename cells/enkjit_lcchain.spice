.subckt enkjit_lcchain vdd vss enable clkb ctrl nbias pbias out enter mode

* local bias diodes
xmbp pbias pbias vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ half the reference diode at half its current
xmbn nbias nbias vss vss sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ half the reference diode at half its current
xcbp pbias vdd sky130_fd_pr__cap_mim_m3_1 w=30 l=7.5 $ 0.46 pf, holds the line through the stages' kicks
xcbn nbias vss sky130_fd_pr__cap_mim_m3_1 w=30 l=7.5 $ 0.46 pf, holds the line through the stages' kicks

* power-down clamps, every source gate at its rail
xmebp enableb enable vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum inverter
xmebn enableb enable vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum inverter
xmclp pbias enable vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ clears the line cap in power-down
xmcln nbias enableb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ clears the line cap in power-down

* enable gate, restores the polarity of clk
xmip1 enter clkb vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ sharp edge into stage 1
xmip2 enter enable vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ holds enter high in power-down
xmin1 enter clkb im vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ series pair, matches pull-up
xmin2 im enable vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ series pair, matches pull-up

* local ctrl buffers
xmcbp ctrlb ctrl vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ drives six switch gates
xmcbn ctrlb ctrl vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ drives six switch gates
xmctp mode ctrlb vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ drives six switch gates
xmctn mode ctrlb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ drives six switch gates

* stage 1
xm1ps up1 pbias vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ slow source, always on
xm1pf uf1 pbias vdd vdd sky130_fd_pr__pfet_01v8 w=2.7 l=1 ad=0.783 as=0.783 pd=5.98 ps=5.98 $ fast source, sets x
xm1pw up1 mode uf1 vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 $ switch, small drop
xm1p s1 enter up1 vdd sky130_fd_pr__pfet_01v8 w=2.4 l=0.15 ad=0.696 as=0.696 pd=5.38 ps=5.38 $ input pair, with its wiring the load of the stage before
xm1n s1 enter dn1 vss sky130_fd_pr__nfet_01v8 w=1.2 l=0.15 ad=0.348 as=0.348 pd=2.98 ps=2.98 $ input pair, with its wiring the load of the stage before
xm1nw dn1 ctrlb df1 vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ switch, small drop
xm1nf df1 nbias vss vss sky130_fd_pr__nfet_01v8 w=1.35 l=1 ad=0.3915 as=0.3915 pd=3.28 ps=3.28 $ fast source, sets x
xm1ns dn1 nbias vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ slow source, always on

* stage 2
xm2ps up2 pbias vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ slow source, always on
xm2pf uf2 pbias vdd vdd sky130_fd_pr__pfet_01v8 w=2.7 l=1 ad=0.783 as=0.783 pd=5.98 ps=5.98 $ fast source, sets x
xm2pw up2 mode uf2 vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 $ switch, small drop
xm2p s2 s1 up2 vdd sky130_fd_pr__pfet_01v8 w=2.4 l=0.15 ad=0.696 as=0.696 pd=5.38 ps=5.38 $ input pair, with its wiring the load of the stage before
xm2n s2 s1 dn2 vss sky130_fd_pr__nfet_01v8 w=1.2 l=0.15 ad=0.348 as=0.348 pd=2.98 ps=2.98 $ input pair, with its wiring the load of the stage before
xm2nw dn2 ctrlb df2 vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ switch, small drop
xm2nf df2 nbias vss vss sky130_fd_pr__nfet_01v8 w=1.35 l=1 ad=0.3915 as=0.3915 pd=3.28 ps=3.28 $ fast source, sets x
xm2ns dn2 nbias vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ slow source, always on

* stage 3
xm3ps up3 pbias vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ slow source, always on
xm3pf uf3 pbias vdd vdd sky130_fd_pr__pfet_01v8 w=2.7 l=1 ad=0.783 as=0.783 pd=5.98 ps=5.98 $ fast source, sets x
xm3pw up3 mode uf3 vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 $ switch, small drop
xm3p s3 s2 up3 vdd sky130_fd_pr__pfet_01v8 w=2.4 l=0.15 ad=0.696 as=0.696 pd=5.38 ps=5.38 $ input pair, with its wiring the load of the stage before
xm3n s3 s2 dn3 vss sky130_fd_pr__nfet_01v8 w=1.2 l=0.15 ad=0.348 as=0.348 pd=2.98 ps=2.98 $ input pair, with its wiring the load of the stage before
xm3nw dn3 ctrlb df3 vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ switch, small drop
xm3nf df3 nbias vss vss sky130_fd_pr__nfet_01v8 w=1.35 l=1 ad=0.3915 as=0.3915 pd=3.28 ps=3.28 $ fast source, sets x
xm3ns dn3 nbias vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ slow source, always on

* stage 4
xm4ps up4 pbias vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ slow source, always on
xm4pf uf4 pbias vdd vdd sky130_fd_pr__pfet_01v8 w=2.7 l=1 ad=0.783 as=0.783 pd=5.98 ps=5.98 $ fast source, sets x
xm4pw up4 mode uf4 vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 $ switch, small drop
xm4p s4 s3 up4 vdd sky130_fd_pr__pfet_01v8 w=2.4 l=0.15 ad=0.696 as=0.696 pd=5.38 ps=5.38 $ input pair, with its wiring the load of the stage before
xm4n s4 s3 dn4 vss sky130_fd_pr__nfet_01v8 w=1.2 l=0.15 ad=0.348 as=0.348 pd=2.98 ps=2.98 $ input pair, with its wiring the load of the stage before
xm4nw dn4 ctrlb df4 vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ switch, small drop
xm4nf df4 nbias vss vss sky130_fd_pr__nfet_01v8 w=1.35 l=1 ad=0.3915 as=0.3915 pd=3.28 ps=3.28 $ fast source, sets x
xm4ns dn4 nbias vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ slow source, always on

* stage 5
xm5ps up5 pbias vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ slow source, always on
xm5pf uf5 pbias vdd vdd sky130_fd_pr__pfet_01v8 w=2.7 l=1 ad=0.783 as=0.783 pd=5.98 ps=5.98 $ fast source, sets x
xm5pw up5 mode uf5 vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 $ switch, small drop
xm5p s5 s4 up5 vdd sky130_fd_pr__pfet_01v8 w=2.4 l=0.15 ad=0.696 as=0.696 pd=5.38 ps=5.38 $ input pair, with its wiring the load of the stage before
xm5n s5 s4 dn5 vss sky130_fd_pr__nfet_01v8 w=1.2 l=0.15 ad=0.348 as=0.348 pd=2.98 ps=2.98 $ input pair, with its wiring the load of the stage before
xm5nw dn5 ctrlb df5 vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ switch, small drop
xm5nf df5 nbias vss vss sky130_fd_pr__nfet_01v8 w=1.35 l=1 ad=0.3915 as=0.3915 pd=3.28 ps=3.28 $ fast source, sets x
xm5ns dn5 nbias vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ slow source, always on

* stage 6
xm6ps up6 pbias vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ slow source, always on
xm6pf uf6 pbias vdd vdd sky130_fd_pr__pfet_01v8 w=2.7 l=1 ad=0.783 as=0.783 pd=5.98 ps=5.98 $ fast source, sets x
xm6pw up6 mode uf6 vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 $ switch, small drop
xm6p s6 s5 up6 vdd sky130_fd_pr__pfet_01v8 w=2.4 l=0.15 ad=0.696 as=0.696 pd=5.38 ps=5.38 $ input pair, with its wiring the load of the stage before
xm6n s6 s5 dn6 vss sky130_fd_pr__nfet_01v8 w=1.2 l=0.15 ad=0.348 as=0.348 pd=2.98 ps=2.98 $ input pair, with its wiring the load of the stage before
xm6nw dn6 ctrlb df6 vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ switch, small drop
xm6nf df6 nbias vss vss sky130_fd_pr__nfet_01v8 w=1.35 l=1 ad=0.3915 as=0.3915 pd=3.28 ps=3.28 $ fast source, sets x
xm6ns dn6 nbias vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ slow source, always on

* output buffer, gated so that out is low in power-down
xmop1 outb s6 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ small, reads a slow edge
xmop2 outb enable vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ small, reads a slow edge
xmon1 outb s6 om vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ small, reads a slow edge
xmon2 om enable vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ small, reads a slow edge
xmdp out outb vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ sampler clock and receiver
xmdn out outb vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ sampler clock and receiver

.ends
