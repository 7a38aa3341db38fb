PDK_ROOT ?= /opt/pdk
FLOW_HOME ?= /opt/orfs/flow
PYTHON ?= python3
XSCHEMRC := $(PDK_ROOT)/sky130A/libs.tech/xschem/xschemrc
MAGICRC := $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
CELLS := $(basename $(notdir $(wildcard cells/*.sch)))
NETLISTS := $(CELLS:%=build/xschem/%.spice)
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
TOOLS := ngspice xschem magic iverilog vvp openroad yosys signoff
CROSSINGS := ss_cold ff_hot_low ss_passives_low ff_passives_high
CROSSING_BENCHES := vco div pump spe

.PHONY: all tools setup netlist layout extraction loop flow test crossings cpu clean

all: loop

tools:
	@for tool in $(TOOLS); do \
	  command -v $$tool >/dev/null || { echo "make: $$tool is needed on PATH and was not found" >&2; exit 1; }; \
	done
	@test -f $(XSCHEMRC) || { echo "make: no sky130A xschemrc under PDK_ROOT=$(PDK_ROOT)" >&2; exit 1; }
	@test -f $(MAGICRC) || { echo "make: no sky130A magicrc under PDK_ROOT=$(PDK_ROOT)" >&2; exit 1; }

setup: tools
	@$(PYTHON) -c "import numpy, pytest" 2>/dev/null || $(PYTHON) -m pip install -q -r requirements.txt
	@$(PYTHON) -c "import numpy, pytest" || { echo "make: numpy and pytest could not be installed for $(PYTHON)" >&2; exit 1; }

netlist: tools $(NETLISTS)

build/xschem/%.spice: cells/%.sch
	@mkdir -p build/xschem $(HOME)/.xschem
	xschem -n -s -q -x --rcfile $(XSCHEMRC) -o build/xschem \
	  --tcl 'set top_is_subckt 1; set undo_type memory' $<
	@test -s $@

layout: tools build/layout/pump.gds

# magic refuses to overwrite a cell left by an earlier run, so every run starts in an empty folder
build/layout/pump.gds: layout/pump.tcl
	@rm -rf build/layout && mkdir -p build/layout
	cd build/layout && magic -dnull -noconsole -rcfile $(MAGICRC) ../../layout/pump.tcl </dev/null >pump.log 2>&1; \
	  if grep -q "Error parsing" pump.log || [ ! -s pump.gds ]; then tail -5 pump.log >&2; rm -f pump.gds; exit 1; fi

# Magic's flat netlist holds every finger as a transistor; the benches take it merged back into the
# schematic's instances, which runs about 2.5 times faster
extraction: netlist layout build/layout/pump_reduced.spice

build/layout/pump_reduced.spice: build/layout/pump.gds build/xschem/pump.spice tools/reduce_extraction.py
	signoff extract -D pump_extracted= signoff/pump.toml pump
	$(PYTHON) tools/reduce_extraction.py build/extracted/pump.spice build/xschem/pump.spice $@

loop: setup netlist extraction
	signoff sim signoff/dhole.toml loop --corner tt

# pll_ctrl through OpenROAD-flow-scripts under $(FLOW_HOME), in build/flow/run
flow: tools
	FLOW_HOME=$(FLOW_HOME) $(PYTHON) benches/flow.py

# the configurations run side by side, so that the drawn pump's samples fill the cores while the
# loop benches finish; each log is printed whole when both are done
test: setup netlist layout extraction
	@status=0; \
	$(PYTHON) -m pytest -q tests || status=1; \
	mkdir -p build/logs; \
	for config in $(CONFIGS); do \
	  name=$$(basename $$config .toml); rm -f build/logs/$$name.status; \
	  ( signoff run $$config > build/logs/$$name.log 2>&1; echo $$? > build/logs/$$name.status ) & \
	done; \
	wait; \
	for config in $(CONFIGS); do \
	  name=$$(basename $$config .toml); cat build/logs/$$name.log; \
	  [ "$$(cat build/logs/$$name.status 2>/dev/null)" = 0 ] || { echo "make: signoff run $$config failed"; status=1; }; \
	done; \
	exit $$status

# outside CI: each block's shortest bench at the crossings of the specification's ranges
crossings: setup netlist
	@mkdir -p build/crossings
	@for corner in $(CROSSINGS); do for bench in $(CROSSING_BENCHES); do \
	  signoff sim benches/crossings.toml $$bench --corner $$corner --samples 0 \
	    > build/crossings/$$bench.$$corner.log 2>&1; \
	  echo "$$bench $$corner: exit $$?"; \
	done; done

# outside CI: CPU time of every bench and layout check, one signoff run or sim each
cpu: setup netlist layout extraction
	$(PYTHON) tools/cpu_table.py $(CONFIGS)

clean:
	rm -rf build
