PYTHON ?= python3
PDK_ROOT ?= /opt/pdk
XSCHEMRC := $(PDK_ROOT)/sky130A/libs.tech/xschem/xschemrc
CONFIG := signoff/amistep.toml

CELLS := amistep_coarse amistep_medium amistep_fine amistep_buffer amistep_comparator amistep_bias amistep_decode
NETLISTS := $(CELLS:%=build/xschem/%.spice)
LOOP_VVP := build/rtl/amistep_loop.vvp
OTHER_CORNERS := ss_cold ss_hot ff_cold

.PHONY: all setup schematics netlist rtl build test typ corners mc signoff core model logic datasheet clean

all: build

# SET-UP
setup: build/.setup
build/.setup: requirements.txt
	mkdir -p build
	$(PYTHON) -m pip install --quiet --disable-pip-version-check -r requirements.txt
	touch $@

# GENERATED SCHEMATICS
# The gain stages are drawn by scripts from their sizing tables; the other cells are drawn by hand.
schematics:
	$(PYTHON) xschem/gen/coarse.py xschem/gen/coarse.json xschem/amistep_coarse.sch
	cd xschem/gen && $(PYTHON) stage.py medium.json ../amistep_medium.sch
	cd xschem/gen && $(PYTHON) stage.py fine.json ../amistep_fine.sch

# NETLISTS
# xschem wants a writable ~/.xschem, and netlists are made one at a time because runs that
# start together can exit with no netlist.
netlist: $(NETLISTS)

build/xschem/%.spice: xschem/%.sch
	mkdir -p build/xschem $(HOME)/.xschem
	xschem -n -s -q -x --tcl 'set undo_type memory; set top_is_subckt 1' --rcfile $(XSCHEMRC) \
	  -o build/xschem -N $*.spice $< > build/xschem/$*.log 2>&1
	test -s $@ && grep -q '^\.subckt $* ' $@

.NOTPARALLEL: $(NETLISTS)

# LOOP LOGIC
rtl: $(LOOP_VVP)

$(LOOP_VVP): rtl/amistep_loop.sv
	mkdir -p build/rtl
	iverilog -g2012 -Wall -o $@ $<

build: setup netlist rtl

# PROJECT TESTS
test: build
	$(PYTHON) -m pytest -q tests

# SIMULATION RUNS
typ: build
	signoff sim $(CONFIG) gain --corner tt
	signoff sim $(CONFIG) loop --corner tt

corners: build
	for corner in $(OTHER_CORNERS); do \
	  signoff sim $(CONFIG) gain --corner $$corner || exit 1; \
	  signoff sim $(CONFIG) loop --corner $$corner || exit 1; \
	done

mc: build
	signoff sim $(CONFIG) gain --corner tt --samples 10
	signoff sim $(CONFIG) cmp --corner tt --samples 30

signoff: build
	signoff run $(CONFIG)

# LAYOUT
# The coarse stage is drawn by its Magic script in build/layout.
MAGICRC := $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
PYTHON_EXE ?= python3

core: build/layout/amistep_coarse.gds

build/layout/amistep_coarse.gds: layout/coarse.tcl
	rm -rf build/layout && mkdir -p build/layout
	cd build/layout && magic -dnull -noconsole -rcfile $(MAGICRC) ../../layout/coarse.tcl > coarse.log 2>&1
	test -s $@
	cd build/layout && $(PYTHON_EXE) ../../layout/png.py amistep_coarse.gds amistep_coarse.png $(PDK_ROOT)/sky130A/libs.tech/klayout/tech/sky130A.lyp

# NOT BUILT YET
model logic datasheet:
	@echo "make $@: not built yet; see signoff/pending"
	@exit 1

clean:
	rm -rf build
