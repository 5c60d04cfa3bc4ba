SHELL := /bin/bash
BUILD := build
CONFIG := signoff/necpix.toml
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

PYTHON_EXE ?= python3
PDK_ROOT ?= /opt/pdk

RTL := rtl/necpix_seq.sv
COSIM := rtl/necpix_seq_cosim.sv

.PHONY: all rtl layout model test test-seq test-fit test-figures test-model logic flow gatesim signoff function crossed model-sweeps datasheet check clean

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

# sequencer bench against its reference model, and the reset test
$(BUILD)/necpix_seq_tb.vvp: $(RTL) tests/necpix_seq_model.sv tests/necpix_seq_tb.sv
	@mkdir -p $(BUILD)
	iverilog -g2012 -Wall -o $@ $^

$(BUILD)/necpix_seq_reset_tb.vvp: $(RTL) tests/necpix_seq_reset_tb.sv
	@mkdir -p $(BUILD)
	iverilog -g2012 -Wall -o $@ $^

# the bench and the reset test of one build, named by its prefix in build/;
# a listed miss is printed and does not fail, any other failure does
define run_sequencer_tests
	vvp -n $(BUILD)/$(1)_tb.vvp > $(BUILD)/$(1)_tb.log
	python3 scripts/misses.py $(BUILD)/$(1)_tb.log tests/seq_misses.txt
	vvp -n $(BUILD)/$(1)_reset_tb.vvp | tee $(BUILD)/$(1)_reset_tb.log
	grep -qx 'reset_unknowns = 0' $(BUILD)/$(1)_reset_tb.log
endef

test-seq: $(BUILD)/necpix_seq_tb.vvp $(BUILD)/necpix_seq_reset_tb.vvp
	$(call run_sequencer_tests,necpix_seq)

# the erfc fit of a threshold scan
test-fit:
	/usr/bin/python3 -m pytest -q tests/test_scurve.py

# the flow's figure reader
test-figures:
	/usr/bin/python3 -m pytest -q tests/test_flow_figures.py

# measurement code of the model bench; pytest and numpy come from Debian
test-model:
	OPENBLAS_NUM_THREADS=1 /usr/bin/python3 -m pytest -q tests/test_model_measure.py

test: test-seq test-fit test-figures test-model

# the sequencer's sign-off benches, run as signoff runs them
logic:
	scripts/logic_bench.sh

flow:
	flow/run.sh

# the routed netlist of make flow in the same two benches, without delays
GATE_NETLIST := $(BUILD)/flow/results/ihp-sg13g2/necpix_seq/base/6_final.v
CELL_MODELS := $(addprefix $(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell/verilog/,sg13g2_udp.v sg13g2_stdcell.v)

gatesim:
	@test -f $(GATE_NETLIST) || { echo "no routed netlist: run make flow first"; exit 1; }
	iverilog -g2012 -o $(BUILD)/necpix_seq_gate_tb.vvp $(CELL_MODELS) $(GATE_NETLIST) \
		tests/necpix_seq_model.sv tests/necpix_seq_tb.sv 2> $(BUILD)/gatesim_build.log
	iverilog -g2012 -o $(BUILD)/necpix_seq_gate_reset_tb.vvp $(CELL_MODELS) $(GATE_NETLIST) \
		tests/necpix_seq_reset_tb.sv 2>> $(BUILD)/gatesim_build.log
	$(call run_sequencer_tests,necpix_seq_gate)

signoff: rtl layout model
	signoff run $(CONFIG)

# the whole circuit at the typical corner
function: rtl layout
	signoff sim $(CONFIG) function --corner tt

# the crossings of the specification's ranges, outside CI
crossed: rtl layout
	scripts/crossed_corners.sh necpix stability startup gain wake function
	scripts/crossed_corners.sh disc disc_delay

# sweeps on the model at one corner, outside CI; the model bench gives the
# parameters and the noise bench the noise that the threshold scan adds, and
# MODEL_OFFSETS, an offset bench run's spec/offset folder, the pixels of the
# matrix scans before and after trim
MODEL_CORNER ?= tt
MODEL_OFFSETS ?=
MODEL_RUN := $(BUILD)/runs/model-sweeps-$(MODEL_CORNER)
model-sweeps: rtl layout model
	signoff sim $(CONFIG) model noise --corner $(MODEL_CORNER) -j 2 --out $(MODEL_RUN)
	OPENBLAS_NUM_THREADS=1 /usr/bin/python3 model/sweeps.py --corner $(MODEL_CORNER) --out $(BUILD)/model \
		--parameters $(MODEL_RUN)/spec/model/$(MODEL_CORNER)/model_parameters.json \
		--noise $(MODEL_RUN)/spec/values.csv $(if $(MODEL_OFFSETS),--offsets $(MODEL_OFFSETS))

# the datasheet's figures outside CI: the supply rejection, the th_local
# weight and the model sweeps at every corner; the curves also read the CI
# benches' outputs, so a whole run of make check comes first
DATASHEET_RUN := $(BUILD)/runs/datasheet
datasheet: rtl layout model
	signoff sim $(CONFIG) supply --corner tt,ss,ff -j 3 --out $(DATASHEET_RUN)
	signoff sim signoff/disc.toml th_local --corner tt,ss,ff -j 3 --out $(DATASHEET_RUN)-disc
	$(MAKE) model-sweeps MODEL_CORNER=tt MODEL_OFFSETS=$(BUILD)/signoff/necpix/spec/offset
	for corner in ss ff; do $(MAKE) model-sweeps MODEL_CORNER=$$corner || exit 1; done
	/usr/bin/python3 scripts/datasheet_plots.py doc $(BUILD)/model $(DATASHEET_RUN) $(BUILD)/signoff/necpix

# every configuration is run whole, and any that fails fails the check
check: rtl layout model test
	@status=0; \
	for config in $(CONFIGS); do signoff run $$config || status=1; done; \
	echo "open items (signoff/pending):"; cat signoff/pending; \
	exit $$status

clean:
	rm -rf $(BUILD)
