# Logic testbenches

ROOT      := $(abspath ../..)
BUILD     ?= $(ROOT)/build/rtl
RTL       := $(wildcard $(ROOT)/rtl/*.sv)
BENCHES   := detector_tb integrator_tb lock_tb schedule_tb registers_tb loop_tb sequencer_tb
VERILATOR ?= verilator
YOSYS     ?= yosys
CELL_LIB  ?= $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__tt_025C_1v80.lib
FLAGS     := --binary --timing -j 1 -Wno-ZERODLY

.PHONY: all lint synth test activity

all: lint synth test activity

# Lint the logic with every warning
lint:
	@echo "Linting rtl"
	$(VERILATOR) --lint-only -Wall --top-module valtic_ctrl $(RTL)

# Check that Yosys reads and maps the logic, with the kit's clock gate cell as a black box
synth:
	@mkdir -p $(BUILD)
	@test -f $(CELL_LIB) || { echo "no cell library at $(CELL_LIB)"; exit 1; }
	@echo "Synthesising valtic_ctrl with Yosys"
	@$(YOSYS) -p "read_liberty -lib $(CELL_LIB); read_slang $(RTL); synth -top valtic_ctrl; stat" > $(BUILD)/yosys.log 2>&1 \
	  || { tail -20 $(BUILD)/yosys.log; exit 1; }
	@awk '/=== valtic_ctrl ===/ { top = 1 } top && / cells$$/ { print "Yosys generic cells:", $$1; exit }' $(BUILD)/yosys.log

# Build one testbench
$(BUILD)/%/bench: %.sv bench_checks.sv bench_exit.cpp $(RTL)
	@mkdir -p $(BUILD)/$*
	$(VERILATOR) $(FLAGS) --top-module $* -Mdir $(BUILD)/$* -o bench bench_checks.sv $< bench_exit.cpp $(RTL) > $(BUILD)/$*/build.log 2>&1 \
	  || { cat $(BUILD)/$*/build.log; exit 1; }

# Run every testbench and sum the counts
test: $(BENCHES:%=$(BUILD)/%/bench)
	@status=0; rm -f $(BUILD)/test-counts; \
	for bench in $(BENCHES); do \
	  echo "Running $$bench"; \
	  { $(BUILD)/$$bench/bench; echo $$? > $(BUILD)/$$bench/status; } | tee $(BUILD)/$$bench/run.log; \
	  [ "$$(cat $(BUILD)/$$bench/status)" = 0 ] || status=1; \
	  printf '%s\t%s\n' "$$bench" "$$(tail -n 1 $(BUILD)/$$bench/run.log)" >> $(BUILD)/test-counts; \
	done; \
	awk -v suites=$(words $(BENCHES)) -f $(ROOT)/tests/counts.awk $(BUILD)/test-counts || status=1; \
	exit $$status

# Record the registers' activity in lock for the power report
activity: $(BUILD)/lock_activity.tcl

$(BUILD)/lock_activity.tcl: activity_tb.sv lock_activity.py $(RTL)
	@mkdir -p $(BUILD)/activity_tb
	@echo "Recording the activity of lock"
	@$(VERILATOR) $(FLAGS) --trace --top-module activity_tb -Mdir $(BUILD)/activity_tb -o bench activity_tb.sv $(RTL) \
	  > $(BUILD)/activity_tb/build.log 2>&1 || { cat $(BUILD)/activity_tb/build.log; exit 1; }
	@cd $(BUILD)/activity_tb && rm -f lock.vcd && ./bench > run.log 2>&1 || { cat run.log; exit 1; }
	@python3 lock_activity.py $(BUILD)/activity_tb/lock.vcd activity_tb.dut $@
