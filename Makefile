# OPHAB build

ifeq ($(strip $(PDK_ROOT)),)
$(error PDK_ROOT is not set: point it at the folder that holds ihp-sg13g2, for example export PDK_ROOT=/opt/pdk)
endif
ifeq ($(wildcard $(PDK_ROOT)/ihp-sg13g2/libs.tech),)
$(error PDK_ROOT=$(PDK_ROOT) holds no ihp-sg13g2 kit)
endif
export PDK_ROOT
export PDK := ihp-sg13g2
PYTHON ?= python3
XSCHEMRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/xschem/xschemrc
MAGICRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc
KLAYOUT_PYTHON ?= $(or $(PYTHON_EXE),$(PYTHON))

CELLS := $(patsubst cells/%.sch,%,$(wildcard cells/*.sch))
NETLISTS := $(CELLS:%=build/netlist/%.spice)
LAYOUTS := $(patsubst layout/%.tcl,%,$(wildcard layout/*.tcl))

.PHONY: all netlists layout rules layout-plots stimulus check-stimulus model transfer-model test check settle ron sleep spread crossings mismatch cputime results clean
.DELETE_ON_ERROR:

all: netlists

netlists: $(NETLISTS)

# Netlist each leaf from its xschem schematic
build/netlist/%.spice: cells/%.sch
	@mkdir -p build/netlist $(HOME)/.xschem
	cd cells && xschem -n -s -q -x --rcfile $(XSCHEMRC) \
	  --tcl 'set undo_type memory; set top_is_subckt 1' -o $(CURDIR)/build/netlist $*.sch
	@test -s $@ || { echo "xschem wrote no netlist for $*"; exit 1; }
	@grep -q '^\.subckt $* ' $@ || { echo "netlist of $* has no .subckt line"; exit 1; }

layout: $(LAYOUTS:%=build/layout/%.mag) $(LAYOUTS:%=build/merged/%.spice)

# Draw each block from its Magic script, as .mag for signoff and .gds for the rule script
build/layout/%.mag build/layout/%.gds: layout/%.tcl
	@mkdir -p build/layout
	@rm -f build/layout/$*.mag build/layout/$*.gds
	cd build/layout && magic -dnull -noconsole -rcfile $(MAGICRC) $(CURDIR)/$< </dev/null >$*.log 2>&1 \
	  || { cat $*.log; exit 1; }
	@test -s build/layout/$*.mag && test -s build/layout/$*.gds \
	  || { cat build/layout/$*.log; echo "magic wrote no layout for $*"; exit 1; }
	@grep '^$*:' build/layout/$*.log

# The second-stage CMFB is drawn by the first-stage script
build/layout/ophab_cmfb2.mag build/layout/ophab_cmfb2.gds: layout/ophab_cmfb1.tcl

# Extract each drawn block as signoff's Magic run does (flat, capacitance only), then merge the
# fingers of each device into one instance for the benches
build/merged/%.spice: build/layout/%.mag build/netlist/%.spice tools/extract.tcl tools/merge_fingers.py
	@rm -rf build/extract/$* && mkdir -p build/extract/$* build/merged
	cd build/extract/$* && EXTRACT_CELL=$* EXTRACT_LAYOUT=$(CURDIR)/build/layout \
	  magic -dnull -noconsole -rcfile $(MAGICRC) $(CURDIR)/tools/extract.tcl </dev/null >extract.log 2>&1 \
	  || { cat extract.log; exit 1; }
	@grep -q '^extract: $*.spice written' build/extract/$*/extract.log && test -s build/extract/$*/$*.spice \
	  || { cat build/extract/$*/extract.log; echo "magic extracted no netlist of $*"; exit 1; }
	$(PYTHON) tools/merge_fingers.py build/extract/$*/$*.spice $@ --schematic build/netlist/$*.spice

# Latch-up and wide-metal spacing on every drawn block
rules: layout
	$(KLAYOUT_PYTHON) tools/rules.py $(LAYOUTS:%=build/layout/%.gds)

# Pictures of the drawn blocks
layout-plots: layout
	$(KLAYOUT_PYTHON) tools/plot_layout.py $(foreach cell,$(LAYOUTS),build/layout/$(cell).gds doc/$(cell).png)

# Type the bench stimuli
stimulus:
	$(PYTHON) tools/stimgen.py benches/stim

check-stimulus:
	@rm -rf build/stimcheck && mkdir -p build/stimcheck
	@$(PYTHON) tools/stimgen.py build/stimcheck >/dev/null
	@for file in build/stimcheck/*.inc build/stimcheck/*.tbl; do \
	  cmp -s $$file benches/stim/$$(basename $$file) || { echo "benches/stim/$$(basename $$file) differs from tools/stimgen.py"; exit 1; }; \
	done
	@for file in benches/stim/*.inc benches/stim/*.tbl; do \
	  test -f build/stimcheck/$$(basename $$file) || { echo "$$file is not typed by tools/stimgen.py"; exit 1; }; \
	done; echo "check-stimulus: stimuli match tools/stimgen.py"

# Real-number model in Verilator, built on two jobs beside the other designers' runs
MODEL := build/model/ophab_model

model: $(MODEL)

$(MODEL): model/ophab.sv model/main.cpp
	@rm -rf build/model/obj && mkdir -p build/model
	verilator --cc --exe --build -j 2 -Wall --top-module ophab --Mdir build/model/obj -o ../ophab_model \
	  -MAKEFLAGS "OPT_FAST=-O2 OPT_SLOW=-O2 OPT_GLOBAL=-O2" model/ophab.sv model/main.cpp >build/model/build.log 2>&1 \
	  || { cat build/model/build.log; exit 1; }
	@test -x $@ || { echo "verilator built no $@"; exit 1; }

# Model transfer over the whole input range, filled at tt by the model bench unless PARAMS names a file
TRANSFER_RUN := build/signoff/model_transfer
transfer-model: netlists layout $(MODEL)
	@if [ -z "$(PARAMS)" ]; then rm -rf $(TRANSFER_RUN) && \
	  signoff sim signoff/ophab.toml model --corner tt --out $(TRANSFER_RUN); fi
	$(PYTHON) tools/model_transfer.py $(or $(PARAMS),$(TRANSFER_RUN)/spec/model/tt/model_params.txt) \
	  --model $(MODEL) --record records/model_transfer.md --plot doc/model_transfer.png \
	  --run "$(if $(PARAMS),$(PARAMS),the model bench at tt on commit $$(git rev-parse --short HEAD))"

test: $(MODEL)
	$(PYTHON) -m pytest -q meas/tests tests

# Whole check, as CI runs it
check: netlists layout check-stimulus model test
	@status=0; $(MAKE) --no-print-directory rules || status=1; \
	for config in $(filter-out %.limits.toml,$(wildcard signoff/*.toml)); do \
	  echo "signoff run $$config"; signoff run $$config || status=1; \
	done; echo "signoff/pending:"; cat signoff/pending; exit $$status

# Main job: fast settling at typical, with its plot
settle: netlists layout
	signoff sim signoff/ophab.toml settle_fast --corner tt --samples 0
	$(PYTHON) tools/plot_settle.py build/signoff/ophab.sim.settle_fast/spec/settle_fast/tt/settle.txt doc/settle_fast_tt.png

# Records kept outside CI
ron: netlists layout
	$(PYTHON) tools/switch_ron.py doc/switch_ron.md

# Wake after 50 us of sleep at ff_hot, one long run
sleep: netlists layout
	$(PYTHON) tools/wake_sleep.py doc/wake_sleep.md

spread: netlists layout
	$(PYTHON) tools/branch_spread.py doc/branch_spread.md

crossings: netlists layout
	$(PYTHON) tools/record.py records/crossings.toml doc/crossings.md bsw scnet clkgen boost settle_fast loop_fast

mismatch: netlists layout
	$(PYTHON) tools/record.py records/mismatch.toml doc/lp_mismatch.md settle_lp loop_lp --corners tt,ss_cold --samples 10

# CPU table from a whole run: make cputime RUN="folders" WALL=s CPU=s CORES=n FACTOR=f NAME="the run"
cputime:
	$(PYTHON) tools/cputime.py $(RUN) --wall $(WALL) --cpu $(CPU) --cores $(CORES) --factor $(FACTOR) --name "$(NAME)"

# README table of results from the last whole signoff run
results:
	$(PYTHON) tools/results.py README.md

clean:
	rm -rf build
