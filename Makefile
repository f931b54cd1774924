PYTHON ?= python3
CONFIGS := $(wildcard signoff/*.toml)
RUNS := $(filter-out %.limits.toml,$(CONFIGS))
BENCH ?= pattern
CORNER ?= tt
AT ?=
PDK_ROOT ?= /opt/pdk
MAGICRC := $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
BLOCKS := $(filter-out draw regenslicer,$(patsubst layout/%.tcl,%,$(wildcard layout/*.tcl)))
DRAWN := $(BLOCKS) regenslicer
JOBS ?= 2

.PHONY: all pattern requirements check test layout layout-png flow signoff sim cases long-average powerup crossings datasheet clean

all: pattern

# main job: the pattern at the typical corner, with its plot
pattern: requirements layout
	signoff sim signoff/regenslicer.toml pattern --corner tt --at amp=0.5 --at depth=0.3
	$(PYTHON) -m regenslicer.pulses bits --vdd 1.8 build/signoff/regenslicer.sim.pattern/spec/pattern/tt_amp_0.5_depth_0.3/pattern.dat
	$(PYTHON) -m regenslicer.plot build/signoff/regenslicer.sim.pattern/spec/pattern build/pattern_tt.png

# every check: the product code's tests, the drawn blocks, then the whole sign-off of each configuration
check: test layout flow signoff

requirements:
	$(PYTHON) -m pip install --quiet --disable-pip-version-check --root-user-action=ignore -r requirements.txt

test:
	$(PYTHON) -m pytest -q tests

# drawn blocks, each from its own script into build/layout
# magic exits 0 when a script fails, so the written cell is what is checked
layout:
	rm -rf build/layout
	mkdir -p build/layout
	@for block in $(DRAWN); do \
	    echo "magic layout/$$block.tcl"; \
	    magic -dnull -noconsole -rcfile $(MAGICRC) layout/$$block.tcl </dev/null >build/layout/$$block.log 2>&1; \
	    grep -h "Magic DRC errors" build/layout/$$block.log; \
	    test -s build/layout/$$block.mag || { tail -20 build/layout/$$block.log; exit 1; }; \
	done

# the load modulator's logic through the kit's stock OpenROAD flow into build/flow, with its routed
# netlist typed out on the kit's SPICE cells and compiled for Icarus
flow:
	sh flow/run.sh

# a plot of each drawn block for the documents
layout-png: layout
	@for block in $(DRAWN); do \
	    klayout -zz -rd gds=build/layout/$$block.gds -rd png=doc/$${block}_layout.png \
	        -rd lyp=$(PDK_ROOT)/sky130A/libs.tech/klayout/tech/sky130A.lyp -rd width=900 -rd height=800 \
	        -r layout/png.py || exit 1; \
	done

# every configuration is run whatever another one gives, and the target fails at the end if any failed
signoff: layout flow
	@failed=""; \
	for config in $(RUNS); do echo "signoff run $$config"; signoff run $$config || failed="$$failed $$config"; done; \
	if [ -n "$$failed" ]; then echo "signoff failed on:$$failed"; exit 1; fi

# one bench at one corner, as in: make sim BENCH=pattern CORNER=ss_cold AT="amp=0.5 depth=0.3"
sim: layout
	signoff sim signoff/regenslicer.toml $(BENCH) --corner $(CORNER) $(foreach value,$(AT),--at $(value))

cases:
	$(PYTHON) tests/cases/make_cases.py

# the preset of avg against 4 ms of carrier at fs_cold, 30 to 40 minutes on one core
long-average: layout
	signoff sim signoff/regenslicer.toml long_average --corner fs_cold --at amp=0.5 -j 1 --out build/long_average

# power-up with a 3 us notch every 100 us on the transistors and in the model at tt and ss_cold,
# about 12 minutes a corner on one core each
powerup: layout
	signoff sim signoff/regenslicer.toml powerup --corner tt,ss_cold --at amp=0.5 --at depth=0.3 -j 2 --out build/powerup
	signoff sim signoff/regenslicer.toml model --corner tt,ss_cold --at amp=0.5 --at depth=0.3 -j 2 --out build/powerup_model
	$(PYTHON) -m regenslicer.powerup model build/powerup_model/spec/model/tt_amp_0.5_depth_0.3/parameters.json
	$(PYTHON) -m regenslicer.powerup model build/powerup_model/spec/model/ss_cold_amp_0.5_depth_0.3/parameters.json

# shortest bench of each block at the crossings outside the lock, in a scratch clone
# JOBS=1 while another simulation is running, so that no more than two run at once
crossings:
	$(PYTHON) -m regenslicer.crossings --jobs $(JOBS)

# datasheet tables and plots from the last whole run, named as RUN_NAME, as in:
# make datasheet RUN=/tmp/clone/build/signoff/regenslicer RUN_NAME="CI run of commit abc1234"
RUN ?= build/signoff/regenslicer
RUN_NAME ?= run in $(RUN)
datasheet:
	$(PYTHON) -m regenslicer.datasheet $(RUN) --name "$(RUN_NAME)"

clean:
	rm -rf build spec
