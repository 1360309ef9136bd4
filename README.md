# enkjit

enkjit is an entropy-source macro on SKY130 for the security SoC of a wearable patch. A seven-stage
current-starved ring is sampled by a StrongARM latch, and the latch is clocked by the SoC's 20 MHz
clock after it has passed a jitter amplifier. The amplifier is a chain of latency-controllable (LC)
buffers. A timing generator, started by every rising edge of clk, switches the chain from fast to
slow mode while the next edge is inside it, so an edge that enters early leaves earlier still and
the clock's period jitter grows by the gain G. With x the ratio of slow to fast stage delay and a
silent ctrl, G^2 = 2x^2 - 2x + 1 (Amaki et al., *Jitter Amplifier for Oscillator-Based True Random
Number Generator*, Sect. 2.2).

Every chain stage is a starved inverter with an always-on slow source and a fast source that ctrl
switches off, so x is a device ratio. The bias cell hands each starved block its own pair of line
currents, and each block mirrors them in its own diodes with a kit capacitor on each gate line, so
no block's switching reaches another block's sources. The timing generator measures the clk period
in ticks of each of its two counter rings at every wake-up and counts ctrl on each ring from that
ring's own measured period, so a code set at test holds over supply and temperature and over the
mismatch between the rings. The counter rings are starved like the chain,
so their period follows the chain's latency. dbug reads the chain's own switch-gate node as the
edge enters the first stage and as it leaves the last.

```
                 +------+  line currents, a local diode pair in each block
 enable -------->| bias |---------+--------------+---------------+
                 +------+         |              |               |
                                  v              v               v
 clk --nand2--+---------------> LC chain ----> out ---------> sampler <---- fast ring
              |            ctrl ^  | enter, mode  |               | raw
              v                 |  v             v               v
 +------------------------------------------------------------------+
 | timing generator (SystemVerilog on sky130_fd_sc_hd, d_cosim)     |
 | period measurement, parity, even/odd counters on Johnson         |
 | prescalers, ctrl, dbug, reset synchroniser, warm-up, bit         |
 +------------------------------------------------------------------+
   run_e | ^ tick_e    run_o | ^ tick_o        ^ cstart, cend, test_en
         v |                 v |               v bit, bit_valid, dbug[1:0]
   counter ring e       counter ring o
```

The LC chain is drawn (layout/lcchain.py, a klayout.db script) and every whole-circuit run
simulates its extracted netlist. The other four blocks are on their schematics with estimated wire
loads.

![LC chain layout](doc/lcchain_layout.png)

## Results

Every figure below is from the CI run of commit 2a7d741: `.ci/run` in a clean clone with an empty
HOME, 105 min of wall time on eight cores (exit 0; enkjit SIGNOFF OPEN, lcchain SIGNOFF PASS). "extracted" means the LC chain's extracted netlist with the
other blocks on their schematics, and the timing logic co-simulated in Icarus through d_cosim. The
full list, with the mismatch samples, is in the datasheet (doc/datasheet.rst).

| figure | tt | slow_cold | fast_hot | limit | source |
| --- | --- | --- | --- | --- | --- |
| jitter gain (top.gain) | 4.98 | 6.44 | 7.01 | at least 3.0; stretch 5 at tt | extracted, bench top |
| gain over five mismatch samples at tt | 3.32 to 10.55 | | | at least 3.0 | extracted, bench top |
| dbug misses in the gain run | 0 | 0 | 0 | 0 | extracted, bench top |
| minority bits among valid bits | 21 of 50 | 23 of 50 | 25 of 50 | at least 10 | extracted, bench top |
| wake-up, enable to first bit_valid | 1.13 us | 1.13 us | 1.13 us | at most 1.5 us | extracted, bench top |
| active current, analog blocks | 126.1 uA | 80.5 uA | 202.1 uA | at most 220 uA at tt | extracted, bench top |
| logic power | not measured | | | stretch row, with the flow bench | |
| power-down current | 7.6 nA | | | at most 100 nA at tt | schematic, bench off |
| ctrl_rms_ps | 2.87 | 2.76 | 2.89 | at most 4 (project) | extracted, bench top |
| ctrl_history | 0.0041 | 0.0104 | 0.0070 | at most 0.05 (project) | extracted, bench top |
| fall after exit, before entry | 12.7 ns, 20.1 ns | 13.0 ns, 13.5 ns | 15.9 ns, 16.5 ns | 2 ns and 5 ns (project) | extracted, bench top |
| model gain, silent, two-point x | 6.50 (30.5% high) | 5.83 | 6.02 | within 15% at tt (unmet) | model on block runs |
| window, code (cstart, cend) | 3 codes, 2, 18 | 4 codes, 2, 18 | 3 codes, 2, 18 | at least 3 codes (project) | model on block runs |
| code drift, 1.62 V, 1.98 V, -20 C, 85 C | 0 cycles missed | 0 | 0 | 0 (project) | model on block runs, bench drift |
| LC chain x (lcchain configuration) | 4.69 | 4.45 | 3.38 | at least 3.0 (project) | extracted, lcchain bench |

