PDK_ROOT ?= /opt/pdk
export PDK_ROOT

SEQ_BUILD := build/seq

.PHONY: seq-netlist seq-check seq-cosim

$(SEQ_BUILD)/conhat_seq.v: rtl/conhat_seq.sv synth/seq_synth.tcl
	mkdir -p $(SEQ_BUILD)
	yosys -q -l $(SEQ_BUILD)/synth.log -c synth/seq_synth.tcl -- $@

seq-netlist: $(SEQ_BUILD)/conhat_seq.v synth/seq_spice.tcl
	tclsh synth/seq_spice.tcl $(SEQ_BUILD)/conhat_seq.v circuits/conhat_seq_cells.spice

# always synthesised afresh, so a stale netlist cannot pass
seq-check:
	mkdir -p $(SEQ_BUILD)/check
	yosys -q -l $(SEQ_BUILD)/check/synth.log -c synth/seq_synth.tcl -- $(SEQ_BUILD)/check/conhat_seq.v
	tclsh synth/seq_spice.tcl $(SEQ_BUILD)/check/conhat_seq.v $(SEQ_BUILD)/check/conhat_seq_cells.spice
	diff -u circuits/conhat_seq_cells.spice $(SEQ_BUILD)/check/conhat_seq_cells.spice

seq-cosim: $(SEQ_BUILD)/conhat_seq.vvp

$(SEQ_BUILD)/conhat_seq.vvp: rtl/conhat_seq.sv
	mkdir -p $(SEQ_BUILD)
	iverilog -g2012 -s conhat_seq -o $@ rtl/conhat_seq.sv
