* fast ring stage noise at its switching point, estimate from .noise

* KLU breaks .noise, so the deck asks for the sparse solver after any header option
.options sparse

vdd vdd 0 {vdd}
vlogic vdd_logic 0 {vdd}

venable enable_in 0 {vdd}
xenable enable_in 0 0 vdd_logic vdd_logic enable sky130_fd_sc_hd__buf_1
xbias vdd 0 enable pchain nchain pfast nfast pringe nringe pringo nringo enkjit_bias

* the other lines, each loaded by its block's diode and capacitor
xdpc pchain pchain vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xcpc pchain vdd sky130_fd_pr__cap_mim_m3_1 w=15.65 l=15.65
xdnc nchain nchain 0 0 sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xcnc nchain 0 sky130_fd_pr__cap_mim_m3_1 w=15.65 l=15.65
xdpe pringe pringe vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xcpe pringe vdd sky130_fd_pr__cap_mim_m3_1 w=15.65 l=15.65
xdne nringe nringe 0 0 sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xcne nringe 0 sky130_fd_pr__cap_mim_m3_1 w=15.65 l=15.65
xdpo pringo pringo vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xcpo pringo vdd sky130_fd_pr__cap_mim_m3_1 w=15.65 l=15.65
xdno nringo nringo 0 0 sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xcno nringo 0 sky130_fd_pr__cap_mim_m3_1 w=15.65 l=15.65

* copy of the fast ring's local diodes and its third stage, lines as in enkjit_fastring
* The ring has no stable operating point, so one stage is taken out of the loop.
.subckt fastring_stage vdd vss enable nbias pbias n2 n3
xmdn nbias nbias vss vss sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmdp pbias pbias vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xcn nbias vss sky130_fd_pr__cap_mim_m3_1 w=15.65 l=15.65
xcp pbias vdd sky130_fd_pr__cap_mim_m3_1 w=15.65 l=15.65
xmkn nbias enableb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmkp pbias enable vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
cwdn nbias vss 5f
cwdp pbias vss 5f
xmenp enableb enable vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xmenn enableb enable vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xm3sp s3p pbias vdd vdd sky130_fd_pr__pfet_01v8 w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
xm3p n3 n2 s3p vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xm3n n3 n2 s3n vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xm3sn s3n nbias vss vss sky130_fd_pr__nfet_01v8 w=2.95 l=1 ad=0.8555 as=0.8555 pd=6.48 ps=6.48
.ends fastring_stage

xstage vdd 0 enable nfast pfast stage_in stage_out fastring_stage

* input at the rail that drives the edge (0 for a rise), output held at half supply
.param level = 0
* The held output turns the stage's noise into a current through vhold, which hsense reads as
* 1 V per A; both are noiseless.
vin stage_in 0 dc {level} ac 1
vhold stage_out 0 dc {vdd / 2}
hsense sense 0 vhold 1

.control
* band from the clk rate to the inverse of twice the stage delay
set f_low = 20e6
set f_high = 3e9
set sqrnoise
op
let current = abs(i(vhold))
echo "edge_current_a = $&current"
noise v(sense) vin dec 40 $f_low $f_high 1
setplot noise2
print all
.endc
