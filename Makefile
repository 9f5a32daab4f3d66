# Amelok build, tests and benches. Run from the project root.
SHELL := /bin/bash
.DELETE_ON_ERROR:

export PDK_ROOT ?= /opt/pdk
export PDK := ihp-sg13g2
CONFIG := signoff/amelok.toml
CORNER ?= tt

.PHONY: all test tables loop loop-full model range behav signoff pending setup clean

all: build/bin/amelok-meas build/bin/amelok-model build/rtl/mash_cosim.vvp build/rtl/mash_cosim_loaded.vvp \
  build/rtl/mash_state.vvp build/rtl/divider_model.vvp build/rtl/icp_for_band.vvp

include meas/meas.mk
include rtl/rtl.mk
include model/model.mk
include model/jitter.mk
include layout/layout.mk
include flow/flow.mk
include doc/doc.mk

test: meas-test rtl-test mutation-test model-test jitter-test tank-drift-test characterise-test layout-test swing-test range-test loop-test flow-test results-test ci-test mismatch-test

# The loop benches take the pump code for a band from the logic's own table
build/rtl/icp_for_band.vvp: benches/icp_for_band.sv rtl/icp_table.sv
	@mkdir -p $(@D)
	iverilog -g2012 -o $@ benches/icp_for_band.sv rtl/icp_table.sv

# The loop decks' MASH, started inside its cycle from the state that the state program prints
build/rtl/mash_cosim_loaded.vvp: benches/mash/mash_cosim_loaded.sv benches/mash/mash_loaded.sv rtl/mash.sv
	@mkdir -p $(@D)
	iverilog -g2012 -o $@ $^

build/rtl/mash_state.vvp: benches/mash/mash_state.sv rtl/mash.sv
	@mkdir -p $(@D)
	iverilog -g2012 -o $@ $^

# Planted logic bugs (tests/mutations), each applied to a copy of the tree in a temporary folder, must fail
# both the Icarus test and the logic bench
.PHONY: mutation-test
mutation-test:
	bash tests/mutations/run.sh

# The characterisation's own measurement steps on known inputs
.PHONY: characterise-test
characterise-test: build/bin/amelok-meas
	bash benches/model/test.sh

# CI's reading of each bench run's CPU minutes from a recorded sign-off, and the simulation slots
.PHONY: ci-test
ci-test:
	python3 tests/ci/test_bench_cpu.py
	python3 tests/ci/test_slots.py

# The preset scripts' tank drift measurement against known phase lists
.PHONY: tank-drift-test
tank-drift-test: build/bin/amelok-meas
	bash -c 'set -euo pipefail; source benches/presets.sh; test_tank_drift'

# The swing bench's swing and headroom measurement against a known signal and broken inputs
.PHONY: swing-test
swing-test:
	bash benches/swing.sh test

# The range bench's band counts and end search against known answers and broken inputs
.PHONY: range-test
range-test:
	bash benches/range.sh test

# The loop preset's tank code from set verdicts, the start placement and the loaded MASH on
# known answers, and broken inputs
.PHONY: loop-test
loop-test:
	bash benches/loop.sh test

SIMDIR := build/signoff/amelok.sim

# Closed loop at one corner (the main job), with the lock-transient plot and at tt the step runs' plot
loop: all setup layout
	signoff sim $(CONFIG) loop --corner $(CORNER)
	build/venv/bin/python doc/plots.py lock $(SIMDIR).loop/spec/loop/$(CORNER) \
	  "loop bench, settling run at $(CORNER) (behavioural oscillator and divider, transistor PFD, pump and filter)"
	if [ "$(CORNER)" = tt ]; then build/venv/bin/python doc/plots.py steps $(SIMDIR).loop/spec/loop/tt \
	  "loop bench at tt on commit $$(git rev-parse --short HEAD): whole transistor step runs from the pinned state"; fi

# The whole transistor loop for 1.5 us: over an hour of CPU at tt, so never in CI
loop-full: all setup layout
	signoff sim $(CONFIG) loop_full --corner $(CORNER)
	build/venv/bin/python doc/plots.py lock $(SIMDIR).loop_full/spec/loop_full/$(CORNER) \
	  "loop_full bench at $(CORNER) (every block as transistors, the combiner core extracted)" --out doc/lock_transient_transistors.png

# The model bench: characterisation at three temperatures, then the model's rows; at tt
# it also writes the phase noise by source
model: all setup layout
	signoff sim $(CONFIG) model --corner $(CORNER)
	if [ "$(CORNER)" = tt ]; then build/venv/bin/python doc/plots.py noise $(SIMDIR).model/spec/model/tt/phase_noise.txt \
	  "model bench at tt, random sources only (the combiner core extracted)"; fi

range: all setup layout
	signoff sim $(CONFIG) range --corner $(CORNER)
	build/venv/bin/python doc/plots.py tuning $(SIMDIR).range/spec/range/$(CORNER) \
	  "range bench at $(CORNER), every band at the window's ends (the combiner core extracted)"

# Behavioural loop around the transistor pump and filter; never a sign-off bench
behav: all
	bash benches/behav/run.sh

signoff: all layout
	signoff run $(CONFIG)

pending:
	@cat signoff/pending

# The plots need matplotlib, installed into build/venv
setup: build/venv/bin/python

build/venv/bin/python:
	python3 -m venv build/venv
	build/venv/bin/pip install --quiet matplotlib

clean:
	rm -rf build spec

# The pump's up/down mismatch (cp bench) and the reference spur (pump bench) under fixed-seed
# mismatch samples at the slow corner, for the datasheet. A recorded target, never run by CI.
# signoff draws seeds 1 to N for N samples, and the reader fails unless every run carries the
# seed listed here.
MISMATCH_SEEDS := 1 2 3 4 5 6 7 8 9 10
MISMATCH_JOBS ?= 2
.PHONY: mismatch mismatch-test
mismatch: all
	status=0; signoff sim $(CONFIG) cp pump --corner slow --samples $(words $(MISMATCH_SEEDS)) \
	  -j $(MISMATCH_JOBS) --out build/signoff/mismatch || status=$$?; \
	python3 benches/mismatch.py build/signoff/mismatch --corner slow --seeds "$(MISMATCH_SEEDS)" && exit $$status

mismatch-test:
	python3 -m unittest discover -s tests/mismatch -v

# Every block's own bench at the crossings of the specification's ranges, about four CPU hours; never in CI
.PHONY: crossings
crossings:
	bash benches/crossings.sh --self-test
	bash benches/crossings.sh
