.subckt enkjit_cntring vdd vss run nbias pbias tick

* local bias diodes
xmdp pbias pbias vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 2.5 ua line, same gate voltage as the chain's diode
xmdn nbias nbias vss vss sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ 2.5 ua line, same gate voltage as the chain's diode
xcdp pbias vdd sky130_fd_pr__cap_mim_m3_1 w=8 l=8 $ line capacitor
xcdn nbias vss sky130_fd_pr__cap_mim_m3_1 w=8 l=8 $ line capacitor
cwdp pbias vss 2f
cwdn nbias vss 2f

* run sequencing: the source gates float before the ring starts and rejoin the lines after it has settled
xmrbp runb run vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum inverter
xmrbn runb run vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum inverter
xmlatep late runb vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ opens the switches at once
xmlaten late runb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=4 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ closes them some ns after the stop
cwlate late vss 3f
xmholdp hold late vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum inverter
xmholdn hold late vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum inverter
xmgop1 gom runb vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ series pair, drives go and the kick cap
xmgop2 go hold gom vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ series pair, drives go and the kick cap
xmgon1 go runb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, parallel pull-down
xmgon2 go hold vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, parallel pull-down
cwrunb runb vss 1f
cwhold hold vss 2f
cwgo go vss 1f

* start kick compensation
xmgbp gob go vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum inverter
xmgbn gob go vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum inverter
cwgob gob vss 1f
xmkp go pgate go vdd sky130_fd_pr__pfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ gate cap, cancels the sources' start kick on pgate
xmkn gob ngate gob vss sky130_fd_pr__nfet_01v8 w=0.5 l=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ gate cap, cancels the sources' start kick on ngate

* source gate lines and their switches
xmspn pbias hold pgate vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, full drive at the low p line
xmspp pbias late pgate vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, its injection opposes the nfet's
xmsnn nbias hold ngate vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ wide, as the n line near 0.77 v at slow_cold leaves a minimum switch too weak to settle ngate
xmsnp nbias late ngate vdd sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ the pfet half of the n line's switch, as the p line has one; its injection opposes the nfet's
xcsp pgate vdd sky130_fd_pr__cap_mim_m3_1 w=12 l=12 $ 0.29 pf, holds the floating gate through a run
xcsn ngate vss sky130_fd_pr__cap_mim_m3_1 w=12 l=12 $ 0.29 pf, holds the floating gate through a run
cwsp pgate vss 3f
cwsn ngate vss 3f

* stage 0
* Every source is 1.045 times the chain's scaled size, which puts Tc at 1.61 ns at tt, the value at which
* the timing logic's codes were set.
xm0ps up0 pgate vdd vdd sky130_fd_pr__pfet_01v8 w=1.149 l=1 ad=0.3332 as=0.3332 pd=2.878 ps=2.878 $ slow source, scaled from the chain's
xm0pf uf0 pgate vdd vdd sky130_fd_pr__pfet_01v8 w=3.448 l=1 ad=0.9999 as=0.9999 pd=7.476 ps=7.476 $ always-on fast source, scaled from the chain's
xm0pw up0 vss uf0 vdd sky130_fd_pr__pfet_01v8 w=1.1 l=0.15 ad=0.319 as=0.319 pd=2.78 ps=2.78 $ held on, keeps the chain's source stack
xm0p g0 g4 up0 vdd sky130_fd_pr__pfet_01v8 w=2.0 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ input pair, the main load of the stage before
xm0r g0 go up0 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, rest pull-up, loads g0 little
xm0w g0 go x0 vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ run switch at the output, small series drop
xm0n x0 g4 dn0 vss sky130_fd_pr__nfet_01v8 w=1.0 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ input pair, the main load of the stage before
xm0nw dn0 vdd df0 vss sky130_fd_pr__nfet_01v8 w=0.56 l=0.15 ad=0.1624 as=0.1624 pd=1.7 ps=1.7 $ held on, keeps the chain's source stack
xm0nf df0 ngate vss vss sky130_fd_pr__nfet_01v8 w=1.724 l=1 ad=0.5 as=0.5 pd=4.028 ps=4.028 $ always-on fast source, scaled from the chain's
xm0ns dn0 ngate vss vss sky130_fd_pr__nfet_01v8 w=0.575 l=1 ad=0.1667 as=0.1667 pd=1.73 ps=1.73 $ slow source, scaled from the chain's
xm0c g0 go vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum rest clamp, high while go is low: with enable low the sources are off and the node would float
cw0 g0 vss 1.3f

