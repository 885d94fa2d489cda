# Model and measurement code

SHELL := /bin/bash

here := $(dir $(abspath $(lastword $(MAKEFILE_LIST))))
root := $(abspath $(here)..)
build := $(root)/build/model

CXX ?= g++
CXXFLAGS = -std=c++17 -O2 -Wall -Wextra -pedantic
VERILATOR ?= verilator
VERILATOR_ROOT ?= $(shell $(VERILATOR) --getenv VERILATOR_ROOT)

rtl := $(wildcard $(root)/rtl/*.sv)
verilated := $(build)/verilated
logic_lib := $(verilated)/libVvaltic_ctrl.a $(verilated)/libverilated.a
logic_flags := -isystem $(verilated) -isystem $(VERILATOR_ROOT)/include -isystem $(VERILATOR_ROOT)/include/vltstd
model_objects := $(addprefix $(build)/,tuning.o ring.o settle.o simulator.o scenarios.o)

.PHONY: all test test-jitter case clean

all: $(here)valtic_measure $(build)/valtic_model $(build)/logic_bench

$(build)/measure.o: $(here)measure.cpp $(here)measure.hpp
	@mkdir -p $(build)
	$(CXX) $(CXXFLAGS) -c $< -o $@

$(build)/jitter.o: $(here)jitter.cpp $(here)jitter.hpp
	@mkdir -p $(build)
	$(CXX) $(CXXFLAGS) -c $< -o $@

$(here)valtic_measure: $(here)valtic_measure.cpp $(build)/measure.o $(build)/jitter.o $(here)measure.hpp $(here)jitter.hpp
	$(CXX) $(CXXFLAGS) $< $(build)/measure.o $(build)/jitter.o -o $@

$(build)/test_measure: $(root)/tests/measure/test_measure.cpp $(build)/measure.o $(here)measure.hpp $(root)/tests/checks.hpp
	$(CXX) $(CXXFLAGS) -I$(here) -I$(root)/tests $< $(build)/measure.o -o $@

$(build)/test_jitter: $(root)/tests/measure/test_jitter.cpp $(build)/measure.o $(build)/jitter.o $(here)jitter.hpp $(root)/tests/checks.hpp
	$(CXX) $(CXXFLAGS) -I$(here) -I$(root)/tests $< $(build)/measure.o $(build)/jitter.o -o $@

# Verilate the loop logic on one job
$(verilated)/stamp: $(rtl) $(here)valtic_model.vlt
	@mkdir -p $(verilated)
	@echo "verilating valtic_ctrl"
	rm -rf $(verilated)/*
	$(VERILATOR) --cc -O2 --top-module valtic_ctrl -Wno-fatal --Mdir $(verilated) --build -j 1 \
	  $(here)valtic_model.vlt $(rtl) > $(build)/verilator.log 2>&1 || { tail -20 $(build)/verilator.log; exit 1; }
	touch $@

$(logic_lib): $(verilated)/stamp

# Model objects
$(build)/tuning.o $(build)/ring.o $(build)/settle.o: $(build)/%.o: $(here)%.cpp $(wildcard $(here)*.hpp)
	@mkdir -p $(build)
	$(CXX) $(CXXFLAGS) -c $< -o $@

$(build)/simulator.o $(build)/scenarios.o: $(build)/%.o: $(here)%.cpp $(wildcard $(here)*.hpp) $(verilated)/stamp
	$(CXX) $(CXXFLAGS) $(logic_flags) -c $< -o $@

$(build)/valtic_model: $(here)valtic_model.cpp $(model_objects) $(build)/measure.o $(verilated)/stamp
	$(CXX) $(CXXFLAGS) $(logic_flags) $< $(model_objects) $(build)/measure.o $(logic_lib) -pthread -o $@

$(build)/test_model: $(root)/tests/model/test_model.cpp $(model_objects) $(build)/measure.o $(verilated)/stamp $(root)/tests/checks.hpp
	$(CXX) $(CXXFLAGS) $(logic_flags) -I$(here) -I$(root)/tests $< $(model_objects) $(build)/measure.o $(logic_lib) -pthread -o $@

$(build)/logic_bench: $(root)/tests/model/logic_bench.cpp $(model_objects) $(build)/measure.o $(verilated)/stamp
	$(CXX) $(CXXFLAGS) $(logic_flags) -I$(here) $< $(model_objects) $(build)/measure.o $(logic_lib) -pthread -o $@

# Run the measurement and model tests, one count line at the end
test: $(build)/test_measure $(build)/test_jitter $(here)valtic_measure $(build)/test_model $(build)/valtic_model
	@status=0; rm -f $(build)/test-counts; \
	for suite in "$(build)/test_measure $(here)valtic_measure $(root)/tests/cases/measure" \
	             "$(build)/test_jitter $(here)valtic_measure $(root)/tests/cases/jitter" \
	             "$(build)/test_model $(build)/valtic_model $(root)/tests/cases/model"; do \
	  $$suite | tee $(build)/suite.log; \
	  [ $${PIPESTATUS[0]} -eq 0 ] || status=1; \
	  printf '%s\t%s\n' "$$(basename $${suite%% *})" "$$(tail -n 1 $(build)/suite.log)" >> $(build)/test-counts; \
	done; \
	awk -v suites=3 -f $(root)/tests/counts.awk $(build)/test-counts || status=1; \
	exit $$status

# Run the jitter measurement tests alone
test-jitter: $(build)/test_jitter $(here)valtic_measure
	$(build)/test_jitter $(here)valtic_measure $(root)/tests/cases/jitter

# Rewrite the committed loop and jitter cases
case: $(build)/test_measure $(build)/test_jitter
	$(build)/test_measure --write-case $(root)/tests/cases/measure/loop_case.txt
	$(build)/test_jitter --write-cases $(root)/tests/cases/jitter

clean:
	rm -rf $(here)valtic_measure $(build)/measure.o $(build)/jitter.o $(build)/test_measure $(build)/test_jitter \
	  $(build)/verilated \
	  $(model_objects) $(build)/valtic_model $(build)/test_model $(build)/logic_bench
