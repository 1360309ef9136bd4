enkjit datasheet
================

enkjit is a ring-oscillator entropy source on SKY130 whose sampling clock passes through a jitter
amplifier of latency-controllable buffers. The SoC's 20 MHz clock enters through a kit nand2
gated by enable, runs through a six-stage current-starved chain, and its output (out) clocks a
StrongARM sampler that reads a seven-stage starved ring. A timing generator on sky130_fd_sc_hd
counts the ticks of one of two gated counter rings for each clk edge and switches the chain from
fast to slow mode while the next edge is inside it. An edge that arrives early spends more of its
trip in fast mode and leaves earlier still, so the period jitter of clk is multiplied by the gain.

The LC chain is drawn, and every figure that involves it comes from its extracted netlist. The
bias cell, the counter rings, the fast ring and the sampler are on their schematics with
estimated wire loads. Figures marked *model* come from the real-number model on block runs of the
same corner.

Ports
-----

.. list-table::
   :header-rows: 1

   * - pin
     - direction
     - function
   * - vdd, vss
     - supply
     - 1.62 V to 1.98 V, analog blocks
   * - vdd_logic
     - supply
     - kit cells at the edge of the logic and the logic itself, same range
   * - enable
     - input
     - high for operation, low for power-down
   * - clk
     - input
     - 20 MHz sampling clock, 50% duty
   * - cstart[6:0]
     - input
     - ticks after one measured clk period at which ctrl rises, set at test
   * - cend[6:0]
     - input
     - ticks after the next clk edge, on the other path's ring, at which ctrl falls, unless
       that ring's measured period less 3 ticks comes first; cstart + 16
   * - test_en
     - input
     - high to show the captures on dbug
   * - bit
     - output
     - sampled bit, registered on the rise of clk
   * - bit_valid
     - output
     - bit is valid: warm-up and period measurement done, and that cycle read 2'b10
   * - dbug[1:0]
     - output
     - {chain mode as the edge leaves the last stage, chain mode as it enters the first},
       registered on the rise of clk, 0 while test_en is low

The codes are offsets from the measured period. With N_p whole ticks of ring p in one clk period,
ctrl for the edge after clk(n) rises at tick N_p + cstart of the ring p that clk(n) started. It
falls on the ring p' that clk(n + 1) started, at tick cend or at tick N_p' - 3, whichever comes
first. N_p' - 3 governs only where the ring counts fewer than cend + 3 ticks in a clk period, a
counter period of 2.3 ns or more for the codes found; the fall then comes about 3 ticks before the
next edge. At the corners and samples of CI, cend governs. A code therefore holds for the die, its supply and its temperature to within one
code, and a period difference between the two rings does not move one parity's ctrl against the
other's by more than about one tick. The tester procedure sweeps cstart on the model with
cend = cstart + 16 and sets the die to the centre of the highest group of codes that read 2'b10 on
every cycle.

Operation
---------

After enable rises the bias cell starts, boosts every local line, and releases them. The reset is
released by a two-flop synchroniser on the gated clk. The logic then waits 5 clk periods, so the
rings are first counted 300 ns or more after enable, 30% beyond the bias_settle limit of 230 ns.
It measures the clk period: both counter rings run for 4 periods, and the measurement repeats
until two sums of their counts in a row agree within one tick, at most three rounds. After the
third round the last round's counts stand. Each path takes its own ring's count over 4 as N_e or
N_o, and both are kept while enable stays high. Two rounds give the first bit_valid on the 20th
clk rise after enable, three rounds on the 25th.

For each clk edge one parity path starts its counter ring. run drops as ctrl rises, so each ring
runs about 55 ns and rests about 45 ns. dbug[0] is the chain's switch-gate node (mode) captured by
the entering edge, moved to the clk fall before the next rise registers it, and dbug[1] is mode
captured by out. A good cycle reads 2'b10, and bit_valid is raised only on a good cycle after the
warm-up.

Figures
-------

Every figure in this section is from the CI run of commit f58b7ef: `.ci/run` in a clean clone with
an empty HOME on eight cores. Its block-run and model figures equal those of the CI run of a17730d.
Its whole-circuit figures moved with the sampler's done gate: the gain by 2.1% at fast_hot and by
up to 3.8% on the mismatch samples, and minority_bits by up to 3 of 50.
"extracted" is the whole circuit with the LC chain's extracted netlist and the other blocks on their
schematics; "model" is the real-number
model on block runs of the same corner; "schematic" is a block run on schematics.

