# Jitter estimate and its test. Included from the top Makefile.

JITTER_CXX ?= g++
JITTER_CXXFLAGS ?= -std=c++17 -O2 -Wall -Wextra

.PHONY: jitter-test

build/bin/amelok-jitter-test: model/tests/jitter_test.cpp model/jitter.cpp model/jitter.hpp model/params.cpp model/params.hpp model/jitter.mk
	@mkdir -p $(@D)
	$(JITTER_CXX) $(JITTER_CXXFLAGS) -o $@ model/tests/jitter_test.cpp model/jitter.cpp model/params.cpp

jitter-test: build/bin/amelok-jitter-test
	@rm -rf build/jitter-test && mkdir -p build/jitter-test
	build/bin/amelok-jitter-test build/jitter-test
	python3 benches/noise/test_ring.py
