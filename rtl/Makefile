ROOT := $(abspath $(dir $(lastword $(MAKEFILE_LIST)))/..)
BUILD := $(ROOT)/build/cosim
SOURCES := $(ROOT)/rtl/bowcap_cal_cosim.v $(ROOT)/rtl/bowcap_cal.sv
LIBERTY := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__tt_025C_1v80.lib
VLNGGEN := /usr/local/share/ngspice/scripts/vlnggen
COSIM := $(BUILD)/bowcap_cal_cosim.so

.PHONY: all lint clean

all: $(COSIM)

# vlnggen takes its base name from the first *.v argument, builds in the
# current folder and quits with status 0 on a failure, so the library is
# removed first and its absence after the run is the error.
$(COSIM): $(SOURCES) $(ROOT)/rtl/Makefile
	mkdir -p $(BUILD)
	rm -f $@ $(BUILD)/inputs.h
	cd $(BUILD) && ngspice vlnggen -- -j 2 --x-initial-edge --top-module bowcap_cal_cosim \
		$(SOURCES) > vlnggen.log 2>&1 || (cat vlnggen.log; exit 1)
	@test -f $@ || (cat $(BUILD)/vlnggen.log; echo "vlnggen made no $@"; exit 1)

lint:
	verilator --lint-only -Wall --top-module bowcap_cal_cosim $(SOURCES)
	test -f $(LIBERTY)
	mkdir -p $(BUILD)
	yosys -q -p "read_slang $(ROOT)/rtl/bowcap_cal.sv; synth -top bowcap_cal; \
		dfflibmap -dont_use *lpflow* -liberty $(LIBERTY); \
		abc -dont_use *lpflow* -liberty $(LIBERTY); opt_clean; \
		tee -q -o $(BUILD)/bowcap_cal_cells.txt stat -liberty $(LIBERTY)"
	grep -E "cells$$|Chip area" $(BUILD)/bowcap_cal_cells.txt

clean:
	rm -rf $(BUILD)