.. list-table::
   :header-rows: 1

   * - figure
     - tt
     - slow_cold
     - fast_hot
     - limit or budget
     - source
   * - gain
     - 5.03
     - 6.68
     - 6.81
     - at least 3.0; stretch 5 at tt
     - extracted
   * - dbug_misses (cycles)
     - 0
     - 0
     - 0
     - 0
     - extracted
   * - minority_bits (of 50 valid bits)
     - 19
     - 19
     - 21
     - at least 10
     - extracted
   * - wakeup_us
     - 0.975
     - 0.975
     - 0.975
     - at most 1.5
     - extracted
   * - active_ua
     - 126.4
     - 80.7
     - 202.5
     - at most 220 at tt
     - extracted
   * - ctrl_rms_ps
     - 2.57
     - 2.86
     - 3.06
     - at most 4
     - extracted
   * - ctrl_history, its standard error
     - 0.0024, 0.0024
     - 0.0066, 0.0028
     - 0.0046, 0.0041
     - at most 0.05
     - extracted
   * - fall_after_exit_ns, fall_before_entry_ns
     - 12.7, 20.1
     - 13.0, 13.5
     - 15.9, 16.5
     - at least 2 and 5
     - extracted
   * - parity_skew_ps
     - 0.5
     - 0.6
     - 0.9
     - 
     - extracted
   * - fit_now_0, fit_before_0 (even cycles)
     - 3.83, -3.07
     - 5.18, -3.84
     - 5.18, -4.23
     - 
     - extracted
   * - model_gain (silent, x from the chain's sweep)
     - 6.25
     - 5.73
     - 5.53
     - 
     - model
   * - model_error_pct
     - 24.2
     - 14.2
     - 18.8
     - at most 15 at tt
     - model and extracted
   * - model_gain_local (chain's slope at the code)
     - 4.00
     - 6.29
     - 5.43
     - 
     - model
   * - x (chain's sweep, 0.15 to 0.85 of the flight, 2.5 uA lines)
     - 4.80
     - 4.44
     - 4.30
     - 3.0 or more
     - extracted
   * - x_local (chain at the code)
     - 3.23
     - 4.83
     - 4.23
     - 
     - extracted
   * - L_f, ns
     - 6.80
     - 8.04
     - 7.18
     - 6 to 11
     - extracted
   * - Tc, ns
     - 1.610
     - 1.934
     - 1.847
     - 
     - schematic
   * - L_f / Tc
     - 4.23
     - 4.16
     - 3.89
     - within 10% of tt
     - extracted and schematic
   * - N_e, N_o
     - 31, 31
     - 25, 25
     - 27, 27
     - 
     - model
   * - cstart, cend
     - 2, 18
     - 2, 18
     - 2, 18
     - 
     - model
   * - window_codes
     - 3
     - 4
     - 3
     - at least 3
     - model
   * - switch_fraction
     - 0.53
     - 0.41
     - 0.48
     - 0.15 to 0.85
     - model
   * - fast ring, MHz
     - 548
     - 326
     - 879
     - 300 or more
     - schematic
   * - ring_fraction
     - 0.42
     - 0.28
     - 0.96
     - aim near 0.5
     - schematic
   * - bias start_ns, settle_ns
     - 55.9, 86.9
     - 53.9, 175.9
     - 53.4, 127.2
     - 500, 230
     - schematic
   * - code drift misses (1.62 V, 1.98 V, -20 C, 85 C)
     - 0
     - 0
     - 0
     - 0
     - model

The power-down current at tt is 9.56 nA (off bench, schematic, `signoff sim` at commit 6938e74):
7.40 nA of the analog blocks at worst over enable held low (5.42 nA) and four phases of enable
falling, each read 2 us after its drop, and 2.17 nA of library leakage of the 825 cells of the
synthesised logic, from OpenSTA's power report with the logic in its power-down state. The limit
is 100 nA.

Mismatch samples at tt (five fixed seeds, each with its own block runs and tester code):

.. list-table::
   :header-rows: 1

   * - figure
     - sample 1
     - sample 2
     - sample 3
     - sample 4
     - sample 5
   * - gain
     - 6.61
     - 7.91
     - 5.01
     - 10.78
     - 3.15
   * - dbug_misses
     - 0
     - 0
     - 0
     - 0
     - 0
   * - minority_bits
     - 20
     - 17
     - 19
     - 17
     - 22
   * - wakeup_us
     - 0.975
     - 0.975
     - 0.975
     - 0.975
     - 0.975
   * - ctrl_rms_ps
     - 2.66
     - 2.76
     - 2.57
     - 2.76
     - 2.59
   * - ctrl_history
     - 0.0032
     - 0.0048
     - 0.0054
     - 0.0055
     - 0.0059
   * - parity_skew_ps
     - 806
     - -282
     - -703
     - 185
     - -163
   * - model_gain, x from the chain's sweep
     - 7.16
     - 5.88
     - 6.18
     - 6.01
     - 6.45
   * - x, chain's sweep
     - 5.43
     - 4.54
     - 4.75
     - 4.64
     - 4.94
   * - x_local
     - 2.84
     - 7.61
     - 6.56
     - 2.42
     - 3.12
   * - Tc, ns
     - 1.792
     - 1.877
     - 1.487
     - 1.572
     - 1.609
   * - window_codes
     - 3
     - 4
     - 4
     - 3
     - 3
   * - cstart
     - 3
     - 2
     - 2
     - 3
     - 2
   * - switch_fraction
     - 0.62
     - 0.35
     - 0.43
     - 0.58
     - 0.53
   * - fast ring, MHz
     - 517
     - 532
     - 523
     - 530
     - 552
   * - fall_after_exit_ns, fall_before_entry_ns
     - 20.1, 18.8
     - 6.8, 16.2
     - 14.0, 19.1
     - 22.1, 13.2
     - 13.5, 18.9
   * - N_e, N_o
     - 27, 27
     - 26, 26
     - 33, 33
     - 31, 31
     - 31, 31
   * - bias start_ns, settle_ns
     - 56.0, 181.1
     - 58.9, 202.3
     - 54.3, 144.9
     - 56.7, 194.0
     - 54.8, 157.5

LC chain linearity
~~~~~~~~~~~~~~~~~~

The chain's own bench (benches/lcchain/chain.sp, the extracted chain with 2.5 uA lines, CI run of
commit a17730d; the spacing halves where the fast flight is below 7.3 ns) sweeps the mode's switch
time every 100 ps over one transient and takes x as one minus the least-squares slope of the latency
over switch times from 0.15 to 0.85 of the fast flight. The linearity is the largest deviation of
the slope over any 100 ps span from that mean slope. The model, the top bench and the drift bench
take x from the same deck at their own corner, with a 50 ps maximum step in place of 20 ps (the top
bench's sweeps of the same CI run read x of 4.80, 4.44 and 4.30 at the corners).

.. list-table::
   :header-rows: 1

   * - run
     - chain_x
     - chain_linearity_pct
     - span slopes, shallowest and steepest
     - switch times from 0.15 to 0.85
     - fast flight, enter to out (ns)
     - chain_lf_ns
   * - tt
     - 4.82
     - 89.9
     - -7.25, -1.21
     - 52
     - 7.50
     - 7.62
   * - slow_cold
     - 4.43
     - 55.4
     - -5.06, -1.53
     - 101
     - 7.21
     - 7.38
   * - fast_hot
     - 4.31
     - 104.1
     - -6.75, -1.93
     - 78
     - 11.04
     - 11.13
   * - tt, sample 1
     - 5.43
     - 99.8
     - -8.84, -1.22
     - 57
     - 8.16
     - 8.27
   * - tt, sample 2
     - 4.53
     - 107.5
     - -7.33, -1.06
     - 59
     - 8.34
     - 8.45
   * - tt, sample 3
     - 4.77
     - 103.4
     - -7.67, -1.11
     - 102
     - 7.29
     - 7.40
   * - tt, sample 4
     - 4.65
     - 95.5
     - -7.13, -1.03
     - 51
     - 7.31
     - 7.42
   * - tt, sample 5
     - 4.95
     - 88.2
     - -7.43, -1.25
     - 56
     - 7.97
     - 8.08
   * - limit
     - at least 3.0; 4.5 to 5.0 at tt
     - at most 15
     - 
     - at least 50
     - 
     - 6 to 11 at tt

The present chain's latency falls along a staircase of two stage delays, so no corner or sample
meets the 15% limit (pending chain_linearity). Its cause and the three candidates tried so far are
in doc/failures/lcchain-slope-ripple.rst; the best, fast sources in segments cut in sequence by a
tap line, reached 18.9% at tt on its schematic and 47.3% at slow_cold.

Sampler
~~~~~~~

The StrongARM latch compares the fast ring's tap with its complement at the rise of out, and its
NAND SR latch holds the bit until the next rise. A weak cross-coupled pair, the keeper, finishes the
winning side's pull-down when the tap toggles during evaluation and turns off the input device
under it. The keeper's foot is a stack of a clk device and a done device, done being the nand of
the two latch outputs, so the keeper only adds to a decision that the input pair has begun. done's
pull-up pair is low-threshold, so that it rises on a side left at 0.7 V by a tap that crossed
during the decision.

The sampler's own configuration (signoff/sampler.toml) clocks it as out does in operation. out
rises through the output stage that reads the last starved stage's slow edge. Its 10 to 90% rise
over the measured cycles of the whole circuit (out_rise_ps) read 228.9, 297.9 and 211.6 ps at tt,
slow_cold and fast_hot and 217.7 to 244.4 ps on mismatch samples 1 to 5 (CI run of commit
f58b7ef), and 261.6 ps on sample 6 (`signoff sim signoff/enkjit.toml top --corner tt --samples 7`,
commit 6d5ad2c, whose done pull-up was 0.35 um long). The benches drive clk through 100 ohm with a
ramp from 0 to vdd of 350 ps at tt and fast_hot and 450 ps at slow_cold (280 and 360 ps from 10 to
90%). The decisions bench (benches/sampler_decisions.sp) holds 20 samplers, each with its own kit
inv_1 drivers and buf_1 receiver, whose inputs toggle rail to rail in 0.9 ns halves. out rises six
times, 0.38, 0.45 and 0.52 ns after an input edge, each level twice. A decision counts when inp -
inn keeps its sign for 0.3 ns on either side of out's half-supply rise, and it is wrong unless raw
stays within 10% of the expected rail from 2 ns after that rise to the next.

`signoff run signoff/sampler.toml` at commit 6938e74, schematic:

.. list-table::
   :header-rows: 1

   * - figure
     - tt
     - slow_cold
     - fast_hot
     - limit
   * - dead zone (5 ps steps)
     - 5 ps
     - 5 ps
     - 5 ps
     - at most 20 ps
   * - offset, out's half-supply point less the input crossing at the decision's change
     - -83.8 ps
     - -146.3 ps
     - -58.8 ps
     -
   * - current, clk at 20 MHz and the tap at 410 MHz
     - 1.23 uA
     - 1.07 uA
     - 1.69 uA
     -
   * - wrong decisions of 120, nominal
     - 0
     - 0
     - 0
     - 0
   * - wrong decisions of 120, samples 1 and 2
     - 0, 0
     - 0, 0
     -
     - 0
   * - least time from out's rise to an input edge, decisions bench
     - 363.0 ps
     - 371.5 ps
     - 358.5 ps
     - at least 300 ps, or the bench fails

`make sampler-mismatch` (15 samples of 20 samplers at each corner, 1800 decisions, commit 6938e74)
reads no wrong decision at any corner. The cell with its keeper footed on clk alone, the planted
fault sampler_keeper_clock_foot applied to a copy of the same commit, fails in 4, 2 and 4 samplers
of 300 at tt, slow_cold and fast_hot, each returning the same bit on every edge of one input level
(12, 6 and 12 wrong decisions). Its dead zone is 5 ps at every corner, its offsets -58.8, -116.3
and -28.7 ps and its current 0.97, 0.71 and 1.25 uA. In CI that fault fails
sampler_decisions_mismatch with sampler 5 of sample 1 at tt. doc/failures/sampler-keeper-clock-foot.rst
gives the cause and the runs that showed it.

Model and gain equation
-----------------------

The model bench (`signoff sim signoff/enkjit.toml model` at each corner, commit bf07384) runs the
real-number model on block runs of the corner, at the tester's code, for 10,000 cycles of a seeded
clk (seed 20261225, 20 ps rms). It runs once with silent counter rings and once with white ring
jitter of sigma_in^2/mu_in per unit time (8e-6 ns^2 per ns, ring seeds 7001 and 7002). a is the
variance of ctrl - clk(n) over that of the clk period, each about its parity mean, from the
model's own ctrl times. a_latency is the mean of ctrl - clk(n) over the clk period, the latency
ratio of Amaki et al., Sect. 4.2. The equation is Gain^2 = 2(a+1)x^2 - 2(2a+1)x + (2a+1) with the
model's own x = mu_bs/mu_bf. The spread is the standard error of the gain over 20 blocks of 500
cycles. Every figure in the table is from the model.

.. list-table::
   :header-rows: 1

   * - figure
     - tt
     - slow_cold
     - fast_hot
     - limit
   * - x (mu_bs/mu_bf), code
     - 4.975, 2
     - 4.508, 2
     - 4.643, 2
     -
   * - gain with silent rings, equation at a = 0
     - 6.358, 6.368
     - 5.704, 5.713
     - 5.892, 5.902
     -
   * - a, a_latency
     - 1.088, 1.085
     - 1.092, 1.081
     - 1.086, 1.082
     -
   * - gain with ring jitter, equation at a
     - 8.713, 8.658
     - 7.708, 7.715
     - 8.014, 7.979
     -
   * - error at a = 0, at a (%)
     - 0.16, 0.64
     - 0.16, 0.09
     - 0.16, 0.44
     -
   * - spread of the gain, silent and with jitter (%)
     - 0.39, 0.77
     - 0.39, 0.83
     - 0.39, 0.72
     -
   * - equation_error_pct
     - 0.64
     - 0.16
     - 0.44
     - at most 5

The measured a agrees with the latency ratio to within 1%, so the ring jitter enters the gain as
the equation's term does. The silent gain differs from the top bench's model_gain (6.50 at tt)
because the top bench reads the 50 cycles of the gain run and this bench 10,000 cycles of another
seed. The bench shows that the model follows the equation. It does not show that the transistor
circuit does, which is the row model_match.

Timing logic
------------

The logic bench (`signoff sim signoff/enkjit.toml logic`, commit d21cc95) runs the timing RTL in
Icarus inside behavioural counter rings and chain with the typical block-run delays. It checks
every cycle of 18 cases against the rules of the Ports and Operation sections: ctrl and run tick
for tick, ctrl against the chain's entry and exit, dbug with test_en high and low, and bit_valid
after the warm-up on good cycles only. The cases cover the window's edges and the codes just
outside it, measurement rounds that disagree, cend beyond N' - 3 on rings of different periods,
test_en toggled, the chain's mode forced high during the wake-up, lost out edges, and enable
dropped and raised at several clk phases. The reset test samples every output at each edge of
clk, of the gated clock and of enable, and after every output change, with enable toggled.

The flow bench (`signoff sim signoff/enkjit.toml flow`, commit 06e041e) takes the RTL through the
stock OpenROAD flow on sky130hd. Its clocks are clk at 50 ns and each tick at 1.23 ns, the
shortest counter period found anywhere (ff, 1.62 V, 85 C, low R and C, Crossings of the ranges),
with a 5% derate. The slow library is ss_n40C_1v60 and the fast one ff_n40C_1v95. Logic power is
taken at tt with clk at 20 MHz and each ring running at its typical 1.61 ns for 55% of the time.

.. list-table::
   :header-rows: 1

   * - figure
     - value
     - limit
     - source
   * - errors of the self-checking bench (860 cycles, 12,327 checks)
     - 0
     - 0
     - logic simulation
   * - unknown outputs after reset (957 samples)
     - 0
     - 0
     - logic simulation
   * - errors with the capture clocks of dbug swapped (planted fault)
     - 837
     - caught
     - logic simulation
   * - setup slack, slow and fast library
     - +0.036 ns, +0.904 ns
     - at least 0
     - routed logic
   * - hold slack, slow and fast library
     - 0.174 ns, 0.122 ns
     - at least 0
     - routed logic
   * - tick to ctrl, routed, over the four phases of the divided tick
     - 2.36 to 2.56 ns at tt, 5.05 to 5.79 ns at ss_n40C_1v60
     -
     - routed logic
   * - detailed-route DRC and antenna violations
     - 0, 0
     - 0
     - routed logic
   * - logic power at tt
     - 542.4 uW
     - stretch, no limit
     - routed logic

The fault count is from `signoff run signoff/enkjit.toml --only faults` at commit 414a5fc, and
the same patch gives 837 errors on the logic of commit 06e041e. The only logic at the tick rate is
a two-bit Johnson divider and its inverted copy; each of the four phases of the divided tick
keeps its own count, compare and toggles, and ctrl's rise and fall are the xor of the phases'
toggles (doc/failures/flow-tick-select-slow-corner.rst). The worst setup path is the divider's own
loop. The delay from tick to ctrl in the routed netlist depends on the phase that the code falls
on, and the co-simulation of the whole circuit does not carry it (its ctrl follows the tick by the
fixed 0.3 ns of d_cosim), which the ctrl output stage in kit cells is to close (pending
ctrl_stage). The logic draws more than twice the power of the analog blocks (126.1 uA at 1.8 V,
227 uW), most of it in the clock trees of the two ticks.

Entropy
-------

The fast ring's own jitter is an estimate from .noise, because ngspice has no periodic noise
analysis and its devices are silent in a transient. The bit streams come from the model with
silent counter rings, the fast ring's jitter and the sampler's dead zone. doc/streams.rst gives
the methods and the health tests.

Runs of the fastring_noise bench (benches/design.toml, the commands of `make noise`), code of
commit 5774b5f, schematics:

.. list-table::
   :header-rows: 1

   * - figure (estimate from .noise)
     - tt
     - slow_cold
     - fast_hot
   * - ring period (block run)
     - 1823.8 ps
     - 3071.6 ps
     - 1137.5 ps
   * - period jitter
     - 4.92 ps
     - 7.29 ps
     - 3.68 ps
   * - jitter over one clk period, 50 ns
     - 25.8 ps
     - 29.4 ps
     - 24.4 ps
   * - fall and rise current
     - 9.86, 7.66 uA
     - 8.90, 4.51 uA
     - 11.42, 12.32 uA
   * - stage sources' share of the noise, fall and rise
     - 94%, 63%
     - 95%, 67%
     - 94%, 59%
   * - poly resistor's share, fall and rise
     - 0.038%, 0.061%
     - 0.043%, 0.041%
     - 0.036%, 0.077%

Runs of the streams bench (the commands of `make streams`), code of commit cbdabce, LC chain
extracted and the other blocks on their schematics for the block runs, all figures from the model:

.. list-table::
   :header-rows: 1

   * - figure
     - tt
     - slow_cold
     - fast_hot
   * - bits
     - 100,000
     - 100,000
     - 100,000
   * - ones fraction
     - 0.5010
     - 0.5006
     - 0.4993
   * - Markov min-entropy per bit
     - 0.304
     - 0.847
     - 0.289
   * - the same with no jitter anywhere
     - 0.274
     - 0.848
     - 0.138
   * - longest run
     - 6
     - 3
     - 22
   * - repetition-count cutoff, failures
     - 67, 0
     - 25, 0
     - 71, 0
   * - adaptive-proportion cutoff, failures
     - 888, 0
     - 645, 0
     - 895, 0
   * - samples in the dead zone
     - 549
     - 333
     - 895
   * - cycles not reading 2'b10
     - 0
     - 0
     - 0
   * - model gain at this code
     - 6.50
     - 5.83
     - 6.02
   * - cstart, window
     - 2, 3 codes
     - 2, 4 codes
     - 2, 3 codes
   * - ring period, ring_fraction
     - 1823.8 ps, 0.415
     - 3071.6 ps, 0.278
     - 1137.5 ps, 0.956
   * - ring jitter over 50 ns (estimate from .noise)
     - 25.8 ps
     - 29.4 ps
     - 24.4 ps
   * - sampler dead zone
     - 5 ps
     - 5 ps
     - 5 ps



The estimate shows that no stream is stuck or biased: the ones fraction is within 0.001 of a half,
no run is longer than 22 bits, and both tests pass at the cutoffs that it sets. It
cannot show how much of a bit is random. It sees only how a bit depends on the one before, and
the clk period is not a whole number of ring periods, so the ring's phase steps by ring_fraction
from sample to sample and the bits follow a pattern that spans several samples. A first-order
model reads that pattern as entropy. The same sampling with no jitter at all, whose true entropy
is 0, reads 0.274 bits per bit at tt, 0.848 at slow_cold and 0.138 at fast_hot, against 0.304,
0.847 and 0.289 for the jittered streams. At fast_hot, where 50 ns is close to a whole number of
ring periods, the silent pattern is slow and the jitter's share shows, but at slow_cold the two
cannot be told apart. The stream's own figure is therefore not a measure of the jitter's entropy,
and it is no lower bound either, because a pattern that spans several bits reads as entropy to a
first-order estimate. The cutoffs set from it are the cutoffs of a source that claims that much,
and passing them shows only that the stream does not behave worse than that claim.

Crossings of the ranges
-----------------------

Each block's shortest bench, and the whole circuit at the slowest crossing, at the combinations
of process, supply, temperature and passives that the ranges allow beyond the three corners,
outside CI (`make crossings`, benches/crossings.toml; doc/crossings.rst gives the method).

Bias cell and fast ring
~~~~~~~~~~~~~~~~~~~~~~~

Runs of the bias bench and of the fast ring's block deck with the bias cell, one corner each, by
`signoff sim` on a design configuration with the crossing corners added, schematics.

.. list-table::
   :header-rows: 1

   * - corner
     - start_ns
     - settle_ns
     - fast ring (MHz)
     - ring_fraction
   * - tt (for reference)
     - 55.9
     - 86.9
     - 548
     - 0.42
   * - ss, 1.62 V, -20 C, low R and C
     - 42.8
     - 125.8
     - 384
     - 0.18
   * - ff, 1.62 V, 85 C, low R and C
     - 53.9
     - 103.7
     - 712
     - 0.59
   * - ff, 1.98 V, 85 C, high R and C
     - 62.6
     - 119.1
     - 805
     - 0.24
   * - ff, 1.62 V, 85 C, high R and C
     - 62.8
     - 100.8
     - 622
     - 0.11

Every bias start stays under 500 ns and every fast ring above 300 MHz.

LC chain
~~~~~~~~

The extracted chain in its own bench (benches/lcchain/chain.sp before its sweep of switch times, with x from ten switch times from 0.1 to 0.7 of the flight; 2.5 uA lines), one corner each.

.. list-table::
   :header-rows: 1

   * - corner
     - x
     - L_f (ns)
   * - ss, 1.62 V, -20 C, low R and C
     - 4.49
     - 7.35
   * - ff, 1.62 V, 85 C, low R and C
     - 4.47
     - 7.55
   * - ff, 1.62 V, 85 C, high R and C
     - 4.41
     - 7.60
   * - ff, 1.98 V, 85 C, high R and C
     - 3.38
     - 11.21

With its lines held at 2.5 uA the chain slows at fast and hot, and x falls to 3.38, still above
3.0. In the macro the bias cell's line currents rise at fast_hot (3.4 uA and 3.9 uA), which keeps
L_f at 7.2 ns there.

Whole run of make crossings
~~~~~~~~~~~~~~~~~~~~~~~~~~~

`signoff sim benches/crossings.toml` over bias and blocks, at commit a590b7c with the drawn chain
(the first and third commands of `make crossings`); those circuits have not changed since.

Bias bench: start_ns 42.8, 53.9 and 62.6 and settle_ns 125.8, 103.7 and 119.1 at the three
crossings, as in the table above.

Sampler benches (schematic, `signoff sim benches/crossings.toml sampler sampler_decisions` at
commit 6938e74), with out's edge of 450 ps from 0 to vdd at 1.62 V and 350 ps at 1.98 V:

.. list-table::
   :header-rows: 1

   * - corner
     - dead zone
     - offset
     - current
     - input edge
     - wrong decisions of 120
   * - ss, 1.62 V, -20 C, low R and C
     - 5 ps
     - -146.3 ps
     - 1.07 uA
     - 128 ps
     - 0
   * - ff, 1.62 V, 85 C, low R and C
     - 5 ps
     - -103.8 ps
     - 1.24 uA
     - 97 ps
     - 0
   * - ff, 1.98 V, 85 C, high R and C
     - 5 ps
     - -58.8 ps
     - 1.69 uA
     - 77 ps
     - 0

The dead zone stays at the bench's 5 ps step, within the 20 ps of sampler_dead_zone.

Block runs of the top bench (enkjit.blocks: the extracted chain and the counter and fast rings'
schematics, each fed from the bias cell's schematic):

.. list-table::
   :header-rows: 1

   * - corner
     - x
     - L_f
     - Tc
     - L_f / Tc (tt 4.23)
     - first tick after run
     - fast ring
   * - ss, 1.62 V, -20 C, low R and C
     - 4.46
     - 5.96 ns
     - 1.46 ns
     - 4.09 (-3.3%)
     - 2.31 ns
     - 384 MHz
   * - ff, 1.62 V, 85 C, low R and C
     - 4.76
     - 5.09 ns
     - 1.23 ns
     - 4.13 (-2.4%)
     - 1.37 ns
     - 712 MHz
   * - ff, 1.98 V, 85 C, high R and C
     - 4.14
     - 10.99 ns
     - 2.89 ns
     - 3.80 (-10.1%)
     - 1.41 ns
     - 805 MHz

x stays above 3.0 and the fast ring above 300 MHz at every crossing. L_f/Tc misses the plan's
"within 10% of its tt value" by 0.1% at ff, 1.98 V, 85 C, high R and C, where the high resistors
cut the bias cell's line currents: the chain slows to an L_f of 10.99 ns, near the top of its
6 to 11 ns budget, and the counter ring to a Tc of 2.89 ns, 17 ticks to a clk period.

Tester window with the fall rule
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The tester procedure on the model with these block runs and the logic's fall rule (ctrl falls at
the earlier of tick cend and tick N' - 3 of the other ring), from `python3 -m enkjit.window --lead 3`
on the three run folders. The switch is the code's switch time after the edge enters the chain,
over the fast flight. The last column is the least time from the fall to the next edge's entry over
counter periods swept from the shortest at which N' - 3 governs to 15% beyond the run's own, which
puts the count at every fraction.

.. list-table::
   :header-rows: 1

   * - corner
     - passing codes
     - code set
     - switch
     - N
     - fall after exit, before entry
     - least before entry where N' - 3 governs
   * - ss, 1.62 V, -20 C, low R and C
     - 0 to 3
     - 1
     - 0.39
     - 34
     - 9.50 ns, 23.37 ns
     - 6.66 ns
   * - ff, 1.62 V, 85 C, low R and C
     - 1 to 3
     - 2
     - 0.47
     - 40
     - 9.54 ns, 26.68 ns
     - 6.95 ns
   * - ff, 1.98 V, 85 C, high R and C
     - 2 to 4
     - 3
     - 0.63
     - 17
     - 17.53 ns, 9.93 ns
     - 6.47 ns

At ff, 1.98 V, 85 C, high R and C the ring counts 17 ticks, so tick N' - 3 governs the fall, and
the window holds three codes with the code's switch at 0.63 of the fast flight. A fall lead of 2
ticks left 4.68 to 4.84 ns before the next edge in the same sweep over the corners, samples and
crossings, under
the 5 ns of fall_before_entry, so the logic takes 3 (doc/failures/crossing-window-fixed-width.rst).

Whole circuit at ff, 1.98 V, 85 C, high R and C
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

`make crossings` runs the top bench there (`signoff sim benches/crossings.toml top --corner
ff_hot_high_rc`): block runs, tester procedure on the model, and the whole circuit with the code so
found.

The run was made at commit da590d0 with an 11 ps maximum step (the deck's step then; CI now runs
10 ps), with nine other whole-circuit runs sharing the eight cores.

.. list-table::
   :header-rows: 1

   * - figure
     - ff, 1.98 V, 85 C, high R and C
     - limit
   * - code (cstart, cend), window on the model
     - 3, 19; 3 codes
     - at least 3 codes (project)
   * - switch_fraction (model)
     - 0.63
     - 0.15 to 0.85 (project)
   * - N_e, N_o (model)
     - 17, 17
     -
   * - dbug misses in the gain run
     - 0
     - 0
   * - gain
     - 4.09
     - at least 3.0
   * - fit of out(n) on in(n) and in(n - 1), even and odd cycles
     - 3.33, -2.25; 3.17, -2.31
     -
   * - model gain, two-point x; with the chain's slope at the code
     - 5.30; 3.76
     -
   * - x, x_local
     - 4.14, 3.06
     -
   * - fall after exit, before entry
     - 19.1 ns, 9.7 ns
     - 2 ns, 5 ns (project)
   * - ctrl_rms_ps, ctrl_history (standard error)
     - 3.32, 0.0013 (0.0010)
     - 4, 0.05 (project)
   * - minority bits among valid bits
     - 20 of 50
     - at least 10
   * - wake-up
     - 0.975 us
     - at most 1.5 us
   * - active current, analog blocks
     - 169.7 uA
     -
   * - CPU time of the top bench
     - 70.5 min
     -

The whole circuit runs through this crossing: every cycle of the gain run reads 2'b10, the fall
comes 9.7 ns before the next edge enters (tick N' - 3 governs, at 17 ticks to a clk period), and
the gain is 4.09 with the switch at 0.63 of the fast flight. The fit gives out(n) = 3.33 in(n) -
2.25 in(n - 1), the mechanism of the gain equation.

The crossing ff, 1.62 V, 85 C, high R and C of the first table was not part of these runs.

Code drift
----------

The drift bench (CI run of commit 71592be, model on block runs at each condition) sets the code
at 1.8 V and 27 C of each process and reads every cycle of the gain run at the ends of the
supply and temperature ranges.

.. list-table::
   :header-rows: 1

   * - process
     - code set (cstart, window)
     - ticks in a clk period at 1.62 V, 1.98 V, -20 C, 85 C
     - cycles not reading 2'b10
     - source
   * - tt
     - 2, 3 codes
     - 34, 25, 30, 30
     - 0, 0, 0, 0
     - model
   * - ss
     - 3, 3 codes
     - 29, 24, 27, 28
     - 0, 0, 0, 0
     - model
   * - ff
     - 2, 3 codes
     - 40, 27, 33, 33
     - 0, 0, 0, 0
     - model

After the measurement the counts stay while the ring's period follows the supply, so ctrl moves by
the count (N_p + cstart at 1.8 V) times the change of Tc. The drift bench of the CI run of commit
a17730d prints that shift for the larger of the two supply steps to 1.62 and 1.98 V, and the supply
step that moves ctrl by half the window (window codes times Tc, halved). The codes and misses of
that run are those of the table above.

.. list-table::
   :header-rows: 1

   * - process
     - ctrl_shift_ps_per_mv
     - supply_step_mv
     - source
   * - tt
     - 62.9
     - 38.4
     - model on block runs
   * - ss
     - 52.4
     - 49.5
     - model on block runs
   * - ff
     - 66.2
     - 33.3
     - model on block runs

The swing alone would give about 30 ps per mV at tt. The counter ring's period grows about twice as
fast as its swing, and the cause is in the ring's stage, not the bias cell
(doc/failures/cntring-supply-sensitivity.rst).

Whole circuit at 1.98 V with the code found at 1.8 V and 27 C (`make drift`):


Of the drift bench's conditions, 1.98 V moves the counter ring most, so the whole circuit was run
there: `signoff sim benches/design.toml top_drift --corner tt --at vdd=1.98 --samples 0`, which
runs the block runs and the tester at 1.8 V and 27 C, and the block runs and the whole circuit at
1.98 V with the code so found (cstart 2, cend 18). The run is of commit a590b7c, whose logic waited
8 clk periods before the measurement and let ctrl fall at tick cend; it was not made again for the
warm-up of 5 periods and the fall rule. At 1.98 V the ring counts 25 ticks in a clk period, so
tick cend (18) still comes before tick N - 3 (22) and the fall is where it was. The shorter
warm-up also swaps the parity paths that handle the measured cycles (Warm-up length and the
parity paths, above), so the gain of this run may move by more than the step's tolerance.

.. list-table::
   :header-rows: 1

   * - figure
     - 1.98 V, code from 1.8 V
     - limit
   * - dbug misses in the gain run
     - 0
     - 0
   * - gain
     - 7.60
     - at least 3.0
   * - model gain, silent, two-point x; with the chain's slope at the code
     - 6.69 (12.0% low); 7.56
     -
   * - fit of out(n) on in(n) and in(n - 1), even and odd cycles
     - 5.59, -5.10; 5.66, -4.55
     -
   * - fall after exit, before entry
     - 9.75 ns, 14.39 ns
     - 2 ns, 5 ns (project)
   * - ctrl_rms_ps, ctrl_history (standard error)
     - 2.90, 0.0070 (0.0025)
     - 4, 0.05 (project)
   * - parity skew
     - 0.016 ps
     -
   * - minority bits among valid bits
     - 18 of 50
     - at least 10
   * - wake-up
     - 1.125 us
     - 1.5 us
   * - active current, analog blocks
     - 142.2 uA
     -
   * - x, x_local, L_f, Tc, L_f / Tc
     - 5.11, 5.71, 7.88 ns, 1.95 ns, 4.03
     -
   * - ticks in one clk period, even and odd path
     - 25, 25
     -
   * - CPU time of the top bench
     - 65.0 min
     -

Every cycle of the gain run read 2'b10 with the code set at 1.8 V, and the fall margins stay well
inside the plan's. The gain is higher than at 1.8 V because the switch lands on a steeper part of
the chain's latency staircase (local x 5.71 against 3.23 at 1.8 V), which the model with the
chain's slope at the code follows to 0.6%. The other three drift conditions (1.62 V, -20 C, 85 C)
and the other process corners were run on the model only.

Run cost
--------

CPU time of CI's benches in the CI run of commit d890547 (`.ci/run` in a clean clone with an empty
HOME, 65.7 min of wall time on eight cores, the same figures as the run of 03eccbe), from the
processes' own accounting sampled every 15 s and grouped by the bench that started them (the top
bench prints its own, cpu_min), and the whole run's from `time`:

.. list-table::
   :header-rows: 1

   * - bench
     - runs
     - CPU time
     - share
   * - top (whole circuit with its block runs)
     - 8
     - 402.0 min
     - 88.8%
   * - drift
     - 3
     - 22.4 min
     - 4.9%
   * - off
     - 1
     - 15.6 min
     - 3.4%
   * - sampler
     - 3
     - 3.6 min
     - 0.8%
   * - lcchain configuration (bench, fault, DRC, LVS, extraction)
     - 3
     - 2.4 min
     - 0.5%
   * - the rest: set-up, layout, logic builds, unit tests, bias runs, processes under 15 s
     -
     - 6.9 min
     - 1.5%
   * - all of CI (`time`, user and system)
     -
     - 452.9 min
     - 100%

A top run took 46.1 to 54.2 min of CPU (cpu_min), with the eight runs sharing the eight cores.
The CI run of commit 71592be, with no other runs on the machine, took 76.4 min of wall time and
544.4 min of CPU, its top runs 57.5 to 64.5 min each (480.4 min together): the same runs vary by
about a fifth from one CI run to the next. `make run` in a fresh clone with an empty HOME took
53.5 min of wall time and 53.4 min of CPU, set-up and block runs included, with three other
whole-circuit runs on the machine. The budgets are 40 min a run, 60 min of wall time and 340 min
of CPU for CI, and 45 min for `make run` (pending top_cpu_time).

The benches added since then cost, in their `signoff sim` runs: the model bench 6.7 min of CPU at
tt (with the noise estimate, the sampler deck and the short stream, commit 14dc6b9) and 2.5 and
2.4 min at slow_cold and fast_hot (commit bf07384), the flow bench 5.2 min (commit 610c138), and
the logic bench 2 s; the flow bench took 5.1 min on the logic of commit 06e041e. The CI run of
commit b38ec32, with these benches and one other whole-circuit run on the machine for its first
45 min, took 71.9 min of wall time and 486.3 min of CPU, its top runs 50.3 to 54.7 min each and
its model bench 5.7 min at tt, with the same figures as the `signoff sim` runs above.


The CI run of commit f58b7ef, which adds the sampler's configuration, took 80.7 min of wall time
and 499 min of CPU (`time`, user and system). Its top runs took 42.9 to 46.2 min of CPU each, the
enkjit configuration's rows 66.0 min of wall time, the chain's configuration 11.7 min and the
sampler's 2.9 min (its rows 2.1 min, its fault 0.8 min; `signoff run signoff/sampler.toml` alone
took 14.3 min of CPU at commit 6938e74). The top runs took about 30% less CPU than in the CI run of
a17730d below.

The CI run of commit a17730d, which adds the chain's sweep of switch times to every block run and
the sweep rows of the chain's configuration, took 108.0 min of wall time and 676 min of CPU
(`time`, user and system), on a machine with no other runs after its first minute. Its phases, from
the run folders' times: set-up and the top bench 67 min (runs of 58.9 to 67.8 min of CPU each, a sweep of 2.0
to 3.4 min in each), the drift bench 26 min, whose five conditions then ran in series with a sweep
each, and the chain's configuration 19 min, whose sweeps take 3.5 min at a 20 ps step and twice that
where the flight is below 7.3 ns and the spacing halves, as at slow_cold, on sample 3 and in the
chain_slow_source fault.

In the CI run of commit b7a1bd3 in a clean clone (`.ci/run`, empty HOME, eight cores) the top runs
took 60.2 to 68.9 min of CPU each (cpu_min), the slowest, fast_hot, 78 min of wall time against the
bench's 90 min time-out, and the enkjit configuration failed on the off bench, whose ngspice run
passed its 30 min time-out among about thirty other simulations
(doc/failures/ci-tail-oversubscription.rst). The drift bench's block runs now run in turn, on the
one core that signoff gives the bench, and `make test` runs the whole-circuit configuration first,
then the chain's and the sampler's side by side. CI then waits for the slowest whole-circuit run,
for the longest of the enkjit configuration's other benches, which start as the whole-circuit runs
end, and for the chain's configuration.
The CI run of commit 522c14b, so scheduled, took 114 min of wall time and 736 min of CPU (`time`,
user and system); its top runs took 63.8 to 72.6 min of CPU each, fast_hot 73 min of wall time.

Design runs outside CI
----------------------

- Convergence of the gain with the integrator and the step, and the profile of a whole-circuit
  run: doc/design_runs.rst.
- The methods of the fast ring's jitter estimate, the streams and the health tests:
  doc/streams.rst.

The LC chain's own configuration (signoff/lcchain.toml, extracted chain, 2.5 uA lines from the
bench, same CI run) gives x of 4.69, 4.45 and 3.38 at tt, slow_cold and fast_hot, and L_f of
7.62 ns at tt. DRC and LVS pass in that run. The kit's KLayout deck that this DRC runs has no
implant enclosure rule; the unit test tests/test_layout.py holds every diffusion and tap of the
drawn chain 0.125 um inside its implant, or butted by the other implant (nsd.5a, psd.5a).

