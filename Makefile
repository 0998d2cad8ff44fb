PDK_ROOT ?= /opt/pdk
PDK ?= sky130A
PYTHON ?= build/venv/bin/python
YOSYS ?= yosys

CELL_LIBRARY = $(PDK_ROOT)/$(PDK)/libs.ref/sky130_fd_sc_hd
LIBERTY = $(CELL_LIBRARY)/lib/sky130_fd_sc_hd__tt_025C_1v80.lib
KIT_SPICE = $(CELL_LIBRARY)/spice/sky130_fd_sc_hd.spice

SEQ_BUILD = build/seq
CONFIG = signoff/gleam_antenna.toml
RUN_LABEL ?= signoff run of 2026-12-23 04:16 UTC
BENCHES = tx_sparams rx_sparams compression turnaround idle function

.DELETE_ON_ERROR:
.PHONY: venv seq test typical signoff pa-driving crossings plots clean-seq

all: seq

seq: $(SEQ_BUILD)/seq.spice

$(SEQ_BUILD)/seq_synth.v: rtl/seq.sv scripts/seq_synth.tcl $(LIBERTY)
	mkdir -p $(SEQ_BUILD)
	SEQ_SOURCE=$< SEQ_LIBERTY=$(LIBERTY) SEQ_NETLIST=$@ TMPDIR=/tmp \
		$(YOSYS) -q -l $(SEQ_BUILD)/seq_synth.log -c scripts/seq_synth.tcl

$(SEQ_BUILD)/seq.spice: $(SEQ_BUILD)/seq_synth.v scripts/seq_spice.py $(KIT_SPICE) $(LIBERTY)
	$(PYTHON) scripts/seq_spice.py $< --kit $(KIT_SPICE) --liberty $(LIBERTY) -o $@

clean-seq:
	rm -rf $(SEQ_BUILD)

venv: build/venv/.done

build/venv/.done: requirements.txt
	/usr/bin/python3 -m venv build/venv
	build/venv/bin/pip install --quiet -r requirements.txt
	touch $@

test: venv seq
	$(PYTHON) -m pytest -q tests

# every bench at the typical corner, with its table in build/signoff
typical: venv seq
	for bench in $(BENCHES); do signoff sim $(CONFIG) $$bench --corner tt || exit 1; done

signoff: venv seq
	signoff run $(CONFIG)

# a transmitter still driving 12 dBm through the turn to receive, once at each corner
pa-driving: venv seq
	signoff sim records/pa_driving.toml pa_driving

# each block's shortest benches at the crossings of the supply and temperature ranges;
# function is the shortest transistor-level run of the sequencer
crossings: venv seq
	for bench in tx_sparams rx_sparams compression idle function; do \
		signoff sim records/crossings.toml $$bench || exit 1; done

# the datasheet's plots, from the run folders of the last whole signoff run
plots: venv
	$(PYTHON) scripts/datasheet_plots.py --label "$(RUN_LABEL)"
