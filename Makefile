PDK_ROOT ?= /opt/pdk
export PDK_ROOT

CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
BENCHES := startup tune push pdown macro pnoise peak admittance
CROSSINGS := startup tune push macro

# L1 that puts the plain tank's small-signal f0 at code 011 and 0.8 V on the
# class-F3 tank's own (1211.5 MHz at tt, peak bench f0_ac; the class-F3
# tank runs at 1257.7 MHz there (peak bench), pulled up by its 3f0 peak)
PLAIN_LC_L1 := 5.91n

include synth/seq.mk

.PHONY: all typical test unit signoff pending crossings plain-lc $(BENCHES)

all: typical

typical: $(BENCHES)

$(BENCHES): seq-cosim
	signoff sim signoff/conhat.toml $@ --corner tt

test: unit signoff pending

unit: seq-check
	tclsh tests/pnoise/run.tcl

signoff: seq-cosim
	@for config in $(CONFIGS); do \
		echo "signoff run $$config"; \
		signoff run $$config || exit 1; \
	done

pending:
	@echo "open items (signoff/pending):"
	@cat signoff/pending

# outside signoff/, so CI does not run them; their results go in the design notes
crossings: seq-cosim
	signoff validate crossings/conhat_crossings.toml
	@for bench in $(CROSSINGS); do \
		echo "signoff sim crossings/conhat_crossings.toml $$bench"; \
		signoff sim crossings/conhat_crossings.toml $$bench || exit 1; \
	done

plain-lc: seq-cosim
	tclsh plain_lc/plain_lc.tcl circuits/conhat_vco.spice build/plain_lc/conhat_vco.spice $(PLAIN_LC_L1)
	signoff validate plain_lc/conhat_plain_lc.toml
	signoff sim plain_lc/conhat_plain_lc.toml pnoise --corner tt
