.subckt enkjit_fastring vdd vss enable nbias pbias inp inn

* local diodes
xmdn nbias nbias vss vss sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ half the reference diode at half its current
xmdp pbias pbias vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ half the reference diode at half its current
xcn nbias vss sky130_fd_pr__cap_mim_m3_1 w=15.65 l=15.65 $ 0.5 pf, holds the line through the ring edges
xcp pbias vdd sky130_fd_pr__cap_mim_m3_1 w=15.65 l=15.65 $ 0.5 pf to the source rail
xmkn nbias enableb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, line to its rail in power-down
xmkp pbias enable vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, line to its rail in power-down
cwdn nbias vss 5f
cwdp pbias vss 5f

* enable complement
xmenp enableb enable vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ 2x n for mobility
xmenn enableb enable vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, static load only

* stage 1, starved nand with enable
* Every switch is minimum. Wider switches keep both starved paths of a stage conducting while its input
* slews, which slows the ring to 150 MHz at fast_hot.
xm1sp s1p pbias vdd vdd sky130_fd_pr__pfet_01v8 w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ rises, with the n source 550 mhz at tt
xm1p n1 n7 s1p vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum switch
xm1e n1 enable vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ holds n1 high when stopped
xm1n n1 n7 m1 vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ stacked, 2x the inverter n
xm1en m1 enable s1n vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ stacked, 2x the inverter n
xm1sn s1n nbias vss vss sky130_fd_pr__nfet_01v8 w=2.95 l=1 ad=0.8555 as=0.8555 pd=6.48 ps=6.48 $ falls, 320 mhz at slow_cold

* stages 2 to 7, starved inverters
xm2sp s2p pbias vdd vdd sky130_fd_pr__pfet_01v8 w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ rises, with the n source 550 mhz at tt
xm2p n2 n1 s2p vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum switch
xm2n n2 n1 s2n vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum switch
xm2sn s2n nbias vss vss sky130_fd_pr__nfet_01v8 w=2.95 l=1 ad=0.8555 as=0.8555 pd=6.48 ps=6.48 $ falls, 320 mhz at slow_cold

xm3sp s3p pbias vdd vdd sky130_fd_pr__pfet_01v8 w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ rises, with the n source 550 mhz at tt
xm3p n3 n2 s3p vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum switch
xm3n n3 n2 s3n vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum switch
xm3sn s3n nbias vss vss sky130_fd_pr__nfet_01v8 w=2.95 l=1 ad=0.8555 as=0.8555 pd=6.48 ps=6.48 $ falls, 320 mhz at slow_cold

xm4sp s4p pbias vdd vdd sky130_fd_pr__pfet_01v8 w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ rises, with the n source 550 mhz at tt
xm4p n4 n3 s4p vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum switch
xm4n n4 n3 s4n vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum switch
xm4sn s4n nbias vss vss sky130_fd_pr__nfet_01v8 w=2.95 l=1 ad=0.8555 as=0.8555 pd=6.48 ps=6.48 $ falls, 320 mhz at slow_cold

xm5sp s5p pbias vdd vdd sky130_fd_pr__pfet_01v8 w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ rises, with the n source 550 mhz at tt
xm5p n5 n4 s5p vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum switch
xm5n n5 n4 s5n vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum switch
xm5sn s5n nbias vss vss sky130_fd_pr__nfet_01v8 w=2.95 l=1 ad=0.8555 as=0.8555 pd=6.48 ps=6.48 $ falls, 320 mhz at slow_cold

xm6sp s6p pbias vdd vdd sky130_fd_pr__pfet_01v8 w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ rises, with the n source 550 mhz at tt
xm6p n6 n5 s6p vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum switch
xm6n n6 n5 s6n vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum switch
xm6sn s6n nbias vss vss sky130_fd_pr__nfet_01v8 w=2.95 l=1 ad=0.8555 as=0.8555 pd=6.48 ps=6.48 $ falls, 320 mhz at slow_cold

xm7sp s7p pbias vdd vdd sky130_fd_pr__pfet_01v8 w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ rises, with the n source 550 mhz at tt
xm7p n7 n6 s7p vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum switch
xm7n n7 n6 s7n vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum switch
xm7sn s7n nbias vss vss sky130_fd_pr__nfet_01v8 w=2.95 l=1 ad=0.8555 as=0.8555 pd=6.48 ps=6.48 $ falls, 320 mhz at slow_cold

* power-down clamps
* With the sources off, each node is pulled to the level that n1 high implies, so no stage is left mid-rail.
xc2 n2 enableb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, off in operation
xc3 n3 enable vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, off in operation
xc4 n4 enableb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, off in operation
xc5 n5 enable vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, off in operation
xc6 n6 enableb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, off in operation
xc7 n7 enable vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, off in operation

* ring wire load
cw1 n1 vss 1f
cw2 n2 vss 1f
cw3 n3 vss 1f
cw4 n4 vss 1f
cw5 n5 vss 1f
cw6 n6 vss 1f
cw7 n7 vss 2f

* tap, nand with enable
xmgp1 tapb n4 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, crowbar on slow n4
xmgp2 tapb enable vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, holds tapb high when stopped
xmgn1 tapb n4 mg vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, crowbar on slow n4
xmgn2 mg enable vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, enable gate
cwt tapb vss 1f

* true path, one inverter
xmap tapt tapb vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ 2x n, sets rise skew
xman tapt tapb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum

* complement path, pass gate matched to the inverter
xmbn tapb vdd tapc vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, passes the fall
xmbp tapb vss tapc vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ 2x n, passes the rise

* drivers into the sampler pair
xmpp inp tapc vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ 70 ps edge into the sampler
xmpn inp tapc vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ 70 ps edge into the sampler
xmnp inn tapt vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ 70 ps edge into the sampler
xmnn inn tapt vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ 70 ps edge into the sampler

* tap wire load
cwa tapt vss 1f
cwb tapc vss 1f
cwp inp vss 2f
cwn inn vss 2f

.ends
