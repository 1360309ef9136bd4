PYTHON_BASE ?= /usr/bin/python3
VENV = .venv
PYTHON = $(VENV)/bin/python
export PATH := $(CURDIR)/$(VENV)/bin:$(PATH)

OFF_CSTART = 3
OFF_WIDTH = 16
RTL = rtl/enkjit_timing.sv rtl/enkjit_count.sv
LOGIC_SURROUNDINGS = benches/logic/enkjit_surround.sv model/enkjit_chain.sv
CONFIGS = $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
WHOLE = signoff/enkjit.toml
OTHERS = $(filter-out $(WHOLE),$(CONFIGS))
LAYOUT = build/layout/enkjit_lcchain.gds
# the top bench's typical run folder, as make run and CI leave it
TYPICAL = build/signoff/enkjit/spec/top/tt

.PHONY: all rtl layout run logic test unit signoff plots converge crossings drift noise streams sampler-mismatch clean

all: rtl layout

# numpy 2.5 needs Python 3.12 or newer
$(VENV)/done: requirements.txt
	$(PYTHON_BASE) -c 'import sys; sys.exit(sys.version_info < (3, 12))' || \
		{ echo "$(PYTHON_BASE) is older than 3.12; set PYTHON_BASE"; exit 1; }
	$(PYTHON_BASE) -m venv $(VENV)
	$(VENV)/bin/pip install -q -r requirements.txt
	touch $@

rtl: build/rtl/enkjit_off.vvp build/rtl/enkjit_model.vvp build/rtl/enkjit_logic_tb.vvp build/rtl/enkjit_reset_tb.vvp

# the off bench's logic; any code serves, the rings only have to run before enable drops
build/rtl/enkjit_off.vvp: benches/top/enkjit_cosim.sv $(RTL)
	mkdir -p $(@D)
	iverilog -g2012 -o $@ -s enkjit_cosim -Penkjit_cosim.CSTART=$(OFF_CSTART) \
		-Penkjit_cosim.CEND=$$(($(OFF_CSTART) + $(OFF_WIDTH))) $^

build/rtl/enkjit_model.vvp: model/enkjit_model.sv model/enkjit_chain.sv $(RTL)
	mkdir -p $(@D)
	iverilog -g2012 -o $@ -s enkjit_model $^

# the logic's own benches (benches/logic/), built here so that make rtl finds a bench that no
# longer compiles; the logic bench of signoff builds and runs its own (enkjit/logic.py)
build/rtl/enkjit_logic_tb.vvp build/rtl/enkjit_reset_tb.vvp: build/rtl/%.vvp: $(LOGIC_SURROUNDINGS) benches/logic/%.sv $(RTL)
	mkdir -p $(@D)
	iverilog -g2012 -o $@ -s $* $^

layout: $(LAYOUT)

$(LAYOUT): $(VENV)/done $(wildcard layout/*.py)
	mkdir -p $(@D)
	$(PYTHON) layout/lcchain.py $@

run: $(VENV)/done rtl layout
	signoff sim signoff/enkjit.toml top --corner tt --samples 0 --out build/signoff/enkjit

# the timing logic's self-checking bench and reset test, with every case's counts
logic: $(VENV)/done
	signoff sim signoff/enkjit.toml logic --corner tt --out build/signoff/logic
	@cat build/signoff/logic/spec/logic/*/logic_tb.log | grep "logic_tb: case .*: cycles\|logic_tb: cases\|error at" || true

unit: $(VENV)/done
	$(PYTHON) -m pytest -q tests

# the whole-circuit configuration first, on every core; then the others side by side, each log
# printed whole in turn
signoff: $(VENV)/done rtl layout
	@echo "pending:"; cat signoff/pending
	signoff lock
	@status=0; signoff run $(WHOLE) || status=1; \
	mkdir -p build/logs; pids=""; \
	for config in $(OTHERS); do \
		signoff run $$config > build/logs/$$(basename $$config .toml).log 2>&1 & pids="$$pids$$! "; \
	done; \
	for config in $(OTHERS); do \
		pid=$${pids%% *}; pids=$${pids#* }; \
		wait $$pid || status=1; cat build/logs/$$(basename $$config .toml).log; \
	done; exit $$status

test: unit signoff

# the gain again with the other integrator and at half the maximum step, typical corner, each
# compared cycle by cycle with the run of make run (TYPICAL)
converge: $(VENV)/done rtl layout
	@test -f $(TYPICAL)/whole/whole.txt || { echo "no typical whole-circuit run in $(TYPICAL): make run first"; exit 1; }
	signoff sim benches/design.toml top_trap --corner tt --samples 0 --out build/signoff/converge_trap
	signoff sim benches/design.toml top_half_step --corner tt --samples 0 --out build/signoff/converge_half_step
	$(PYTHON) -m enkjit.converge $(TYPICAL) build/signoff/converge_trap/spec/top_trap/tt \
		build/signoff/converge_half_step/spec/top_half_step/tt

# the whole circuit at 1.98 V with the code found at 1.8 V and 27 C, the worst code-drift condition
drift: $(VENV)/done rtl layout
	signoff sim benches/design.toml top_drift --corner tt --at vdd=1.98 --samples 0 --out build/signoff/drift_whole

# each block's shortest bench at the crossings of the ranges, and the whole circuit at the slowest
crossings: $(VENV)/done rtl layout
	signoff sim benches/crossings.toml bias --out build/signoff/crossings_bias
	signoff sim benches/crossings.toml sampler sampler_decisions --out build/signoff/crossings_sampler
	signoff sim benches/crossings.toml blocks --out build/signoff/crossings_blocks
	signoff sim benches/crossings.toml top --corner ff_hot_high_rc --out build/signoff/crossings_top

# the sampler's decisions on 15 mismatch samples of 20 samplers at each corner (datasheet, Sampler)
sampler-mismatch: $(VENV)/done
	signoff sim signoff/sampler.toml sampler_decisions --corner tt,slow_cold,fast_hot --samples 15 \
		--out build/signoff/sampler_mismatch

# the fast ring's own jitter at each corner, an estimate from .noise (doc/streams.rst)
noise: $(VENV)/done
	for corner in tt slow_cold fast_hot; do \
		signoff sim benches/design.toml fastring_noise --corner $$corner --out build/signoff/noise_$$corner || exit 1; \
	done

# 10^5 bits from the model at each corner, each on its own block runs and tester code (doc/streams.rst)
streams: $(VENV)/done rtl layout
	@status=0; for corner in tt slow_cold fast_hot; do \
		signoff sim benches/design.toml streams --corner $$corner --out build/signoff/streams_$$corner || status=1; \
	done; exit $$status

# datasheet plots from the top bench's runs and the model bench's typical run, as make signoff
# leaves them; needs doc/requirements.txt
plots:
	PYTHONPATH=. $(PYTHON) doc/plots.py build/signoff/enkjit/spec/top build/signoff/enkjit/spec/model/tt

clean:
	rm -rf build
