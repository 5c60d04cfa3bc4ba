SHELL := /bin/bash
BUILD := build
CONFIG := signoff/necpix.toml
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

PYTHON_EXE ?= python3

RTL := rtl/necpix_seq.sv
COSIM := rtl/necpix_seq_cosim.sv

.PHONY: all rtl layout test test-seq test-fit signoff function crossed check clean

all: rtl layout

rtl: $(BUILD)/necpix_seq.vvp

# sequencer for ngspice's d_cosim
$(BUILD)/necpix_seq.vvp: $(RTL) $(COSIM)
	@mkdir -p $(BUILD)
	iverilog -g2012 -Wall -o $@ $(RTL) $(COSIM)

# drawn blocks; each script also writes its picture in doc/
layout: $(BUILD)/necpix_preamp.gds $(BUILD)/necpix_disc.gds

$(BUILD)/necpix_preamp.gds: layout/necpix_preamp.py
	@mkdir -p $(BUILD) doc
	$(PYTHON_EXE) layout/necpix_preamp.py

$(BUILD)/necpix_disc.gds: layout/necpix_disc.py
	@mkdir -p $(BUILD) doc
	$(PYTHON_EXE) layout/necpix_disc.py

$(BUILD)/necpix_seq_short_tb.vvp: $(RTL) tests/necpix_seq_short_tb.sv
	@mkdir -p $(BUILD)
	iverilog -g2012 -Wall -o $@ $^

# a listed miss is printed and does not fail; any other failure does
test-seq: $(BUILD)/necpix_seq_short_tb.vvp
	vvp -n $< | tee $(BUILD)/necpix_seq_short.log
	python3 scripts/misses.py $(BUILD)/necpix_seq_short.log tests/seq_misses.txt

# the erfc fit of a threshold scan
test-fit:
	/usr/bin/python3 -m pytest -q tests/test_scurve.py

test: test-seq test-fit

signoff: rtl layout
	signoff run $(CONFIG)

# the whole circuit at the typical corner
function: rtl
	signoff sim $(CONFIG) function --corner tt

# the crossings of the specification's ranges, outside CI
crossed: rtl layout
	scripts/crossed_corners.sh necpix stability startup gain wake function
	scripts/crossed_corners.sh disc disc_delay

# every configuration is run whole, and any that fails fails the check
check: rtl layout test
	@status=0; \
	for config in $(CONFIGS); do signoff run $$config || status=1; done; \
	echo "open items (signoff/pending):"; cat signoff/pending; \
	exit $$status

clean:
	rm -rf $(BUILD)
