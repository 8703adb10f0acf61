# Kelbal build

.PHONY: all setup seq seqflow register layout merged model test check signoff crossings loss records datasheet clean

SEQ_DIR := build/wake_seq
LAYOUT_DIR := build/layout
VENV := build/venv

# Put the project's Python first, for the tests and for signoff's bench commands
export PATH := $(CURDIR)/$(VENV)/bin:$(PATH)
export OMP_NUM_THREADS := 1

all: seq seqflow register layout merged model

# Install the system and Python packages
setup:
	apt-get update -q
	DEBIAN_FRONTEND=noninteractive apt-get install -y -q make rsync time
	python3 -m venv $(VENV)
	$(VENV)/bin/python -m pip install -q --upgrade pip
	$(VENV)/bin/python -m pip install -q -r requirements.txt

# Sequencer netlist for the benches
seq: $(SEQ_DIR)/wake_seq.spice

$(SEQ_DIR)/wake_seq.json: rtl/wake_seq.sv scripts/synth_wake_seq.tcl
	mkdir -p $(SEQ_DIR)
	TMPDIR=/tmp TERM=dumb yosys -q -l $(SEQ_DIR)/yosys.log -c scripts/synth_wake_seq.tcl

$(SEQ_DIR)/wake_seq.spice: $(SEQ_DIR)/wake_seq.json kelbal/gates.py
	python3 -m kelbal.gates $< $@

# Sequencer through the OpenROAD flow, and its routed netlist for the benches
SEQFLOW_DIR := build/seqflow

seqflow: $(SEQFLOW_DIR)/wake_seq_routed.spice

$(SEQFLOW_DIR)/wake_seq_routed.spice: rtl/wake_seq.sv scripts/seqflow.sh $(wildcard flow/wake_seq/*) kelbal/gates.py kelbal/spef.py
	bash scripts/seqflow.sh $(SEQFLOW_DIR)

# Register buffers that drive the code and enable pins in the benches
register: build/register/register.spice

build/register/register.spice: kelbal/register.py kelbal/gates.py
	python3 -m kelbal.register $@

# Behavioural model, compiled by OpenVAF
MODEL_DIR := build/model
MODEL_OSDI := $(MODEL_DIR)/balance_admittance.osdi $(MODEL_DIR)/lna_model.osdi

model: $(MODEL_OSDI)

$(MODEL_DIR)/%.osdi: va/%.va va/tabulated.vams
	mkdir -p $(MODEL_DIR)
	openvaf -I va $< -o $@

# Balance core GDS, one file for each array and one for the core
ARRAYS := rbal cbal cbal_range cant cant_range
LAYOUT_GDS := $(addprefix $(LAYOUT_DIR)/,$(addsuffix .gds,$(ARRAYS)) balance_core.gds)

layout: $(LAYOUT_GDS)

$(LAYOUT_GDS) &: layout/balance_core.py $(addprefix spice/,$(addsuffix .spice,$(ARRAYS)))
	python3 layout/balance_core.py $(LAYOUT_DIR)

# Array netlists with Magic's parallel fingers merged, which the configurations simulate
MERGED_DIR := build/merged
MERGED := $(addprefix $(MERGED_DIR)/,$(addsuffix .spice,$(ARRAYS) balance_core))

merged: $(MERGED)

# Extract with merged set empty, because the configuration names the merged netlist, and signoff would
# otherwise read that file in place of Magic's. signoff run matches the merged netlists against the
# schematics and Magic's capacitance.
$(MERGED) &: $(LAYOUT_GDS) $(addprefix spice/,$(addsuffix .spice,$(ARRAYS) balance_core)) signoff/kelbal.toml \
		signoff/balance_core.toml kelbal/merge.py
	signoff extract -D merged= --to $(MERGED_DIR)/magic signoff/kelbal.toml $(ARRAYS)
	signoff extract -D merged= --to $(MERGED_DIR)/magic signoff/balance_core.toml balance_core
	for cell in $(ARRAYS) balance_core; do \
		python3 -m kelbal.merge $(MERGED_DIR)/magic/$$cell.spice $(MERGED_DIR)/$$cell.spice || exit 1; done

# Python tests
test: all
	python3 -m pytest -v tests

# Build, test and sign off
check: test signoff

CONFIGS := signoff/rbal.toml signoff/cbal.toml signoff/cbal_range.toml signoff/cant.toml signoff/cant_range.toml \
	signoff/balance_core.toml signoff/kelbal.toml

signoff: all
	status=0; for config in $(CONFIGS); do signoff run $$config || status=1; done; exit $$status

# Long records on the model, outside CI
records: all
	python3 -m kelbal.records

# Datasheet tables and plots from the last signoff run of signoff/kelbal.toml
PYTHON_EXE ?= python3

datasheet: layout
	python3 -m kelbal.datasheet
	$(PYTHON_EXE) layout/render.py

# Crossed-corner runs, outside CI
crossings: all
	python3 scripts/crossings.py

# Loss coefficient at BAL on the transistors, outside CI
loss: all
	python3 scripts/loss_coefficient.py

clean:
	rm -rf build
