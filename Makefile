# Amelok build, tests and benches. Run from the project root.
SHELL := /bin/bash
.DELETE_ON_ERROR:

export PDK_ROOT ?= /opt/pdk
export PDK := ihp-sg13g2
CONFIG := signoff/amelok.toml
CORNER ?= tt

.PHONY: all test tables loop range behav signoff pending plots setup clean

all: build/bin/amelok-meas build/rtl/mash_cosim.vvp

include meas/meas.mk
include rtl/rtl.mk

test: meas-test rtl-test

# Closed loop at one corner (the main job), with the lock-transient plot
loop: all
	signoff sim $(CONFIG) loop --corner $(CORNER)
	$(MAKE) plots

range: all
	signoff sim $(CONFIG) range --corner $(CORNER)

# Behavioural loop around the transistor pump and filter; never a sign-off bench
behav: all
	bash benches/behav/run.sh

signoff: all
	signoff run $(CONFIG)

pending:
	@cat signoff/pending

# Plots need matplotlib, installed into build/venv by make setup
setup: build/venv/bin/python

build/venv/bin/python:
	python3 -m venv build/venv
	build/venv/bin/pip install --quiet matplotlib

plots: setup
	build/venv/bin/python doc/plots.py

clean:
	rm -rf build spec
