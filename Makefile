SHELL := /bin/bash
BUILD := build
CONFIG := signoff/necpix.toml
PYTHON_EXE ?= python3

RTL := rtl/necpix_seq.sv
COSIM := rtl/necpix_seq_cosim.sv

.PHONY: all rtl layout test test-seq signoff function check clean

all: rtl

rtl: $(BUILD)/necpix_seq.vvp

layout: $(BUILD)/necpix_disc.gds

# the discriminator's layout; the script also writes doc/necpix_disc_layout.png
$(BUILD)/necpix_disc.gds: layout/necpix_disc.py
	@mkdir -p $(BUILD)
	$(PYTHON_EXE) layout/necpix_disc.py

# sequencer for ngspice's d_cosim
$(BUILD)/necpix_seq.vvp: $(RTL) $(COSIM)
	@mkdir -p $(BUILD)
	iverilog -g2012 -Wall -o $@ $(RTL) $(COSIM)

$(BUILD)/necpix_seq_short_tb.vvp: $(RTL) tests/necpix_seq_short_tb.sv
	@mkdir -p $(BUILD)
	iverilog -g2012 -Wall -o $@ $^

# a listed miss is printed and does not fail; any other failure does
test-seq: $(BUILD)/necpix_seq_short_tb.vvp
	vvp -n $< | tee $(BUILD)/necpix_seq_short.log
	python3 scripts/misses.py $(BUILD)/necpix_seq_short.log tests/seq_misses.txt

test: test-seq

signoff: rtl
	signoff run $(CONFIG)

# the whole circuit at the typical corner
function: rtl
	signoff sim $(CONFIG) function --corner tt

check: rtl test
	signoff run $(CONFIG)
	@echo "open items (signoff/pending):"
	@cat signoff/pending

clean:
	rm -rf $(BUILD)
