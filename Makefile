PDK_ROOT ?= /opt/pdk
XSCHEMRC := $(PDK_ROOT)/sky130A/libs.tech/xschem/xschemrc
CELLS := $(basename $(notdir $(wildcard cells/*.sch)))
NETLISTS := $(CELLS:%=build/xschem/%.spice)
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

.PHONY: all netlist loop test clean

all: loop

netlist: $(NETLISTS)

build/xschem/%.spice: cells/%.sch
	@mkdir -p build/xschem $(HOME)/.xschem
	xschem -n -s -q -x --rcfile $(XSCHEMRC) -o build/xschem \
	  --tcl 'set top_is_subckt 1; set undo_type memory' $<
	@test -s $@

loop: netlist
	signoff sim signoff/dhole.toml loop --corner tt

test: netlist
	@status=0; \
	python3 -m pytest -q tests || status=1; \
	for config in $(CONFIGS); do signoff run $$config || status=1; done; \
	exit $$status

clean:
	rm -rf build
