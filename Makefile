ifndef PDK_ROOT
$(error PDK_ROOT must point at the process kits)
endif
PDK := ihp-sg13g2
export PDK_ROOT PDK

XSCHEMRC := $(PDK_ROOT)/$(PDK)/libs.tech/xschem/xschemrc
XSCHEM := xschem -n -s -q -x --rcfile $(XSCHEMRC) --tcl 'set undo_type memory; set top_is_subckt 1'

CELLS := $(basename $(notdir $(wildcard cells/*.sch)))
NETLISTS := $(CELLS:%=build/cells/%.spice)

.PHONY: all cells layout rules main test rules-test clean
.DELETE_ON_ERROR:

all: cells

include cells/schematics.mk

cells: $(NETLISTS)

build/cells/%.spice: cells/%.sch $(wildcard cells/*.sym)
	@mkdir -p $(@D) $(HOME)/.xschem
	$(XSCHEM) -o $(@D) -N $(@F) $< || { rm -f $@; exit 1; }
	@grep -q '^\.subckt $* ' $@ || { echo "netlist of $* has no subcircuit"; rm -f $@; exit 1; }
	@! grep -qi 'is missing' $@ || { echo "netlist of $* has missing symbols"; rm -f $@; exit 1; }

# drawn cells: each script builds its cell in one Magic session, and the rule writes it
MAGIC := magic -dnull -noconsole -rcfile $(PDK_ROOT)/$(PDK)/libs.tech/magic/ihp-sg13g2.magicrc
LAYOUTS := ota cmfb trim_dac bias ota1

layout: $(LAYOUTS:%=build/layout/%.gds) $(LAYOUTS:%=build/layout/%.sim.spice)

build/layout/%.gds: layout/%.tcl layout/draw.tcl layout/marks.py
	@mkdir -p $(@D)
	@rm -f $@
	printf 'source layout/$*.tcl\nload $*\ngds write $@\nquit -noprompt\n' > build/layout/$*.run.tcl
	$(MAGIC) build/layout/$*.run.tcl > build/layout/$*.log 2>&1 || { cat build/layout/$*.log; exit 1; }
	@test -s $@ || { echo "magic wrote no $@"; cat build/layout/$*.log; exit 1; }
	$(PYTHON_EXE) layout/marks.py $@

build/layout/ota1.gds: layout/ota.tcl layout/cmfb.tcl layout/trim_dac.tcl

# the netlist that the benches simulate: Magic's extraction with parallel fingers merged
build/layout/%.sim.spice: build/layout/%.gds layout/merge_fingers.tcl layout/extract.toml $(NETLISTS)
	signoff extract layout/extract.toml $*
	tclsh layout/merge_fingers.tcl build/extracted/$*.spice $@

# the whole modulator at tt: the transistor record, the block runs and the model
HEADLINE := (density|power_mw|decision_errors|sndr_db|ones_error|x1_rms_error_mv|x2_rms_error_mv)
main: cells layout
	@mkdir -p build/main
	@echo "signoff sim signoff/alamid.toml modulator --corner tt, log in build/main/sim.log"
	@signoff sim signoff/alamid.toml modulator --corner tt --out build/main/run > build/main/sim.log 2>&1; \
	status=$$?; \
	grep -E '^$(HEADLINE) = ' build/main/run/spec/modulator/tt/command.log || status=1; \
	grep -E '^row .*(missed|not measured)' build/main/sim.log; \
	tail -1 build/main/sim.log; \
	exit $$status

rules-test:
	@test -n "$(PYTHON_EXE)" || { echo "PYTHON_EXE must name a Python with the klayout module"; exit 1; }
	$(PYTHON_EXE) tests/rules_test.py build/rules

.PHONY: sinefit-test
sinefit-test:
	tclsh tests/sinefit_test.tcl build/sinefit_test

.PHONY: parameters-test
parameters-test:
	tclsh tests/parameters_test.tcl build/parameters_test

.PHONY: follow-test
follow-test:
	tclsh tests/follow_test.tcl build/follow_test

# LU.b and wide-line spacing on the drawn first op-amp
rules: build/layout/ota1.gds
	@test -n "$(PYTHON_EXE)" || { echo "PYTHON_EXE must name a Python with the klayout module"; exit 1; }
	$(PYTHON_EXE) layout/rules.py $<

test: cells layout rules-test rules sinefit-test parameters-test follow-test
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
CROSSING_BENCHES := bias refgen tgate comparator clockgen trim_dac ota1_loop ota2_loop ota1_noise trim trim_settled startup
CROSSING_RUNS := $(foreach corner,$(CROSSING_CORNERS),$(foreach bench,$(CROSSING_BENCHES),$(bench).$(corner)))
CROSSING_RUNS += $(foreach corner,tt fast_hot,swing_positive.$(corner) swing_negative.$(corner))
CROSSING_RUNS += $(foreach corner,tt slow_cold fast_hot,trim_settled.$(corner))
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

# calibration logic: self-checking bench and reset test in Icarus, then the stock flow
LOGIC_DIR := $(if $(SIGNOFF_DIR),$(SIGNOFF_DIR),build/logic)
LOGIC_FIGURE := ^[a-z_]* = [0-9-][0-9.]*$$

.PHONY: logic-test logic-flow
logic-test:
	@mkdir -p $(LOGIC_DIR)
	iverilog -g2012 -o $(LOGIC_DIR)/cal_logic.vvp -s cal_logic_tb benches/logic/cal_logic_tb.sv rtl/calibration.sv model/alamid.sv
	iverilog -g2012 -o $(LOGIC_DIR)/cal_reset.vvp -s cal_reset_tb benches/logic/cal_reset_tb.sv rtl/calibration.sv
	@for bench in cal_logic cal_reset; do \
	  vvp -n $(LOGIC_DIR)/$$bench.vvp > $(LOGIC_DIR)/$$bench.log 2>&1 || { cat $(LOGIC_DIR)/$$bench.log >&2; exit 1; }; \
	  grep -v '$(LOGIC_FIGURE)' $(LOGIC_DIR)/$$bench.log >&2; \
	  grep '$(LOGIC_FIGURE)' $(LOGIC_DIR)/$$bench.log || { echo "$$bench printed no figure" >&2; exit 1; }; \
	done

logic-flow:
	tclsh flow/cal_flow.tcl

# datasheet tables and plots from the signoff runs of the last `make test`;
# RUN names that run in the text, e.g. make datasheet RUN="the CI run of commit 1234abc"
.PHONY: datasheet
datasheet:
	@test -n "$(RUN)" || { echo "RUN must name the run that made the figures"; exit 1; }
	signoff sim signoff/ota1.toml ota1_loop --schematic --out build/datasheet/ota1_schematic
	tclsh doc/results.tcl "$(RUN)" build/signoff/alamid build/signoff/ota1 build/datasheet/ota1_schematic
	tclsh doc/plots.tcl build/signoff/alamid

# model errors outside CI: each patch in a copy of the tree, the whole modulator bench at tt;
# a model error must fail model_x1_agreement or model_x2_agreement (recorded in doc/failures.rst)
MODEL_ERRORS := model_gain_low model_bandwidth_low

.PHONY: model-errors
model-errors: $(MODEL_ERRORS:%=build/model_errors/%.log)
	@for error in $(MODEL_ERRORS); do \
	  echo "$$error:"; grep -E 'model_x[12]_agreement|$(HEADLINE)' build/model_errors/$$error.log; \
	done

build/model_errors/%.log: tests/faults/%.patch
	rm -rf build/model_errors/$* && mkdir -p build/model_errors/$*
	tar --exclude=./build --exclude=./.git -cf - . | tar -xf - -C build/model_errors/$*
	patch -d build/model_errors/$* -p1 < $<
	$(MAKE) -C build/model_errors/$* cells layout
	-cd build/model_errors/$* && signoff sim signoff/alamid.toml modulator --corner tt --out build/run > ../$*.log 2>&1
