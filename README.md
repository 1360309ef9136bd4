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
in ticks of its two counter rings at every wake-up and counts ctrl from that measured period, so a
code set at test holds over supply and temperature. The counter rings are starved like the chain,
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

Figures at typical (tt, 1.8 V, 27 C) and at fast_hot come from the integration runs of the top
bench: `signoff sim` of the top bench at each corner on a scratch configuration, over the blocks of
this revision before its last two changes (the warm-up was five clk periods, now eight, and the
bench's own simulations ran without ngspice's hsa compatibility mode, which signoff's decks use and
which the bench now uses too). "extracted" means the LC chain's extracted netlist with the other
blocks on their schematics, and the timing logic co-simulated in Icarus through d_cosim. The full
list is in the datasheet (doc/datasheet.rst). The CI run of the final commit had not finished when
these figures were written, so none of them is from CI.

| figure | tt | fast_hot | limit | source |
| --- | --- | --- | --- | --- |
| jitter gain (top.gain) | 6.04 | 6.36 | at least 3.0, extracted; stretch 5 at tt | extracted, bench top |
| dbug misses in the gain run | 0 | 0 | 0 | extracted, bench top |
| minority bits among valid bits | 24 of 50 | 17 of 50 | at least 10 | extracted, bench top |
| wake-up, enable to first bit_valid | 0.98 us | 1.23 us | at most 1.5 us | extracted, bench top |
| active current, analog blocks | 126.9 uA | 202.8 uA | at most 220 uA at tt | extracted, bench top |
| ctrl_rms_ps | 2.7 | 2.7 | at most 4 (project) | extracted, bench top |
| ctrl_history (standard error) | 0.0055 (0.0045) | 0.0076 (0.0015) | at most 0.05 (project) | extracted, bench top |
| fall after exit, before entry | 12.3 ns, 20.2 ns | 11.2 ns, 16.0 ns | 2 ns and 5 ns (project) | extracted, bench top |
| model gain, silent | 6.50 (7.6% high) | 6.02 | within 15% at tt | model on block runs |
| window, code (cstart, cend) | 3 codes, 2, 18 | 4 codes, 2, 18 | at least 3 codes (project) | model on block runs |
| code drift, tt process | 0 cycles missed at 1.62 V, 1.98 V, -20 C, 85 C | | 0 (project) | model on block runs, drift bench |
| LC chain x, L_f | 4.69, 7.62 ns | 3.38 | x at least 3.0 (project) | extracted, lcchain bench |

At slow_cold the two ring counts of the period measurement agreed only about 2.0 us after enable,
so the gain run's first cycles had no ctrl and the top bench stopped without figures there. The
cause is in the counter ring's sampled source gates, which settle slowly while both rings run for
the measurement. The chain's latency against the switch time also falls along a staircase of two
stage delays, so the gain depends on where in a stage the code puts ctrl. Both stand on the
pending list (signoff/pending), which CI prints, with every row that is not met or not built.

## Commands

    make run       # whole circuit at typical: block runs, tester procedure, transistor run; prints the figures
    make test      # all of CI: unit tests, signoff lock, and signoff run on each configuration in signoff/
    make converge  # the typical whole circuit again with trapezoidal integration and with a 5 ps step
    make crossings # each block's shortest bench at the crossings of the ranges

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
| enkjit/ | measurement code, block runs, model driver, tester procedure, top and drift benches, leakage |
| benches/ | signoff benches, the whole-circuit deck (benches/top/whole.sp) and block decks |
| signoff/ | the configurations (enkjit, lcchain), the locked limits and the pending list |
| doc/ | datasheet, design review, design failures |
| tests/ | pytest cases; inputs in tests/cases/, planted faults in tests/faults/ |
