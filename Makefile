# ramres build

ROOT      := $(abspath .)
PDK_ROOT  ?= /opt/pdk
XSCHEMRC  := $(PDK_ROOT)/ihp-sg13g2/libs.tech/xschem/xschemrc
SPICEINIT := $(PDK_ROOT)/ihp-sg13g2/libs.tech/ngspice/.spiceinit
STDCELLS  := $(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell
PYTHON    ?= python3
CORNER    ?= tt

SCHEMATICS := $(wildcard xschem/*.sch)
NETLISTS   := $(patsubst xschem/%.sch,build/xschem/%.spice,$(SCHEMATICS))
LOGIC      := build/logic/ramres_ctrl.spice
MAGICRC    := $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc
LAYOUT     := build/layout/ringamp_core.gds
KLAYOUT_PY ?= $(or $(PYTHON_EXE),python3)

FLOW_HOME ?= /opt/orfs/flow

export PDK_ROOT
export PDK := ihp-sg13g2
export FLOW_HOME

# an interrupted rule must not leave a netlist that looks up to date
.DELETE_ON_ERROR:

.PHONY: all xschem logic logic-bench layout extract png block stage core corecodes model model-check flow test check signoff converge codes clean

all: xschem logic layout

xschem: $(NETLISTS)

# netlist one leaf cell as a subcircuit
build/xschem/%.spice: xschem/%.sch $(SCHEMATICS) $(wildcard xschem/*.sym)
	@mkdir -p build/xschem $(HOME)/.xschem
	@echo "xschem: $<"
	@cd xschem && xschem -n -s -q -x --rcfile $(XSCHEMRC) \
	  --tcl 'set undo_type memory; set top_is_subckt 1' \
	  -o $(ROOT)/build/xschem $(notdir $<) >/dev/null 2>&1
	@test -s $@ || { echo "xschem: no netlist for $<"; exit 1; }
	@! grep -q '^\*\*.*error' $@

logic: $(LOGIC)

# synthesise the control logic to the kit's standard cells
$(LOGIC): rtl/ramres_ctrl.sv rtl/synth.ys scripts/verilog_to_spice.py
	@mkdir -p build/logic
	@echo "yosys: rtl/ramres_ctrl.sv"
	@TMPDIR=/tmp yosys -q -l build/logic/yosys.log -s rtl/synth.ys
	@$(PYTHON) scripts/verilog_to_spice.py build/logic/ramres_ctrl.v $(STDCELLS)/spice/sg13g2_stdcell.spice > $@

# the control logic's Icarus bench and reset test on the RTL and the netlist, as signoff runs them;
# fails when either finds a failure or an unknown output
logic-bench: $(LOGIC)
	$(PYTHON) benches/logic.py --check

layout: $(LAYOUT)

# draw the core in Magic; the script writes its GDS into the folder it runs in
$(LAYOUT): $(wildcard layout/*.tcl)
	@mkdir -p build/layout
	@echo "magic: layout/ringamp_core.tcl"
	@cd build/layout && magic -dnull -noconsole -rcfile $(MAGICRC) $(ROOT)/layout/ringamp_core.tcl > magic.log 2>&1 \
	  || { tail -20 magic.log; exit 1; }
	@test -s $@ || { echo "magic: no $@"; tail -20 build/layout/magic.log; exit 1; }

# the core as signoff extracts it, for the benches run by hand
EXTRACTED := build/extracted/ringamp_core.spice
extract: $(EXTRACTED)
$(EXTRACTED): $(LAYOUT) build/xschem/ringamp_core.spice
	signoff extract signoff/ringamp_core.toml ringamp_core

# picture of the drawn core for the documents
png: $(LAYOUT)
	$(KLAYOUT_PY) scripts/layout_png.py $(LAYOUT) doc/ringamp_core_layout.png

# one block bench at one corner, in its own run folder
block: all
	@test -n "$(BENCH)" || { echo "usage: make block BENCH=name [CORNER=tt]"; exit 2; }
	@mkdir -p runs/blocks/$(BENCH)-$(CORNER)
	@cp $(SPICEINIT) runs/blocks/$(BENCH)-$(CORNER)/.spiceinit
	@$(PYTHON) scripts/corner_header.py $(CORNER) > runs/blocks/$(BENCH)-$(CORNER)/header.inc
	@for f in $(NETLISTS) $(wildcard $(LOGIC)); do echo ".include $(ROOT)/$$f"; done > runs/blocks/$(BENCH)-$(CORNER)/cells.inc
	@echo ".include $(STDCELLS)/spice/sg13g2_stdcell.spice" >> runs/blocks/$(BENCH)-$(CORNER)/cells.inc
	@cp benches/blocks/$(BENCH).sp runs/blocks/$(BENCH)-$(CORNER)/
	cd runs/blocks/$(BENCH)-$(CORNER) && ngspice -b $(BENCH).sp > $(BENCH).log 2>&1; \
	  rc=$$?; grep -E '^[a-z_0-9]+ = ' $(BENCH).log; exit $$rc

# the whole stage at one corner, through signoff
stage: all
	signoff sim signoff/ramres.toml settle --corner $(CORNER)

# the ringamp core alone in its loop, at one corner and code, and at every code
core: all $(EXTRACTED)
	scripts/core_run.sh $(CORNER) $(or $(CODE),13)

corecodes: all $(EXTRACTED)
	scripts/core_codes.sh $(CORNER) 4

# the model's block runs at one corner, and the same with its pipeline required to hit every code
model: all
	scripts/model_run.sh $(CORNER)

model-check: all
	scripts/model_run.sh $(CORNER) --check

# the control logic through the stock ORFS flow, routed and timed at both Liberty corners
flow:
	$(PYTHON) benches/flow.py

# every bias code at one corner, and settle at a tenth of the tolerance
codes: all
	$(PYTHON) scripts/stage_run.py codes --corner $(CORNER) --jobs 8

converge: all
	$(PYTHON) scripts/stage_run.py converge --corner tt --jobs 2

test:
	$(PYTHON) -m pytest -q tests

# signoff on every configuration in signoff/
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

signoff: all
	@status=0; for config in $(CONFIGS); do \
	  echo "signoff: $$config"; \
	  signoff run $$config || status=1; \
	done; exit $$status

# the whole test command: unit tests, then signoff
check: all
	$(PYTHON) -m pytest -q tests
	$(MAKE) --no-print-directory signoff

clean:
	rm -rf build runs
