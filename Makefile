SHELL := /bin/bash
BUILD := build
CONFIG := signoff/necpix.toml
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

PYTHON_EXE ?= python3

RTL := rtl/necpix_seq.sv
COSIM := rtl/necpix_seq_cosim.sv

.PHONY: all rtl layout model test test-seq test-model signoff function crossed model-sweeps check clean

all: rtl layout model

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

# behavioural model for ngspice
model: $(BUILD)/necpix_frontend.osdi

$(BUILD)/necpix_frontend.osdi: model/necpix_frontend.va
	@mkdir -p $(BUILD)
	openvaf model/necpix_frontend.va -o $@

$(BUILD)/necpix_seq_short_tb.vvp: $(RTL) tests/necpix_seq_short_tb.sv
	@mkdir -p $(BUILD)
	iverilog -g2012 -Wall -o $@ $^

# a listed miss is printed and does not fail; any other failure does
test-seq: $(BUILD)/necpix_seq_short_tb.vvp
	vvp -n $< | tee $(BUILD)/necpix_seq_short.log
	python3 scripts/misses.py $(BUILD)/necpix_seq_short.log tests/seq_misses.txt

# measurement code of the model bench; pytest and numpy come from Debian
test-model:
	OPENBLAS_NUM_THREADS=1 /usr/bin/python3 -m pytest -q tests/test_model_measure.py

test: test-seq test-model

signoff: rtl layout model
	signoff run $(CONFIG)

# the whole circuit at the typical corner
function: rtl
	signoff sim $(CONFIG) function --corner tt

# the crossings of the specification's ranges, outside CI
crossed: rtl layout
	scripts/crossed_corners.sh necpix stability startup gain wake function
	scripts/crossed_corners.sh disc disc_delay

# sweeps on the model at one corner, outside CI; the model bench gives the
# parameters and the noise bench the noise that the threshold scan adds
MODEL_CORNER ?= tt
MODEL_RUN := $(BUILD)/runs/model-sweeps-$(MODEL_CORNER)
model-sweeps: rtl layout model
	signoff sim $(CONFIG) model noise --corner $(MODEL_CORNER) -j 2 --out $(MODEL_RUN)
	OPENBLAS_NUM_THREADS=1 python3 model/sweeps.py --corner $(MODEL_CORNER) --out $(BUILD)/model \
		--parameters $(MODEL_RUN)/spec/model/$(MODEL_CORNER)/model_parameters.json \
		--noise $(MODEL_RUN)/spec/values.csv

# every configuration is run whole, and any that fails fails the check
check: rtl layout model test
	@status=0; \
	for config in $(CONFIGS); do signoff run $$config || status=1; done; \
	echo "open items (signoff/pending):"; cat signoff/pending; \
	exit $$status

clean:
	rm -rf $(BUILD)
