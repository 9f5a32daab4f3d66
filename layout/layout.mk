# The drawn combiner core: the kit's PCells from klayout, placed and wired by gdstk
SHELL := /bin/bash
export PDK_ROOT ?= /opt/pdk
PYTHON_EXE ?= python3

.PHONY: layout layout-lvs layout-test

layout: build/gds/combiner.gds doc/combiner_layout.png

build/gds/combiner.gds doc/combiner_layout.png &: layout/combiner.py layout/pcells.py build/venv/.gdstk
	build/venv/bin/python layout/combiner.py

# gdstk and matplotlib go into the project's venv of the system Python
build/venv/.gdstk:
	test -x build/venv/bin/python || python3 -m venv build/venv
	build/venv/bin/pip install --quiet gdstk matplotlib
	touch $@

layout-lvs: build/gds/combiner.gds
	PYTHON_EXE=$(PYTHON_EXE) bash layout/kit_lvs.sh build/gds/combiner.gds analog/combiner.spice build/lvs/combiner

# The kit LVS wrapper must fail without a layout and on the planted bank fault, and pass the drawn cell
layout-test: build/gds/combiner.gds
	! PYTHON_EXE=$(PYTHON_EXE) bash layout/kit_lvs.sh build/gds/absent.gds analog/combiner.spice build/lvs/test-absent
	rm -rf build/lvs/test-fault
	mkdir -p build/lvs/test-fault
	cp -r layout analog build/lvs/test-fault/
	patch -d build/lvs/test-fault -p1 --quiet < tests/faults/bank_cap_size.patch
	build/venv/bin/python build/lvs/test-fault/layout/combiner.py --gds $(CURDIR)/build/lvs/test-fault/combiner.gds --png ""
	! PYTHON_EXE=$(PYTHON_EXE) bash layout/kit_lvs.sh build/lvs/test-fault/combiner.gds analog/combiner.spice build/lvs/test-fault/kit
	PYTHON_EXE=$(PYTHON_EXE) bash layout/kit_lvs.sh build/gds/combiner.gds analog/combiner.spice build/lvs/test-clean
