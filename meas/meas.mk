# Measurement tool, its tests and the sizing tables. Included from the top Makefile.

MEAS_CXX ?= g++
MEAS_CXXFLAGS ?= -std=c++17 -O2 -Wall -Wextra
MEAS_LIB := meas/wrdata.cpp meas/signal.cpp meas/measure.cpp meas/spectrum.cpp meas/cli.cpp meas/ripple.cpp
MEAS_HEADERS := $(wildcard meas/*.hpp)
MEAS_TESTS := $(wildcard meas/tests/*.cpp)

.PHONY: meas-test tables

build/bin/amelok-meas: meas/main.cpp $(MEAS_LIB) $(MEAS_HEADERS) meas/meas.mk
	@mkdir -p $(@D)
	$(MEAS_CXX) $(MEAS_CXXFLAGS) -o $@ meas/main.cpp $(MEAS_LIB)

build/bin/amelok-meas-test: $(MEAS_TESTS) $(wildcard meas/tests/*.hpp) $(MEAS_LIB) $(MEAS_HEADERS) meas/meas.mk
	@mkdir -p $(@D)
	$(MEAS_CXX) $(MEAS_CXXFLAGS) -Imeas -o $@ $(MEAS_TESTS) $(MEAS_LIB)

# Known-answer waveforms, written by ngspice from their decks in tests/cases/meas
MEAS_WAVES := build/meas-waves/clocks.txt build/meas-waves/sine.txt

# ngspice exits 0 after an error inside a .control block, so its log is read as well
build/meas-waves/%.txt: tests/cases/meas/%.cir
	@mkdir -p $(@D)
	rm -f $@
	cp $< $(@D)/$*.cir
	cd $(@D) && ngspice -b $*.cir > $*.log 2>&1 || { cat $*.log; exit 1; }
	@if grep -i '^error' $(@D)/$*.log; then exit 1; fi
	test -s $@

meas-test: build/bin/amelok-meas-test build/bin/amelok-meas $(MEAS_WAVES)
	@rm -rf build/meas-test && mkdir -p build/meas-test
	build/bin/amelok-meas-test tests/cases/meas build/meas-waves build/meas-test

build/bin/amelok-tables: tools/tables.cpp meas/wrdata.cpp meas/signal.cpp $(MEAS_HEADERS) meas/meas.mk
	@mkdir -p $(@D)
	$(MEAS_CXX) $(MEAS_CXXFLAGS) -Imeas -o $@ tools/tables.cpp meas/wrdata.cpp meas/signal.cpp

# Ten ngspice runs, one at a time, about 20 s in all
tables: build/bin/amelok-tables
	build/bin/amelok-tables build/tables
