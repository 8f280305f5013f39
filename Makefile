PDK_ROOT ?= /opt/pdk
export PDK_ROOT

CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
BENCHES := startup tune push pdown macro pnoise peak bypass admittance model
CROSSINGS := startup tune push macro

# L1 of the plain LC variant, which puts its small-signal resonance on the
# extracted core at code 011 and VTUNE 0.8 V within 0.1% of the class-F3
# tank's (1234.8 MHz at tt)
PLAIN_LC_L1 := 5.08n

include synth/seq.mk

.PHONY: all typical test unit pair-devices signoff pending layout drc-klayout crossings plain-lc rc flow seq plots gnuplot-check $(BENCHES)

all: typical

typical: $(BENCHES)

$(BENCHES): seq-cosim layout
	signoff sim signoff/conhat.toml $@ --corner tt

seq:
	signoff sim signoff/conhat.toml seq

test: unit pair-devices drc-klayout signoff pending

unit: seq-check
	tclsh tests/pnoise/run.tcl
	tclsh tests/flow/run.tcl
	tclsh tests/model/run.tcl
	tclsh tests/devices/run.tcl

# The specification's pair is nfet_01v8/pfet_01v8: the schematic, the
# netlist that the benches simulate and signoff's extraction, read without
# simulating them
pair-devices: layout
	tclsh measure/pair_devices.tcl circuits/conhat_pair.spice conhat_pair \
		build/layout/conhat_core_merged.spice conhat_core \
		build/extracted/conhat_core.spice conhat_core

signoff: seq-cosim layout
	@for config in $(CONFIGS); do \
		echo "signoff run $$config"; \
		signoff run $$config || exit 1; \
	done

pending:
	@echo "open items (signoff/pending):"
	@cat signoff/pending

