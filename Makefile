export PDK ?= ihp-sg13g2
export PDK_ROOT ?= /opt/pdk
PYTHON ?= python3
XSCHEMRC := $(PDK_ROOT)/$(PDK)/libs.tech/xschem/xschemrc

CELLS := $(basename $(notdir $(wildcard xschem/*.sch)))
NETLISTS := $(CELLS:%=build/xschem/%.spice)

.PHONY: all xschem test clean

all: xschem

xschem: $(NETLISTS)

# xschem exits 1 with no netlist when HOME has no .xschem folder
build/xschem/%.spice: xschem/%.sch xschem/%.sym
	@mkdir -p build/xschem $(HOME)/.xschem
	xschem -n -s -q -x --tcl 'set undo_type memory' --rcfile $(XSCHEMRC) -o build/xschem $< >build/xschem/$*.log 2>&1
	@grep -q '^\*\*\.subckt $* \|^\.subckt $* ' $@ || { echo "no subckt $* in $@"; rm -f $@; exit 1; }

# the sign-off's cpu time, children included, goes to build/signoff_time.txt
test: all
	$(PYTHON) -m pytest -q tests
	/usr/bin/time -f "%U %S %e" -o build/signoff_time.txt signoff run signoff/habra.toml

clean:
	rm -rf build