Notes on the figures:

- gain is the rms of the out period deviations over that of the clk period deviations on the same
  50 cycles, each taken from the mean of its own parity. The clk is 53 seeded periods of 50 ns
  with 20 ps rms Gaussian jitter (seed 20261222), followed by 20 history-probe periods of
  50 ns +- 0.5 ns (seed 20261223), after 25 plain periods for the wake-up.
- minority_bits shows that the sampler follows the ring, not how much entropy a bit holds.
- The chain's latency falls along a staircase of two stage delays against the switch time, so
  the gain depends on where in a stage the code puts ctrl (doc/failures/lcchain-slope-ripple.rst);
  x_local is the chain's slope at the code.
- ctrl_rms_ps is mostly the bridges' quantisation of ctrl at the 10 ps step (doc/design_runs.rst).
- active_ua is the mean supply current of the analog blocks over the measured cycles. Logic power
  from the routed netlist is listed under Timing logic.

Plots
-----

doc/plots.py (`make plots`) draws the first four from the top bench's runs of the CI run of commit
71592be and the model bench's typical run of commit bf07384.

.. image:: gain_dbug_tt.png

The gain run at tt, whole circuit with the extracted chain: the clk and out period deviations of
each measured cycle, each about its parity mean, and dbug as registered after each of them.

.. image:: latency_tt.png

The latency from clk to out against the ctrl rise after clk, each about its mean, on the measured
cycles at tt. The whole circuit's slope is that of the chain's latency staircase at the code; the
model's line is that of its two-point x. Their difference is the model_match miss.

.. image:: model_gain_x.png

The model's gain against x on the tt block runs (mu_bs scaled, 2,000 cycles a point), with silent
rings and with ring jitter, and the gain equation at a = 0 and at the mean measured a.

.. image:: window_codes.png

The tester procedure on the model for each corner and mismatch sample: the codes that read 2'b10
on every cycle of the gain run, and the code taken.

.. image:: lcchain_layout.png

The drawn LC chain: identical stage tiles in one orientation with a dummy at each end, the ctrl
and bias rails along the row, and the two line capacitors above and below (layout/lcchain.py).
