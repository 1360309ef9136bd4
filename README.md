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
mismatch between the rings. The counter rings are starved like the chain, so their period follows
the chain's latency. ctrl falls at tick cend of the other ring, or 3 ticks before that ring's
measured period ends if that comes first, so it always falls before the next edge. dbug reads the
chain's own switch-gate node as the edge enters the first stage and as it leaves the last.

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
 | period measurement, parity, even/odd counters on ticks divided   |
 | by four, ctrl, dbug, reset synchroniser, warm-up, bit            |
 +------------------------------------------------------------------+
   run_e | ^ tick_e    run_o | ^ tick_o        ^ cstart, cend, test_en
         v |                 v |               v bit, bit_valid, dbug[1:0]
   counter ring e       counter ring o
```

The LC chain is drawn (layout/lcchain.py, a klayout.db script) and every whole-circuit run
simulates its extracted netlist. signoff's DRC runs the kit's KLayout deck, which has no rule for
the implants' enclosure of diffusion and tap (nsd.5a, psd.5a); tests/test_layout.py holds the drawn
chain to those two, and runs with the unit tests. The other four blocks are on their schematics
with estimated wire loads.

![LC chain layout](doc/lcchain_layout.png)

## Results

The table is a summary of the datasheet (doc/datasheet.rst), which lists every figure with its
source and run, the mismatch samples, the crossings and the design runs. The transistor and model
figures of the top, drift and chain benches are from the CI run of commit f58b7ef in a clean clone
(`.ci/run`, empty HOME, eight cores); the off bench, the model bench, the logic and flow benches
and the streams are from the `signoff sim` runs that the datasheet names. "extracted" means the LC chain's
extracted netlist with the other blocks on their schematics and the timing logic co-simulated in
Icarus through d_cosim, and "routed logic" the timing logic through the stock OpenROAD flow on
sky130hd with its extracted wiring. Every row that is not met or not built stands on the pending
list (signoff/pending), which CI prints.

| figure | tt | slow_cold | fast_hot | limit | source |
| --- | --- | --- | --- | --- | --- |
| jitter gain | 5.03 | 6.68 | 6.81 | at least 3.0; stretch 5 at tt | extracted |
| gain over five mismatch samples at tt | 3.15 to 10.78 | | | at least 3.0 | extracted |
| dbug misses in the gain run | 0 | 0 | 0 | 0 | extracted |
| minority bits among 50 valid bits | 19 | 19 | 21 | at least 10 | extracted |
| wake-up, enable to first bit_valid | 0.975 us | 0.975 us | 0.975 us | at most 1.5 us | extracted |
| active current, analog blocks | 126.4 uA | 80.7 uA | 202.5 uA | at most 220 uA at tt | extracted |
| logic power, rings running 55% of the time | 542.4 uW | | | none (stretch row) | routed logic |
| power-down current | 9.56 nA | | | at most 100 nA at tt | schematic |
| model gain, silent, x from the chain's sweep | 6.25 (24.2% off) | 5.73 | 5.53 | within 15% at tt (unmet) | model |
| model gain against the gain equation, worst of a = 0 and ring jitter | 0.64% | 0.16% | 0.44% | within 5% | model |
| Markov min-entropy per bit, 10^5 bits (same sampling with no jitter) | 0.304 (0.274) | 0.847 (0.848) | 0.289 (0.138) | none (reported) | model |
| logic bench errors, unknown outputs after reset | 0, 0 | | | 0, 0 | logic simulation |
| setup slack, slow and fast library, ticks at 1.23 ns | +0.036 ns, +0.904 ns | | | at least 0 | routed logic |
| hold slack; route violations | 0.122 ns; 0 | | | at least 0; 0 | routed logic |
| window, code (cstart) | 3 codes, 2 | 4 codes, 2 | 3 codes, 2 | at least 3 codes (project) | model |
| code drift, 1.62 V, 1.98 V, -20 C, 85 C | 0 cycles missed | 0 | 0 | 0 (project) | model |
| sampler decisions against a steady input, wrong, 300 mismatch samplers at each corner | 0 | 0 | 0 | 0 (project) | schematic |
| LC chain x, least squares over 0.15 to 0.85 of the flight (lcchain configuration) | 4.82 | 4.43 | 4.31 | at least 3.0 (project) | extracted |
| LC chain linearity, largest 100 ps span off the mean slope | 89.9% | 55.4% | 104.1% | at most 15% (project, unmet) | extracted |

## Commands

    make run       # whole circuit at typical: block runs, tester procedure, transistor run; prints the figures
    make test      # all of CI: unit tests, signoff lock, and signoff run on each configuration in signoff/
    make logic     # the timing logic's self-checking bench and reset test in Icarus (benches/logic/), per case
    make converge  # after make run: the typical whole circuit with the other integrator and at half
                   # the step, each compared cycle by cycle with make run's (doc/design_runs.rst)
    make drift     # the whole circuit at 1.98 V with the code found at 1.8 V and 27 C (datasheet, Code drift)
    make crossings # the blocks at the crossings of the ranges, and the whole circuit at the slowest
                   # (datasheet, Crossings of the ranges)
    make sampler-mismatch
                   # the sampler's decisions on 15 mismatch samples of 20 samplers at each corner
                   # (datasheet, Sampler)
    make noise     # the fast ring's own jitter at each corner, an estimate from .noise (doc/streams.rst)
    make streams   # 10^5 bits from the model at each corner with the health tests (doc/streams.rst)
    make plots     # after make signoff: the datasheet's plots from the top and model benches' runs

The two commands `make run` and `make test` are all the set-up: they make .venv from
requirements.txt (numpy, scipy, pytest and klayout, the packages that the project imports) with a Python of
3.12 or newer (PYTHON_BASE, /usr/bin/python3 by default), build the co-simulated logic from rtl/ and
draw the LC chain into build/layout/. The project needs `signoff`, its sign-off tool, on the PATH,
together with ngspice with the d_cosim code model, Icarus Verilog, Yosys with read_slang, OpenSTA,
the OpenROAD flow scripts under FLOW_HOME and the SKY130 PDK under PDK_ROOT. `signoff run` ends with
its verdict. Only SIGNOFF PASS is signed off; SIGNOFF OPEN means that all that failed stands on the
pending list. `make run` ends with a make error while any row at tt is missed, after it has printed
the figures.

.ci/run installs the Debian packages that the build needs and runs `make test`. The datasheet plots
need matplotlib (doc/requirements.txt).

## Layout of the project

| path | contents |
| --- | --- |
| cells/ | the five analog blocks, one SPICE subcircuit each |
| layout/ | klayout.db script of the LC chain |
| top/enkjit_top.spice | the macro: blocks, kit cells at the edge of the logic, d_cosim instance |
| rtl/ | timing generator (enkjit_timing.sv, enkjit_count.sv) |
| flow/ | the timing generator's OpenROAD flow: configuration, constraints, post-tree step and the per-corner reports |
| model/ | real-number model around the same RTL |
| enkjit/ | measurement code, block runs, model driver, tester procedure, top, drift, model (modelbench, with the gain equation in equation) and logic benches, leakage, flow bench, comparison of whole-circuit runs (converge), tester window at other widths (window), health tests (health), the fast ring's jitter from .noise (noise), bit streams from the model (stream) |
| benches/ | signoff benches, the whole-circuit deck (benches/top/whole.sp) and block decks |
| signoff/ | the configurations (enkjit, lcchain, sampler), the locked limits and the pending list |
| doc/ | datasheet, design review, design failures, design runs outside CI (convergence, code drift, crossings, bit streams) |
| tests/ | pytest cases; inputs in tests/cases/, planted faults in tests/faults/ |