* stage 1
xm1ps up1 pgate vdd vdd sky130_fd_pr__pfet_01v8 w=1.149 l=1 ad=0.3332 as=0.3332 pd=2.878 ps=2.878 $ slow source, scaled from the chain's
xm1pf uf1 pgate vdd vdd sky130_fd_pr__pfet_01v8 w=3.448 l=1 ad=0.9999 as=0.9999 pd=7.476 ps=7.476 $ always-on fast source, scaled from the chain's
xm1pw up1 vss uf1 vdd sky130_fd_pr__pfet_01v8 w=1.1 l=0.15 ad=0.319 as=0.319 pd=2.78 ps=2.78 $ held on, keeps the chain's source stack
xm1p g1 g0 up1 vdd sky130_fd_pr__pfet_01v8 w=2.0 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ input pair, the main load of the stage before
xm1n g1 g0 dn1 vss sky130_fd_pr__nfet_01v8 w=1.0 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ input pair, the main load of the stage before
xm1nw dn1 vdd df1 vss sky130_fd_pr__nfet_01v8 w=0.56 l=0.15 ad=0.1624 as=0.1624 pd=1.7 ps=1.7 $ held on, keeps the chain's source stack
xm1nf df1 ngate vss vss sky130_fd_pr__nfet_01v8 w=1.724 l=1 ad=0.5 as=0.5 pd=4.028 ps=4.028 $ always-on fast source, scaled from the chain's
xm1ns dn1 ngate vss vss sky130_fd_pr__nfet_01v8 w=0.575 l=1 ad=0.1667 as=0.1667 pd=1.73 ps=1.73 $ slow source, scaled from the chain's
xm1c g1 gob vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum rest clamp, low while go is low: with enable low the sources are off and the node would float
cw1 g1 vss 1.3f

* stage 2
xm2ps up2 pgate vdd vdd sky130_fd_pr__pfet_01v8 w=1.149 l=1 ad=0.3332 as=0.3332 pd=2.878 ps=2.878 $ slow source, scaled from the chain's
xm2pf uf2 pgate vdd vdd sky130_fd_pr__pfet_01v8 w=3.448 l=1 ad=0.9999 as=0.9999 pd=7.476 ps=7.476 $ always-on fast source, scaled from the chain's
xm2pw up2 vss uf2 vdd sky130_fd_pr__pfet_01v8 w=1.1 l=0.15 ad=0.319 as=0.319 pd=2.78 ps=2.78 $ held on, keeps the chain's source stack
xm2p g2 g1 up2 vdd sky130_fd_pr__pfet_01v8 w=2.0 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ input pair, the main load of the stage before
xm2n g2 g1 dn2 vss sky130_fd_pr__nfet_01v8 w=1.0 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ input pair, the main load of the stage before
xm2nw dn2 vdd df2 vss sky130_fd_pr__nfet_01v8 w=0.56 l=0.15 ad=0.1624 as=0.1624 pd=1.7 ps=1.7 $ held on, keeps the chain's source stack
xm2nf df2 ngate vss vss sky130_fd_pr__nfet_01v8 w=1.724 l=1 ad=0.5 as=0.5 pd=4.028 ps=4.028 $ always-on fast source, scaled from the chain's
xm2ns dn2 ngate vss vss sky130_fd_pr__nfet_01v8 w=0.575 l=1 ad=0.1667 as=0.1667 pd=1.73 ps=1.73 $ slow source, scaled from the chain's
xm2c g2 go vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum rest clamp, high while go is low: with enable low the sources are off and the node would float
cw2 g2 vss 1.3f

* stage 3
xm3ps up3 pgate vdd vdd sky130_fd_pr__pfet_01v8 w=1.149 l=1 ad=0.3332 as=0.3332 pd=2.878 ps=2.878 $ slow source, scaled from the chain's
xm3pf uf3 pgate vdd vdd sky130_fd_pr__pfet_01v8 w=3.448 l=1 ad=0.9999 as=0.9999 pd=7.476 ps=7.476 $ always-on fast source, scaled from the chain's
xm3pw up3 vss uf3 vdd sky130_fd_pr__pfet_01v8 w=1.1 l=0.15 ad=0.319 as=0.319 pd=2.78 ps=2.78 $ held on, keeps the chain's source stack
xm3p g3 g2 up3 vdd sky130_fd_pr__pfet_01v8 w=2.0 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ input pair, the main load of the stage before
xm3n g3 g2 dn3 vss sky130_fd_pr__nfet_01v8 w=1.0 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ input pair, the main load of the stage before
xm3nw dn3 vdd df3 vss sky130_fd_pr__nfet_01v8 w=0.56 l=0.15 ad=0.1624 as=0.1624 pd=1.7 ps=1.7 $ held on, keeps the chain's source stack
xm3nf df3 ngate vss vss sky130_fd_pr__nfet_01v8 w=1.724 l=1 ad=0.5 as=0.5 pd=4.028 ps=4.028 $ always-on fast source, scaled from the chain's
xm3ns dn3 ngate vss vss sky130_fd_pr__nfet_01v8 w=0.575 l=1 ad=0.1667 as=0.1667 pd=1.73 ps=1.73 $ slow source, scaled from the chain's
xm3c g3 gob vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum rest clamp, low while go is low: with enable low the sources are off and the node would float
cw3 g3 vss 1.3f

