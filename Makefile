export PDK := ihp-sg13g2
export PDK_ROOT ?= /opt/pdk
PYTHON ?= python3
XSCHEMRC := $(PDK_ROOT)/$(PDK)/libs.tech/xschem/xschemrc

CELLS := $(basename $(notdir $(wildcard xschem/*.sch)))
NETLISTS := $(CELLS:%=build/xschem/%.spice)

.PHONY: all xschem test signoff clean

all: xschem

xschem: $(NETLISTS)

# xschem exits 1 with no netlist when HOME has no .xschem folder
build/xschem/%.spice: xschem/%.sch xschem/%.sym
	@mkdir -p build/xschem $(HOME)/.xschem
	xschem -n -s -q -x --tcl 'set undo_type memory' --rcfile $(XSCHEMRC) -o build/xschem $< >build/xschem/$*.log 2>&1
	@grep -q '^\*\*\.subckt $* \|^\.subckt $* ' $@ || { echo "no subckt $* in $@"; rm -f $@; exit 1; }

# every configuration in signoff/ is run, and each process's cpu time goes to build/cpu_signoff.csv
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

test: all
	$(PYTHON) -m pytest -q tests
	$(PYTHON) scripts/cpu_monitor.py --out build/cpu_signoff.csv -- $(MAKE) --no-print-directory signoff

signoff:
	@status=0; for config in $(CONFIGS); do signoff run $$config || status=1; done; exit $$status

clean:
	rm -rf build

# block benches at crossed corners, outside the sign-off; results go to the design notes
CROSSING_BENCHES := comparator sampler headroom phase_generator dac

.PHONY: crossings

crossings: xschem
	signoff sim benches/crossings.toml $(CROSSING_BENCHES) -j 2

STDCELL := $(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell
STDCELL_LIB := $(STDCELL)/lib/sg13g2_stdcell_typ_1p20V_25C.lib
SEQUENCER_PORTS := CLK EN MODE CNT3 CNT2 CNT1 CNT0 RST VALID VDD VSS
SEQUENCER_SYNTH := read_slang rtl/sequencer.sv; synth -top sequencer -flatten
SEQUENCER_SYNTH += ; dfflibmap -liberty $(STDCELL_LIB); abc -liberty $(STDCELL_LIB)
SEQUENCER_SYNTH += ; hilomap -singleton -hicell sg13g2_tiehi L_HI -locell sg13g2_tielo L_LO; opt_clean -purge
SEQUENCER_SYNTH += ; tee -q -o build/sequencer/stat.txt stat -liberty $(STDCELL_LIB)
SEQUENCER_SYNTH += ; write_json build/sequencer/sequencer_gates.json

.PHONY: cosim gates

all: cosim gates

cosim: build/cosim/sequencer.so

# vlnggen names its library after the first source ending in .v, which is ".so" for SystemVerilog sources
build/cosim/sequencer.so: rtl/sequencer_cosim.sv rtl/sequencer.sv
	@rm -rf build/cosim && mkdir -p build/cosim
	cd build/cosim && ngspice vlnggen $(addprefix ../../,$^) >vlnggen.log 2>&1
	mv build/cosim/.so $@

gates: build/sequencer/sequencer_gates.spice

build/sequencer/sequencer_gates.spice: rtl/sequencer.sv scripts/gates_to_spice.py
	@mkdir -p build/sequencer
	yosys -q -l build/sequencer/yosys.log -p '$(SEQUENCER_SYNTH)'
	$(PYTHON) scripts/gates_to_spice.py build/sequencer/sequencer_gates.json $(STDCELL)/spice/sg13g2_stdcell.spice $@ \
		--top sequencer --name sequencer_gates --ports '$(SEQUENCER_PORTS)'

# drawn first resonator
MAGICRC := $(PDK_ROOT)/$(PDK)/libs.tech/magic/ihp-sg13g2.magicrc

.PHONY: layout

all: layout

# the layout with the leaf netlists that its LVS reads
layout: build/layout/resonator1.gds build/layout/sampler.spice \
	build/xschem/switch_n.spice build/xschem/switch_tg.spice build/xschem/ota.spice

build/layout/resonator1.gds: layout/resonator1.tcl
	@mkdir -p build/layout
	@rm -f $@
	magic -dnull -noconsole -rcfile $(MAGICRC) layout/resonator1.tcl >build/layout/magic.log 2>&1 </dev/null
	@! grep -q 'Error parsing' build/layout/magic.log || { grep 'Error parsing' build/layout/magic.log; exit 1; }
	@test -s $@ || { echo "magic wrote no $@ (build/layout/magic.log)"; exit 1; }

# the sign-off's schematic reader knows no isolbox, so LVS reads the sampler without it
build/layout/sampler.spice: build/xschem/sampler.spice
	@mkdir -p build/layout
	sed '/ isolbox /d' $< >$@
