# oshin-shaper: netlists, benches and tests.
#   make netlists   xschem leaf cells -> build/cells/*.spice (what signoff simulates)
#   make test       product-code tests and logic checks (the README's test command calls this)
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

.PHONY: all netlists test signoff sim clean
all: netlists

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

sim: netlists
	signoff sim signoff/oshin.toml $(B) --corner $(C)

signoff: netlists
	signoff run signoff/oshin.toml

clean:
	rm -rf build
