# Model and measurement code

here := $(dir $(abspath $(lastword $(MAKEFILE_LIST))))
root := $(abspath $(here)..)
build := $(root)/build/model

CXX ?= g++
CXXFLAGS = -std=c++17 -O2 -Wall -Wextra -pedantic

.PHONY: all test case clean

all: $(here)valtic_measure

$(build)/measure.o: $(here)measure.cpp $(here)measure.hpp
	@mkdir -p $(build)
	$(CXX) $(CXXFLAGS) -c $< -o $@

$(here)valtic_measure: $(here)valtic_measure.cpp $(build)/measure.o $(here)measure.hpp
	$(CXX) $(CXXFLAGS) $< $(build)/measure.o -o $@

$(build)/test_measure: $(root)/tests/measure/test_measure.cpp $(build)/measure.o $(here)measure.hpp
	$(CXX) $(CXXFLAGS) -I$(here) $< $(build)/measure.o -o $@

# Run the measurement tests
test: $(build)/test_measure $(here)valtic_measure
	$(build)/test_measure $(here)valtic_measure $(root)/tests/cases/measure

# Rewrite the committed loop case
case: $(build)/test_measure
	$(build)/test_measure --write-case $(root)/tests/cases/measure/loop_case.txt

clean:
	rm -f $(here)valtic_measure $(build)/measure.o $(build)/test_measure
