.subckt enkjit_cntring vdd vss run nbias pbias tick

* run complement for the clamps
xmrbp runb run vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ four clamp gates
xmrbn runb run vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ four clamp gates
cwrb runb vss 2f

* ring entry, holds g0 high while run is low so that every start is the same
xmgp1 g0 g4 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ sharp input, drives one stage
xmgp2 g0 run vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ sharp input, drives one stage
xmgn1 g0 g4 gm vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ series pair, matches pull-up
xmgn2 gm run vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ series pair, matches pull-up
cwg0 g0 vss 1f

* four starved ramps, each read by an inverter
* the even count puts two rising and two falling ramps in each half period, so duty stays near 50% whatever the reader trip points

* cell 1
xm1sp u1 pbias vdd vdd sky130_fd_pr__pfet_01v8 w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ 2.5x the reference, sets tc
xm1p s1 g0 u1 vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ switch, sharp input
xm1n s1 g0 d1 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ switch, sharp input
xm1sn d1 nbias vss vss sky130_fd_pr__nfet_01v8 w=5 l=1 ad=1.45 as=1.45 pd=10.58 ps=10.58 $ 2.5x the reference, sets tc
xm1rp g1 s1 vdd vdd sky130_fd_pr__pfet_01v8 w=1.2 l=0.25 ad=0.348 as=0.348 pd=2.98 ps=2.98 $ reader, trip point matching
xm1rn g1 s1 vss vss sky130_fd_pr__nfet_01v8 w=0.6 l=0.25 ad=0.174 as=0.174 pd=1.78 ps=1.78 $ reader, trip point matching
xm1c s1 runb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ holds the ramp low when stopped
cws1 s1 vss 2f
cwg1 g1 vss 1f

* cell 2
xm2sp u2 pbias vdd vdd sky130_fd_pr__pfet_01v8 w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ 2.5x the reference, sets tc
xm2p s2 g1 u2 vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ switch, sharp input
xm2n s2 g1 d2 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ switch, sharp input
xm2sn d2 nbias vss vss sky130_fd_pr__nfet_01v8 w=5 l=1 ad=1.45 as=1.45 pd=10.58 ps=10.58 $ 2.5x the reference, sets tc
xm2rp g2 s2 vdd vdd sky130_fd_pr__pfet_01v8 w=1.2 l=0.25 ad=0.348 as=0.348 pd=2.98 ps=2.98 $ reader, trip point matching
xm2rn g2 s2 vss vss sky130_fd_pr__nfet_01v8 w=0.6 l=0.25 ad=0.174 as=0.174 pd=1.78 ps=1.78 $ reader, trip point matching
xm2c s2 runb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ holds the ramp low when stopped
cws2 s2 vss 2f
cwg2 g2 vss 1f

* cell 3
xm3sp u3 pbias vdd vdd sky130_fd_pr__pfet_01v8 w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ 2.5x the reference, sets tc
xm3p s3 g2 u3 vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ switch, sharp input
xm3n s3 g2 d3 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ switch, sharp input
xm3sn d3 nbias vss vss sky130_fd_pr__nfet_01v8 w=5 l=1 ad=1.45 as=1.45 pd=10.58 ps=10.58 $ 2.5x the reference, sets tc
xm3rp g3 s3 vdd vdd sky130_fd_pr__pfet_01v8 w=1.2 l=0.25 ad=0.348 as=0.348 pd=2.98 ps=2.98 $ reader, trip point matching
xm3rn g3 s3 vss vss sky130_fd_pr__nfet_01v8 w=0.6 l=0.25 ad=0.174 as=0.174 pd=1.78 ps=1.78 $ reader, trip point matching
xm3c s3 runb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ holds the ramp low when stopped
cws3 s3 vss 2f
cwg3 g3 vss 1f

* cell 4
xm4sp u4 pbias vdd vdd sky130_fd_pr__pfet_01v8 w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ 2.5x the reference, sets tc
xm4p s4 g3 u4 vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ switch, sharp input
xm4n s4 g3 d4 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ switch, sharp input
xm4sn d4 nbias vss vss sky130_fd_pr__nfet_01v8 w=5 l=1 ad=1.45 as=1.45 pd=10.58 ps=10.58 $ 2.5x the reference, sets tc
xm4rp g4 s4 vdd vdd sky130_fd_pr__pfet_01v8 w=1.2 l=0.25 ad=0.348 as=0.348 pd=2.98 ps=2.98 $ reader, trip point matching
xm4rn g4 s4 vss vss sky130_fd_pr__nfet_01v8 w=0.6 l=0.25 ad=0.174 as=0.174 pd=1.78 ps=1.78 $ reader, trip point matching
xm4c s4 runb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ holds the ramp low when stopped
cws4 s4 vss 2f
cwg4 g4 vss 1f

* tick driver
xmtp tick g2 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ one receiver and wire
xmtn tick g2 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ one receiver and wire
cwt tick vss 4f

.ends