* stage 4
xm4ps up4 pgate vdd vdd sky130_fd_pr__pfet_01v8 w=1.149 l=1 ad=0.3332 as=0.3332 pd=2.878 ps=2.878 $ slow source, scaled from the chain's
xm4pf uf4 pgate vdd vdd sky130_fd_pr__pfet_01v8 w=3.448 l=1 ad=0.9999 as=0.9999 pd=7.476 ps=7.476 $ always-on fast source, scaled from the chain's
xm4pw up4 vss uf4 vdd sky130_fd_pr__pfet_01v8 w=1.1 l=0.15 ad=0.319 as=0.319 pd=2.78 ps=2.78 $ held on, keeps the chain's source stack
xm4p g4 g3 up4 vdd sky130_fd_pr__pfet_01v8 w=2.0 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ input pair, the main load of the stage before
xm4n g4 g3 dn4 vss sky130_fd_pr__nfet_01v8 w=1.0 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ input pair, the main load of the stage before
xm4nw dn4 vdd df4 vss sky130_fd_pr__nfet_01v8 w=0.56 l=0.15 ad=0.1624 as=0.1624 pd=1.7 ps=1.7 $ held on, keeps the chain's source stack
xm4nf df4 ngate vss vss sky130_fd_pr__nfet_01v8 w=1.724 l=1 ad=0.5 as=0.5 pd=4.028 ps=4.028 $ always-on fast source, scaled from the chain's
xm4ns dn4 ngate vss vss sky130_fd_pr__nfet_01v8 w=0.575 l=1 ad=0.1667 as=0.1667 pd=1.73 ps=1.73 $ slow source, scaled from the chain's
xm4c g4 go vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum rest clamp, high while go is low: with enable low the sources are off and the node would float
cw4 g4 vss 1.3f

* phase readers
xmr0p r0 g0 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, loads the stage little
xmr0n r0 g0 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, loads the stage little
cwr0 r0 vss 0.5f
xmr1p r1 g1 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, loads the stage little
xmr1n r1 g1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, loads the stage little
cwr1 r1 vss 0.5f
xmr2p r2 g2 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, loads the stage little
xmr2n r2 g2 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, loads the stage little
cwr2 r2 vss 0.5f
xmr3p r3 g3 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, loads the stage little
xmr3n r3 g3 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, loads the stage little
cwr3 r3 vss 0.5f
xmr4p r4 g4 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, loads the stage little
xmr4n r4 g4 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, loads the stage little
cwr4 r4 vss 0.5f

* windows
xmw0pa w0 r0 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, only logic
xmw0pb w0 r1 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, only logic
xmw0na w0 r0 wm0 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, only logic
xmw0nb wm0 r1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, only logic
cww0 w0 vss 0.5f
xmw1pa w1 r1 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, only logic
xmw1pb w1 r2 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, only logic
xmw1na w1 r1 wm1 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, only logic
xmw1nb wm1 r2 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, only logic
cww1 w1 vss 0.5f
xmw2pa w2 r2 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, only logic
xmw2pb w2 r3 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, only logic
xmw2na w2 r2 wm2 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, only logic
xmw2nb wm2 r3 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, only logic
cww2 w2 vss 0.5f
xmw3pa w3 r3 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, only logic
xmw3pb w3 r4 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, only logic
xmw3na w3 r3 wm3 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, only logic
xmw3nb wm3 r4 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, only logic
cww3 w3 vss 0.5f
xmw4pa w4 r4 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, only logic
xmw4pb w4 r0 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, only logic
xmw4na w4 r4 wm4 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, only logic
xmw4nb wm4 r0 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, only logic
cww4 w4 vss 0.5f

* tick window
xma0n am0 w0 vss vss sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1 $ stack of five, widened for the fall
xma0p tick w0 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ drives the tick receiver
xma1n am1 w1 am0 vss sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1 $ stack of five, widened for the fall
xma1p tick w1 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ drives the tick receiver
xma2n am2 w2 am1 vss sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1 $ stack of five, widened for the fall
xma2p tick w2 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ drives the tick receiver
xma3n am3 w3 am2 vss sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1 $ stack of five, widened for the fall
xma3p tick w3 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ drives the tick receiver
xma4n tick w4 am3 vss sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1 $ stack of five, widened for the fall
xma4p tick w4 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ drives the tick receiver
cwt tick vss 4f

.ends