Over the five mismatch samples at tt the two counter rings differ in period by several percent.
When both parity paths counted one shared N (the CI run of db63a9d), one parity's ctrl came up to
5.3 ns after the other's, three samples read gains of 2.29 to 2.58 and sample 4 missed dbug on 25
cycles. Each path now counts on its own ring's measured period, and the CI run of 2a7d741 read parity skews of -0.90 to 0.70 ns, gains of 3.32 to 10.55 and
no dbug miss (doc/failures/top-ring-mismatch-skew.rst). The gain's spread, and the typical gain of
4.98 where the two-point x predicts 6.50, come from the chain's latency, which falls along a
staircase of stage delays against the switch time: the fit of each cycle's out period on its own
and the previous clk period gives the local slope at the code. Every row that is not met or not
built stands on the pending list (signoff/pending), which CI prints.

Outside CI, in design runs at tt on the extracted chain (doc/design_runs.rst; top_trap at commit
5e0d2c9, top_step5 and top_drift at commit a590b7c): the typical gain moves by +2.3% with
trapezoidal integration and by +0.3% with a 5 ps step, and the whole circuit at 1.98 V with the code
found at 1.8 V and 27 C reads no dbug miss and a gain of 7.60. At the crossing ff, 1.98 V, 85 C,
high R and C, the tester's window on the model, with block runs of make crossings at commit a590b7c
(extracted chain, other blocks on their schematics), is one code (doc/crossings.rst; pending
crossing_window).

## Commands

    make run       # whole circuit at typical: block runs, tester procedure, transistor run; prints the figures
    make test      # all of CI: unit tests, signoff lock, and signoff run on each configuration in signoff/
    make converge  # after make run: the typical whole circuit again with trapezoidal integration and
                   # with a 5 ps step, each compared cycle by cycle with make run's (doc/design_runs.rst)
    make drift     # the whole circuit at 1.98 V with the code found at 1.8 V and 27 C (doc/design_runs.rst)
    make crossings # each block's shortest bench at the crossings of the ranges (doc/crossings.rst)

The two commands `make run` and `make test` are all the set-up: they make .venv from
requirements.txt (numpy, pytest and klayout, the packages that the project imports) with a Python of
3.12 or newer (PYTHON_BASE, /usr/bin/python3 by default), build the co-simulated logic from rtl/ and
draw the LC chain into build/layout/. The project needs `signoff`, its sign-off tool, on the PATH,
together with ngspice with the d_cosim code model, Icarus Verilog, Yosys with read_slang, and the
SKY130 PDK under PDK_ROOT. `signoff run` ends with its verdict. Only SIGNOFF PASS is signed off;
SIGNOFF OPEN means that all that failed stands on the pending list. `make run` ends with a make
error while any row at tt is missed, after it has printed the figures.

.ci/run installs the Debian packages that the build needs and runs `make test`. The datasheet plots
need matplotlib (doc/requirements.txt).

## Layout of the project

| path | contents |
| --- | --- |
| cells/ | the five analog blocks, one SPICE subcircuit each |
| layout/ | klayout.db script of the LC chain |
| top/enkjit_top.spice | the macro: blocks, kit cells at the edge of the logic, d_cosim instance |
| rtl/ | timing generator (enkjit_timing.sv, enkjit_count.sv) |
| model/ | real-number model around the same RTL |
| enkjit/ | measurement code, block runs, model driver, tester procedure, top and drift benches, leakage, comparison of whole-circuit runs (converge), tester window at other widths (window) |
| benches/ | signoff benches, the whole-circuit deck (benches/top/whole.sp) and block decks |
| signoff/ | the configurations (enkjit, lcchain), the locked limits and the pending list |
| doc/ | datasheet, design review, design failures, design runs outside CI (convergence, code drift, crossings) |
| tests/ | pytest cases; inputs in tests/cases/, planted faults in tests/faults/ |
