ifndef PDK_ROOT
$(error PDK_ROOT must point at the process kits)
endif
PDK := ihp-sg13g2
export PDK_ROOT PDK

XSCHEMRC := $(PDK_ROOT)/$(PDK)/libs.tech/xschem/xschemrc
XSCHEM := xschem -n -s -q -x --rcfile $(XSCHEMRC) --tcl 'set undo_type memory; set top_is_subckt 1'

CELLS := $(basename $(notdir $(wildcard cells/*.sch)))
NETLISTS := $(CELLS:%=build/cells/%.spice)

.PHONY: all cells main test rules-test clean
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

rules-test:
	@test -n "$(PYTHON_EXE)" || { echo "PYTHON_EXE must name a Python with the klayout module"; exit 1; }
	$(PYTHON_EXE) tests/rules_test.py build/rules

test: cells rules-test
	@echo "open items (signoff/pending):"
	@cat signoff/pending
	@status=0; \
	for config in signoff/ota1.toml signoff/alamid.toml; do \
	  echo "signoff run $$config"; signoff run $$config || status=1; \
	done; \
	exit $$status

clean:
	rm -rf build

# crossings outside CI, recorded in doc/crossings.rst
CROSSING_CORNERS := slow_hot fast_cold fast_hot_low slow_bcs fast_wcs
CROSSING_BENCHES := bias refgen tgate comparator clockgen trim_dac ota1_loop ota2_loop ota1_noise trim startup
CROSSING_RUNS := $(foreach corner,$(CROSSING_CORNERS),$(foreach bench,$(CROSSING_BENCHES),$(bench).$(corner)))
CROSSING_RUNS += $(foreach corner,slow_cold fast_hot,trim_direction_code0.$(corner) trim_direction_code63.$(corner))
CROSSING_RUNS += $(foreach corner,tt fast_hot,swing_positive.$(corner) swing_negative.$(corner))
RZ_CORNERS := tt slow_cold fast_hot $(CROSSING_CORNERS)
CROSSING_RUNS += $(foreach corner,tt slow_cold fast_hot,ota1_loop.$(corner))
CROSSING_RUNS += $(RZ_CORNERS:%=ota1_loop_fixed_rz.%)

.PHONY: crossings
crossings: cells
	@mkdir -p build/crossings
	$(MAKE) $(CROSSING_RUNS:%=build/crossings/%.log)
	tclsh crossings/report.tcl build/crossings > doc/crossings.rst

# the fixed rppd variant of the nulling resistor, built in a patched copy of the tree
build/crossings/fixed_rz/.built:
	rm -rf $(@D) && mkdir -p $(@D)
	tar --exclude=./build --exclude=./.git -cf - . | tar -xf - -C $(@D)
	patch -d $(@D) -p1 < crossings/fixed_rz.patch
	$(MAKE) -C $(@D) schematics cells
	touch $@

build/crossings/ota1_loop_fixed_rz.%.log: build/crossings/fixed_rz/.built
	-cd build/crossings/fixed_rz && signoff sim crossings/alamid.toml ota1_loop --corner $* --out build/run.$* > ../$(@F) 2>&1

# a missed row is a result to record, so the run goes on
build/crossings/%.log:
	-signoff sim crossings/alamid.toml $(word 1,$(subst ., ,$*)) --corner $(word 2,$(subst ., ,$*)) --out build/crossings/$* > $@ 2>&1
