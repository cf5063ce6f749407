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

CELLS := $(patsubst cells/%.sch,%,$(wildcard cells/*.sch))
NETLISTS := $(CELLS:%=build/netlist/%.spice)
LAYOUTS := $(patsubst layout/%.tcl,build/layout/%.mag,$(wildcard layout/*.tcl))
MAGICRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc

.PHONY: all netlists layout layout-plot stimulus check-stimulus test check settle ron sleep spread crossings mismatch cputime results clean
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

layout: $(LAYOUTS)

# Draw each block in Magic, which writes its .mag and .gds in build/layout
build/layout/%.mag: layout/%.tcl
	@mkdir -p build/layout
	magic -dnull -noconsole -rcfile $(MAGICRC) $< </dev/null >build/layout/$*.log 2>&1 || { tail -20 build/layout/$*.log; exit 1; }
	@test -s $@ || { echo "magic wrote no layout for $*"; tail -20 build/layout/$*.log; exit 1; }

# Picture of the drawn OTA, from the GDS that magic writes beside the .mag
KLAYOUT_PYTHON ?= $(if $(PYTHON_EXE),$(PYTHON_EXE),$(PYTHON))
layout-plot: build/layout/ophab_ota.mag
	$(KLAYOUT_PYTHON) tools/plot_layout.py build/layout/ophab_ota.gds doc/ophab_ota.png

# Type the bench stimuli
stimulus:
	$(PYTHON) tools/stimgen.py benches/stim

check-stimulus:
	@rm -rf build/stimcheck && mkdir -p build/stimcheck
	@$(PYTHON) tools/stimgen.py build/stimcheck >/dev/null
	@for file in build/stimcheck/*.inc; do \
	  cmp -s $$file benches/stim/$$(basename $$file) || { echo "benches/stim/$$(basename $$file) differs from tools/stimgen.py"; exit 1; }; \
	done
	@for file in benches/stim/*.inc; do \
	  test -f build/stimcheck/$$(basename $$file) || { echo "$$file is not typed by tools/stimgen.py"; exit 1; }; \
	done; echo "check-stimulus: stimuli match tools/stimgen.py"

test:
	$(PYTHON) -m pytest -q meas/tests

# Whole check, as CI runs it
check: netlists layout check-stimulus test
	@status=0; for config in $(filter-out %.limits.toml,$(wildcard signoff/*.toml)); do \
	  echo "signoff run $$config"; signoff run $$config || status=1; \
	done; echo "signoff/pending:"; cat signoff/pending; exit $$status

# Main job: fast settling at typical, with its plot
settle: netlists
	signoff sim signoff/ophab.toml settle_fast --corner tt --samples 0
	$(PYTHON) tools/plot_settle.py build/signoff/ophab.sim.settle_fast/spec/settle_fast/tt/settle.txt doc/settle_fast_tt.png

# Records kept outside CI
ron: netlists
	$(PYTHON) tools/switch_ron.py doc/switch_ron.md

# Wake after 50 us of sleep at ff_hot, one long run
sleep: netlists
	$(PYTHON) tools/wake_sleep.py doc/wake_sleep.md

spread: netlists
	$(PYTHON) tools/branch_spread.py doc/branch_spread.md

crossings: netlists
	$(PYTHON) tools/record.py records/crossings.toml doc/crossings.md bsw scnet clkgen settle_fast loop_fast

mismatch: netlists
	$(PYTHON) tools/record.py records/mismatch.toml doc/lp_mismatch.md settle_lp loop_lp --corners tt,ss_cold --samples 10

# CPU table from a whole run: make cputime RUN=folder WALL=s CPU=s NAME="the run"
cputime:
	$(PYTHON) tools/cputime.py $(RUN) --wall $(WALL) --cpu $(CPU) --name "$(NAME)"

# README table of results from the last whole signoff run
results:
	$(PYTHON) tools/results.py README.md

clean:
	rm -rf build