# typical model parameters for the sequencer testbench, from bench model at tt
model/typical/conhat_vco_params.svh: measure/model.tcl model/conhat_vco.sv benches/model_port.sp benches/model_settle.sp \
		model/conhat_vco_noise.csv build/layout/conhat_core_merged.spice $(wildcard circuits/*.spice)
	signoff sim signoff/conhat.toml model --corner tt --samples 0 --out build/model_typical
	{ echo "// copied by make from bench model at tt, run build/model_typical"; \
		cat build/model_typical/spec/model/tt/model/conhat_vco_params.svh; } > $@

# sequencer through the stock OpenROAD flow, into build/flow
flow:
	signoff sim signoff/conhat.toml flow

# Magic exits 0 on a script error, so its log is checked too
MAGIC := magic -dnull -noconsole -rcfile $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc

layout: build/layout/conhat_core.gds build/layout/conhat_core_merged.spice

build/layout/conhat_core.gds: layout/conhat_core.tcl
	mkdir -p build/layout
	rm -f $@
	$(MAGIC) layout/conhat_core.tcl < /dev/null > build/layout/magic.log 2>&1
	@if grep -q "^Error" build/layout/magic.log || [ ! -s $@ ]; then \
		grep -A3 "^Error" build/layout/magic.log; rm -f $@; exit 1; fi

# one kit device per transistor, from the extraction that signoff matches
build/layout/conhat_core_merged.spice: build/layout/conhat_core.gds layout/merge_fingers.tcl circuits/*.spice
	rm -f build/extracted/conhat_core.spice
	signoff extract signoff/conhat_core.toml -D merged= conhat_core
	tclsh layout/merge_fingers.tcl build/extracted/conhat_core.spice $@ circuits/conhat_core.spice

# The kit's KLayout deck stands in for Magic's on the varactor taps
# (licon.16 in signoff/pending); a missing report fails.
drc-klayout: build/layout/conhat_core.gds
	mkdir -p build/drc
	rm -f build/drc/conhat_core.lyrdb
	klayout -b -r $(PDK_ROOT)/sky130A/libs.tech/klayout/drc/sky130A_mr.drc \
		-rd input=$(CURDIR)/build/layout/conhat_core.gds -rd top_cell=conhat_core \
		-rd report=$(CURDIR)/build/drc/conhat_core.lyrdb \
		-rd feol=true -rd beol=true -rd offgrid=true -rd thr=1 > build/drc/klayout.log 2>&1
	@test -s build/drc/conhat_core.lyrdb || { echo "klayout drc: no report"; exit 1; }
	@items=$$(grep -c "<item>" build/drc/conhat_core.lyrdb); \
		echo "klayout drc conhat_core: $$items items"; test "$$items" = 0

# datasheet picture, committed beside its script
PYTHON_EXE ?= python3

doc/conhat_core_layout.png: build/layout/conhat_core.gds layout/conhat_core_png.py
	$(PYTHON_EXE) layout/conhat_core_png.py build/layout/conhat_core.gds $@

# outside signoff/, so CI does not run them; their results go in the design notes
# every bench runs, and a missed row fails the target at the end
crossings: seq-cosim layout
	signoff validate crossings/conhat_crossings.toml
	@status=0; for bench in $(CROSSINGS); do \
		echo "signoff sim crossings/conhat_crossings.toml $$bench --out build/crossings/$$bench"; \
		signoff sim crossings/conhat_crossings.toml $$bench --out build/crossings/$$bench || status=1; \
	done; exit $$status

plain-lc: seq-cosim layout
	tclsh plain_lc/plain_lc.tcl circuits/conhat_vco.spice build/plain_lc/conhat_vco.spice $(PLAIN_LC_L1)
	signoff validate plain_lc/conhat_plain_lc.toml
	signoff sim plain_lc/conhat_plain_lc.toml pnoise --corner tt

# p, n and tail with their drawn resistance, the rest capacitance-only
# Fingers within RC_CLUSTER_UM along a row share terminals, so the netlist
# simulates in reasonable time. RC_GATE_SHEET is the poly sheet resistance of
# Magic's sky130A tech file, for the gate under each pair finger.
RC_CLUSTER_UM := 25
RC_GATE_SHEET := 48.2

rc: seq-cosim build/rc/conhat_core_rc.spice
	signoff validate rc/conhat_rc.toml
	signoff sim rc/conhat_rc.toml startup -j 1 --corner ss_cold --at temp=-40,100 --samples 0 --out build/rc_startup
	signoff sim rc/conhat_rc.toml pnoise --corner tt --samples 0 --out build/rc_pnoise

build/rc/conhat_core_flat.spice: build/layout/conhat_core.gds rc/extract.tcl
	mkdir -p build/rc
	rm -f $@
	cd build/rc && $(MAGIC) ../../rc/extract.tcl < /dev/null > magic.log 2>&1
	@if grep -q "^Error" build/rc/magic.log || [ ! -s $@ ]; then \
		grep -A3 "^Error" build/rc/magic.log; rm -f $@; exit 1; fi

build/rc/conhat_core_rc.spice: build/rc/conhat_core_flat.spice build/layout/conhat_core_merged.spice rc/splice.py layout/merge_fingers.tcl
	python3 rc/splice.py build/rc/conhat_core_flat.spice build/rc/conhat_core_flat.res.ext \
		build/extracted/conhat_core.spice build/rc/conhat_core_spliced.spice \
		--gate-sheet $(RC_GATE_SHEET) --cluster $(RC_CLUSTER_UM)
	tclsh layout/merge_fingers.tcl build/rc/conhat_core_spliced.spice $@ circuits/conhat_core.spice

# datasheet plots, outside CI
# The phase-noise plot reads a whole run's pnoise report (PLOT_RUN). The
# others run their own benches through plots/conhat_plots.toml, about 17
# minutes each, one at a time even under -j.
PLOT_RUN ?= build/signoff/conhat/spec
PLOT_CORNERS := tt ss_cold ff_hot
TUNE_LOGS := $(foreach corner,$(PLOT_CORNERS),build/plots/tune_$(corner)/spec/tune_curve/$(corner)/run.log)
WAKE_RUN := build/plots/wake_tt/spec/wake_wave/tt

plots: doc/conhat_tune.png doc/conhat_pnoise.png doc/conhat_wakeup.png

.NOTPARALLEL: plots doc/conhat_tune.png

gnuplot-check:
	@command -v gnuplot > /dev/null || { echo "plots: gnuplot is missing (Debian package gnuplot-nox)"; exit 1; }

$(TUNE_LOGS): plots/tune_curve.sp plots/conhat_plots.toml build/layout/conhat_core_merged.spice $(wildcard circuits/*.spice) | gnuplot-check
	signoff sim plots/conhat_plots.toml tune_curve --corner $(patsubst tune_%,%,$(word 3,$(subst /, ,$@))) \
		--samples 0 --out build/plots/$(word 3,$(subst /, ,$@))

doc/conhat_tune.png: $(TUNE_LOGS) plots/tune_plot.tcl plots/gnuplot.tcl | gnuplot-check
	tclsh plots/tune_plot.tcl $@ build/plots

$(PLOT_RUN)/pnoise/tt/pnoise.txt:
	@echo "plots: $@ is missing; make signoff writes it, or set PLOT_RUN to a whole run's spec folder"; exit 1

doc/conhat_pnoise.png: $(PLOT_RUN)/pnoise/tt/pnoise.txt plots/pnoise_plot.tcl plots/gnuplot.tcl | gnuplot-check
	tclsh plots/pnoise_plot.tcl $@ $(PLOT_RUN)

$(WAKE_RUN)/wake_envelope.txt: plots/wake_wave.tcl plots/conhat_plots.toml measure/macro.tcl benches/macro.sp \
		benches/macro_final.sp benches/tank_noise.sp build/seq/conhat_seq.vvp build/layout/conhat_core_merged.spice \
		$(wildcard circuits/*.spice) | gnuplot-check
	signoff sim plots/conhat_plots.toml wake_wave --corner tt --samples 0 --out build/plots/wake_tt

doc/conhat_wakeup.png: $(WAKE_RUN)/wake_envelope.txt plots/wake_plot.tcl plots/gnuplot.tcl | gnuplot-check
	tclsh plots/wake_plot.tcl $@ $(WAKE_RUN)
