PDK_ROOT ?= /opt/pdk
PDK ?= sky130A
PYTHON ?= build/venv/bin/python
YOSYS ?= yosys

CELL_LIBRARY = $(PDK_ROOT)/$(PDK)/libs.ref/sky130_fd_sc_hd
LIBERTY = $(CELL_LIBRARY)/lib/sky130_fd_sc_hd__tt_025C_1v80.lib
KIT_SPICE = $(CELL_LIBRARY)/spice/sky130_fd_sc_hd.spice

SEQ_BUILD = build/seq

.DELETE_ON_ERROR:
.PHONY: seq clean-seq

seq: $(SEQ_BUILD)/seq.spice

$(SEQ_BUILD)/seq_synth.v: rtl/seq.sv scripts/seq_synth.tcl $(LIBERTY)
	mkdir -p $(SEQ_BUILD)
	SEQ_SOURCE=$< SEQ_LIBERTY=$(LIBERTY) SEQ_NETLIST=$@ TMPDIR=/tmp \
		$(YOSYS) -q -l $(SEQ_BUILD)/seq_synth.log -c scripts/seq_synth.tcl

$(SEQ_BUILD)/seq.spice: $(SEQ_BUILD)/seq_synth.v scripts/seq_spice.py $(KIT_SPICE) $(LIBERTY)
	$(PYTHON) scripts/seq_spice.py $< --kit $(KIT_SPICE) --liberty $(LIBERTY) -o $@

clean-seq:
	rm -rf $(SEQ_BUILD)
