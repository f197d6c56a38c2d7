ifndef PDK_ROOT
$(error PDK_ROOT must point at the process kits)
endif
PDK := ihp-sg13g2
export PDK_ROOT PDK

XSCHEMRC := $(PDK_ROOT)/$(PDK)/libs.tech/xschem/xschemrc
XSCHEM := xschem -n -s -q -x --rcfile $(XSCHEMRC) --tcl 'set undo_type memory; set top_is_subckt 1'

CELLS := $(basename $(notdir $(wildcard cells/*.sch)))
NETLISTS := $(CELLS:%=build/cells/%.spice)

.PHONY: all cells main test clean
.DELETE_ON_ERROR:

all: cells

include cells/schematics.mk

cells: $(NETLISTS)

build/cells/%.spice: cells/%.sch $(wildcard cells/*.sym)
	@mkdir -p $(@D) $(HOME)/.xschem
	$(XSCHEM) -o $(@D) -N $(@F) $< || { rm -f $@; exit 1; }
	@grep -q '^\.subckt $* ' $@ || { echo "netlist of $* has no subcircuit"; rm -f $@; exit 1; }
	@! grep -qi 'is missing' $@ || { echo "netlist of $* has missing symbols"; rm -f $@; exit 1; }

main: cells
	signoff sim signoff/alamid.toml modulator --corner tt

test: cells
	@echo "open items (signoff/pending):"
	@cat signoff/pending
	@status=0; \
	for config in signoff/ota1.toml signoff/alamid.toml; do \
	  echo "signoff run $$config"; signoff run $$config || status=1; \
	done; \
	exit $$status

clean:
	rm -rf build
