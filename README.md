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
switches off. Both are mirrored from the one beta-multiplier bias, so x is a device ratio.

```
                 +------+  nbias, pbias
 enable -------->| bias |---------+--------------+---------------+
                 +------+         |              |               |
                                  v              v               v
 clk --nand2--+---------------> LC chain ----> out ---------> sampler <---- fast ring
              |                   ^ ctrl         |               | raw
              v                   |              v               v
 +------------------------------------------------------------------+
 | timing generator (SystemVerilog on sky130_fd_sc_hd, d_cosim)     |
 | parity, even/odd counters on Johnson prescalers, ctrl, dbug,     |
 | reset synchroniser, warm-up count, bit and bit_valid registers   |
 +------------------------------------------------------------------+
   run_e | ^ tick_e    run_o | ^ tick_o        ^ cstart, cend, test_en
         v |                 v |               v bit, bit_valid, dbug[1:0]
   counter ring e       counter ring o
```

## Results

Figures at typical (tt, 1.8 V, 27 C). Every analog block is on its schematic with estimated wire
loads; no block is drawn yet, so no figure comes from an extracted layout. The full list over
corners is in the datasheet (doc/datasheet.rst).

RESULTS_TABLE

Rows that are not met or not built yet are listed in signoff/pending, with their reasons, and CI
prints that list.

## Commands

    make run      # whole circuit at typical: block runs, tester procedure, transistor run; prints the figures
    make test     # all of CI: unit tests, signoff lock, and signoff run on each configuration in signoff/

`make` builds the co-simulated logic from rtl/. The project needs `signoff`, its sign-off tool, on
the PATH, together with ngspice with the d_cosim code model and Icarus Verilog, Yosys with
read_slang, and the SKY130 PDK under PDK_ROOT. `signoff run` ends with its verdict. Only SIGNOFF PASS
is signed off; SIGNOFF OPEN means that all that failed stands on the pending list.

.ci/run installs Python packages into .venv (requirements.txt) and runs `make test`.

## Layout of the project

| path | contents |
| --- | --- |
| cells/ | the five analog blocks, one SPICE subcircuit each |
| top/enkjit_top.spice | the macro: blocks, kit cells at the edge of the logic, d_cosim instance |
| rtl/ | timing generator (enkjit_timing.sv, enkjit_count.sv) |
| model/ | real-number model around the same RTL |
| enkjit/ | measurement code, model driver, tester procedure, top bench, leakage |
| benches/ | signoff benches (top, off, bias, sampler) and block decks |
| signoff/ | the configuration, the locked limits and the pending list |
| doc/ | datasheet, design review, design failures |
| tests/ | pytest cases; inputs in tests/cases/ |
