# oshin-shaper: netlists, benches and tests.
#   make            set-up, netlists and the whole sign-off run (the main job)
#   make check      set-up and the tests: product tools and the sequencer bench (the test command)
#   make netlists   xschem leaf cells -> build/cells/*.spice (what signoff simulates)
#   make signoff    the whole sign-off run (every bench at every corner)
#   make sim B=pulse C=tt   one bench at one corner, while designing
SHELL    := /bin/bash
PDK_ROOT ?= /opt/pdk
PDK      := ihp-sg13g2
export PDK_ROOT PDK
XSCHEMRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/xschem/xschemrc
CELLS    := $(basename $(notdir $(wildcard cells/*.sch)))
NETLISTS := $(addprefix build/cells/,$(addsuffix .spice,$(CELLS)))
B ?= pulse
C ?= tt

.PHONY: all check setup netlists test signoff sim clean
all: setup signoff

check: setup test

# Everything the project uses that a fresh machine of this kind may lack. The EDA tools
# (ngspice, xschem, Icarus, Verilator) and the IHP kit come with the machine; the script
# fails, never skips, when one of them is missing.
setup:
	@for t in make python3 bash; do command -v $$t >/dev/null || \
	  { apt-get update -qq && apt-get install -y -qq make python3 bash; break; }; done
	python3 -m pip install --quiet --disable-pip-version-check 'pytest>=8,<10' numpy
	@for t in ngspice xschem iverilog vvp verilator signoff; do command -v $$t >/dev/null || \
	  { echo "missing tool: $$t"; exit 1; }; done
	@test -d $(PDK_ROOT)/ihp-sg13g2/libs.tech/ngspice || { echo "missing kit: $(PDK_ROOT)/ihp-sg13g2"; exit 1; }
	@mkdir -p $(HOME)/.xschem

netlists: $(NETLISTS)

# xschem needs a ~/.xschem folder (CI runs with an empty HOME) and must not start
# many instances in one second, so cells are netlisted one after another.
build/cells/%.spice: cells/%.sch
	@mkdir -p build/cells $(HOME)/.xschem
	xschem -n -s -q -x --rcfile $(XSCHEMRC) --tcl 'set top_is_subckt 1; set undo_type memory' \
	  -o $(CURDIR)/build/cells $< >build/cells/$*.log 2>&1
	@grep -q '^\.subckt $* ' $@ || { echo "netlist of $* is missing or cut off"; exit 1; }

test: netlists
	python3 -m pytest -q tools/tests
	bash tb/run.sh

sim: netlists
	signoff sim signoff/oshin.toml $(B) --corner $(C)

signoff: netlists
	signoff run signoff/oshin.toml

clean:
	rm -rf build
