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

Figures at typical (tt, 1.8 V, 27 C). Every analog block is on its schematic with estimated wire
loads; no block is drawn yet, so no figure comes from an extracted layout. The full list over
corners is in the datasheet (doc/datasheet.rst).

Source of every figure: `signoff run signoff/enkjit.toml` in .ci/run, commit a96102a, on a clean clone. "schematic" means the five analog blocks on
their schematics in ngspice, with the timing logic co-simulated in Icarus through d_cosim.

| figure | tt | limit | source |
| --- | --- | --- | --- |
| jitter gain (top.gain) | 5.19 | at least 3.0, extracted | schematic, bench top |
| dbug misses in the gain run | 0 cycles | 0 | schematic, bench top |
| minority bits among valid bits | 20 of 50 | at least 10 | schematic, bench top |
| wake-up, enable to first bit_valid | 0.73 us | at most 1.5 us | schematic, bench top |
| active current, analog blocks | 141.5 uA | at most 220 uA | schematic, bench top |
| power-down current, clk running | 4.5 nA (4.1 transistors, 0.40 logic leakage from Liberty) | at most 100 nA | schematic and Liberty, bench off |
| bias start-up | 235 ns | at most 500 ns | schematic, bench bias |
| sampler dead zone | 5 ps (one step) | under 20 ps (project's row) | schematic, bench sampler |
| model gain | 7.02 (35% from the transistors) | within 15% | model on block runs, bench top |
| tester code (cstart, cend) | 28, 42, window of 3 codes | | model on block runs, bench top |
| CPU time of the top bench | 17.8 min | 30 min aim, 60 min allowed | bench top |

At slow_cold and fast_hot the gain reads 10.2 and 10.4, dbug reads 2'b10 on every cycle, and the
wake-up is 0.73 us. Over five mismatch samples at tt the gain runs from 1.05 to 8.0, and one sample
misses the window on 25 cycles. The transistor gain carries a timing noise on ctrl (ctrl_rms_ps,
8.6 ps at tt and 34 ps at fast_hot) that the silent model does not. It accounts for the high gain at
fast_hot but not for the one at slow_cold, and the model match is not met.

Rows that are not met or not built yet are listed in signoff/pending, with their reasons, and CI
prints that list.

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
