PDK_ROOT ?= /opt/pdk
export PDK_ROOT

CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
BENCHES := startup tune push pdown macro pnoise

include synth/seq.mk

.PHONY: all typical test unit signoff pending $(BENCHES)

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
