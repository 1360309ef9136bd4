PYTHON ?= python3
OFF_CSTART = 27
RTL = rtl/enkjit_timing.sv rtl/enkjit_count.sv
CONFIGS = $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

.PHONY: all rtl run test unit signoff plots clean

all: rtl

rtl: build/rtl/enkjit_off.vvp build/rtl/enkjit_model.vvp

# the off bench's logic; any code serves, the rings only have to run before enable drops
build/rtl/enkjit_off.vvp: benches/top/enkjit_cosim.sv $(RTL)
	mkdir -p $(@D)
	iverilog -g2012 -o $@ -s enkjit_cosim -Penkjit_cosim.CSTART=$(OFF_CSTART) \
		-Penkjit_cosim.CEND=$$(($(OFF_CSTART) + 14)) $^

build/rtl/enkjit_model.vvp: model/enkjit_model.sv $(RTL)
	mkdir -p $(@D)
	iverilog -g2012 -o $@ -s enkjit_model $^

run: rtl
	signoff sim signoff/enkjit.toml top --corner tt --samples 0

unit:
	$(PYTHON) -m pytest -q tests

signoff: rtl
	@echo "pending:"; cat signoff/pending
	@status=0; for config in $(CONFIGS); do signoff run $$config || status=1; done; exit $$status

test: rtl unit signoff

# datasheet plots from the top bench's typical run; needs doc/requirements.txt
plots:
	$(PYTHON) doc/plots.py build/signoff/enkjit/spec/top/tt

clean:
	rm -rf build
