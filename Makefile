# oshin-shaper: netlists, benches and tests.
#   make            set-up, netlists and the whole sign-off run (the main job)
#   make check      set-up and the tests: product tools and the sequencer bench (the test command)
#   make netlists   xschem leaf cells -> build/cells/*.spice (what signoff simulates)
#   make signoff    the whole sign-off run (every bench at every corner)
#   make sim B=pulse C=tt   one bench at one corner, while designing
#   make layout     layout/csa_core.tcl (Magic) -> build/layout/csa_core.gds, EXTBlock added
#   make layout-png doc/csa_core_layout.png from that GDS (KLayout)
#   make extracted  csa_core extracted by signoff (Magic), parallel fingers joined by drawn instance
SHELL    := /bin/bash
PDK_ROOT ?= /opt/pdk
PDK      := ihp-sg13g2
export PDK_ROOT PDK
XSCHEMRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/xschem/xschemrc
CELLS    := $(basename $(notdir $(wildcard cells/*.sch)))
NETLISTS := $(addprefix build/cells/,$(addsuffix .spice,$(CELLS)))
B ?= pulse
C ?= tt
MAGICRC  := $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc
# KLayout's Python module (the machine's $PYTHON_EXE has it)
PYTHON_EXE ?= python3
LAYOUT   := build/layout/csa_core.gds
INSTANCES := build/layout/csa_core.instances
MERGED   := build/extracted/csa_core_merged.spice

.PHONY: all check setup netlists test signoff sim clean layout layout-png extracted
all: setup signoff

check: setup test

# Everything the project uses that a fresh machine of this kind may lack. The EDA tools
# (ngspice, xschem, Icarus, Verilator) and the IHP kit come with the machine; the script
# fails, never skips, when one of them is missing.
setup:
	@for t in make python3 bash; do command -v $$t >/dev/null || \
	  { apt-get update -qq && apt-get install -y -qq make python3 bash; break; }; done
	python3 -m pip install --quiet --disable-pip-version-check 'pytest>=8,<10' numpy 'matplotlib>=3.7,<4'
	@for t in ngspice xschem iverilog vvp verilator magic klayout yosys openroad signoff; do command -v $$t >/dev/null || \
	  { echo "missing tool: $$t"; exit 1; }; done
	@test -d $(PDK_ROOT)/ihp-sg13g2/libs.tech/ngspice || { echo "missing kit: $(PDK_ROOT)/ihp-sg13g2"; exit 1; }
	@test -f $(FLOW_HOME)/Makefile || { echo "missing: the OpenROAD flow (ORFS) at $(FLOW_HOME)"; exit 1; }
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

sim: netlists extracted
	signoff sim signoff/oshin.toml $(B) --corner $(C)

# Both configurations: the channel (every row, csa_core extracted) and the drawn core alone.
signoff: netlists extracted flow
	signoff run signoff/oshin.toml
	signoff run signoff/csa_core.toml

# csa_core's layout: the Magic script in batch (it deletes an old csa_core.mag itself), then
# the EXTBlock layer over the rppd resistors that Magic does not write. Magic exits 0 on a
# script error, so the GDS and the script's last line are checked.
layout: $(LAYOUT)

$(LAYOUT): layout/csa_core.tcl layout/extblock.py
	@mkdir -p build/layout
	rm -f build/layout/*.mag $@ $(INSTANCES)
	cd build/layout && magic -dnull -noconsole -rcfile $(MAGICRC) $(CURDIR)/layout/csa_core.tcl >magic.log 2>&1
	@grep -q '^csa_core: layout written' build/layout/magic.log && test -s $@ && test -s $(INSTANCES) || \
	  { echo "Magic did not finish layout/csa_core.tcl (build/layout/magic.log)"; exit 1; }
	$(PYTHON_EXE) layout/extblock.py $@ csa_core

# The channel's benches simulate csa_core from Magic's extraction (signoff extract, which also
# matches it with the schematic) with the fingers of each drawn instance joined into one device
# (layout/merge_fingers.py says why), from the instance list that the layout script writes beside
# the GDS; signoff/oshin.toml names that file.
extracted: $(MERGED)

$(MERGED): $(LAYOUT) $(INSTANCES) build/cells/csa_core.spice layout/merge_fingers.py
	signoff extract signoff/csa_core.toml csa_core
	python3 layout/merge_fingers.py build/extracted/csa_core.spice $(INSTANCES) build/cells/csa_core.spice $@

layout-png: $(LAYOUT)
	klayout -zz -rd gds_in=$(LAYOUT) -rd png_out=doc/csa_core_layout.png -r layout/png.py

clean:
	rm -rf build

# ---- real-number model (model/oshin_channel.sv; doc/model.md) --------------------------------
#   make model   the model and its pulse bench built in Verilator and in Icarus, one 100 fC pulse
#                at tt (model/params/tt.txt, noise on, fixed seed) run in both; the two
#                waveforms must be equal (build/model/); then the model woken from standby by
#                the sequencer (model/tb_wake.sv with rtl/oshin_seq.sv, Icarus), which prints
#                its wake-up figures
MODEL_SV   := model/oshin_channel.sv model/tb_pulse.sv
MODEL_ARGS := +oshin_params=$(CURDIR)/model/params/tt.txt +oshin_noise=1 +q_fc=100 +t_q_ns=2000 \
              +t_stop_ns=5000 +t_rst_ns=200 +i_leak_na=50
.PHONY: model
model:
	@mkdir -p build/model
	verilator --binary --timing -Wno-ZERODLY -Wno-fatal -O2 --Mdir build/model/obj \
	  --top-module tb_pulse -o tb_pulse $(MODEL_SV) >build/model/verilator.log 2>&1 || \
	  { cat build/model/verilator.log; exit 1; }
	iverilog -g2012 -o build/model/tb_pulse.vvp $(MODEL_SV)
	cd build/model && ./obj/tb_pulse $(MODEL_ARGS) +wave=pulse_verilator.txt
	cd build/model && vvp -n tb_pulse.vvp $(MODEL_ARGS) +wave=pulse_icarus.txt
	cmp build/model/pulse_verilator.txt build/model/pulse_icarus.txt
	@echo "model: Verilator and Icarus give the same 100 fC pulse (build/model/pulse_*.txt)"
	iverilog -g2012 -o build/model/tb_wake.vvp model/oshin_channel.sv rtl/oshin_cg.sv rtl/oshin_seq.sv model/tb_wake.sv
	cd build/model && vvp -n tb_wake.vvp +oshin_params=$(CURDIR)/model/params/tt.txt +oshin_noise=0

# ---- The sequencer's OpenROAD flow (release 0.3) ------------------------------------------
#   make flow   rtl/oshin_seq.sv through ORFS on ihp-sg13g2 (flow/config.mk) in build/flow, then
#               its routed netlist as SPICE (build/flow/oshin_seq_gates.spice; the committed
#               flow/oshin_seq_gates.spice must equal it: signoff's [[rebuilt]])
# The flow runs from build/flow (its WORK_HOME) and writes nothing into $(FLOW_HOME); two
# threads (NUM_CORES in flow/config.mk). Every run starts from an empty results folder, so the
# same sources give the same netlist.
FLOW_HOME ?= /opt/orfs/flow
FLOW_DIR  := build/flow
FLOW_RES  := $(FLOW_DIR)/results/ihp-sg13g2/oshin_seq/base
FLOW_SRC  := rtl/oshin_seq.sv flow/oshin_cg_sg13g2.v flow/config.mk flow/oshin_seq.sdc \
             flow/make_tracks.tcl flow/fastroute.tcl
STDCELL_SPICE := $(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice

.PHONY: flow
flow: $(FLOW_DIR)/oshin_seq_gates.spice

$(FLOW_RES)/6_final.odb: $(FLOW_SRC)
	@command -v openroad >/dev/null && command -v yosys >/dev/null && test -f $(FLOW_HOME)/Makefile || \
	  { echo "missing: openroad, yosys or the flow at $(FLOW_HOME)"; exit 1; }
	rm -rf $(FLOW_DIR)/results $(FLOW_DIR)/logs $(FLOW_DIR)/reports $(FLOW_DIR)/objects
	@mkdir -p $(FLOW_DIR)
	cd $(FLOW_DIR) && env -u MAKEFLAGS -u MAKELEVEL -u MFLAGS \
	  $(MAKE) -f $(FLOW_HOME)/Makefile DESIGN_CONFIG=$(CURDIR)/flow/config.mk >flow.log 2>&1 || \
	  { tail -40 flow.log; echo "the flow failed: $(FLOW_DIR)/flow.log"; exit 1; }
	@test -s $(FLOW_RES)/6_final.gds && test -s $(FLOW_RES)/6_final.spef && test -s $@ || \
	  { echo "the flow left no 6_final.odb, .gds or .spef in $(FLOW_RES)"; exit 1; }

$(FLOW_DIR)/oshin_seq_gates.spice: $(FLOW_RES)/6_final.odb flow/gates_spice.py
	cd $(FLOW_DIR) && printf '%s\n' 'read_db $(CURDIR)/$(FLOW_RES)/6_final.odb' \
	  'write_cdl -masters $(STDCELL_SPICE) oshin_seq.cdl' >write_cdl.tcl && \
	  openroad -exit -no_init -no_splash write_cdl.tcl >write_cdl.log 2>&1 || \
	  { cat write_cdl.log; exit 1; }
	python3 flow/gates_spice.py $(FLOW_DIR)/oshin_seq.cdl $(FLOW_RES)/6_final.spef $@
