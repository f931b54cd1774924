PYTHON ?= python3
CONFIGS := $(wildcard signoff/*.toml)
RUNS := $(filter-out %.limits.toml,$(CONFIGS))
BENCH ?= pattern
CORNER ?= tt
AT ?=

.PHONY: all pattern check test signoff sim cases clean

all: pattern

# main job: the pattern at the typical corner, with its plot
pattern:
	signoff sim signoff/regenslicer.toml pattern --corner tt --at amp=0.5 --at depth=0.3
	$(PYTHON) -m regenslicer.pulses bits --vdd 1.8 build/signoff/regenslicer.sim.pattern/spec/pattern/tt_amp_0.5_depth_0.3/pattern.dat
	$(PYTHON) -m regenslicer.plot build/signoff/regenslicer.sim.pattern/spec/pattern doc/pattern_tt.png

# every check: the product code's tests, then the whole sign-off of each configuration
check: test signoff

test:
	$(PYTHON) -m pytest -q tests

signoff:
	@for config in $(RUNS); do echo "signoff run $$config"; signoff run $$config || exit 1; done

# one bench at one corner, as in: make sim BENCH=pattern CORNER=ss_cold AT="amp=0.5 depth=0.3"
sim:
	signoff sim signoff/regenslicer.toml $(BENCH) --corner $(CORNER) $(foreach value,$(AT),--at $(value))

cases:
	$(PYTHON) tests/cases/make_cases.py

clean:
	rm -rf build spec
