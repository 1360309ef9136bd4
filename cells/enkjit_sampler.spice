.subckt enkjit_sampler vdd vss clk inp inn raw

* tail
xmt tail clk vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ fast integration, 1x the pair

* input pair
xmip dp inp tail vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ offset under 1 ps at 30 mv/ps
xmin dn inn tail vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ offset under 1 ps at 30 mv/ps

* latch, outm falls when inp wins
xmlnm outm outp dp vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ regeneration gain
xmlnp outp outm dn vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ regeneration gain
xmlpm outm outp vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ holds the losing side high
xmlpp outp outm vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ holds the losing side high

* keeper
* The inputs swing rail to rail and keep toggling while clk is high, so the input device under the winning
* side can turn off before that side reaches ground. A weak pair finishes the pull-down on its own.
* Its foot waits for done as well as clk, because on out's slow edge a pair footed on clk alone pulls
* both sides ahead of the input pair and decides by its own mismatch.
xmkm outm outp kf vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, weak next to the pair
xmkp outp outm kf vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, weak next to the pair
xmkf kf done kc vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, on once done rises
xmkc kc clk vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, cuts the pair as clk falls

* done, high once either side has fallen to about half supply
xmdp1 done outm vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ low threshold, so done rises on a side stalled at 0.7 v; 0.5 long against leakage
xmdp2 done outp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ low threshold, so done rises on a side stalled at 0.7 v; 0.5 long against leakage
xmdn1 done outm dd vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, light load on the latch
xmdn2 dd outp vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, light load on the latch

* precharge with clk low
xmrm outm clk vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, 25 ns to precharge
xmrp outp clk vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, 25 ns to precharge
xmrdp dp clk vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, 25 ns to precharge
xmrdn dn clk vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, 25 ns to precharge

* nand sr latch, raw high when inp was above inn
xmsp1 raw outm vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ drives the buf_1 receiver
xmsp2 raw rawb vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ drives the buf_1 receiver
xmsn1 raw outm ms1 vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ stacked, matches the p
xmsn2 ms1 rawb vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ stacked, matches the p
xmrp1 rawb outp vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ mirror of the raw side
xmrp2 rawb raw vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ mirror of the raw side
xmrn1 rawb outp ms2 vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ mirror of the raw side
xmrn2 ms2 raw vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ mirror of the raw side

* wire load
cwm outm vss 1f
cwp outp vss 1f
cwd dp vss 0.5f
cwn dn vss 0.5f
cwt tail vss 1f
cwr raw vss 2f
cwb rawb vss 1f
cwk kf vss 0.5f
cwe done vss 0.5f

.ends
