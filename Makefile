PDK_ROOT ?= /opt/pdk
export PDK_ROOT
export PDK := ihp-sg13g2
PYTHON ?= python3
XSCHEMRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/xschem/xschemrc
CONFIG := signoff/txpll.toml

SCHEMATICS := $(wildcard cells/*.sch)
NETLISTS := $(patsubst cells/%.sch,build/cells/%.spice,$(SCHEMATICS))

.PHONY: all cells test loop signoff sim plots clean

all: cells layout

cells: $(NETLISTS)

# xschem exits 1 without a netlist when HOME has no .xschem folder
build/cells/%.spice: cells/%.sch
	@mkdir -p build/cells build/xschem-home/.xschem
	HOME=$(CURDIR)/build/xschem-home xschem -n -s -q -x --rcfile $(XSCHEMRC) \
	  --tcl 'set top_is_subckt 1; set undo_type memory' -o build/cells $<
	@grep -q '^\.subckt $*' $@ || { echo "no .subckt $* in $@"; rm -f $@; exit 1; }

test: cells
	$(PYTHON) -m pytest -q tests

loop: cells
	$(PYTHON) -m txpll.loop_bench --progress

sim: cells
	signoff sim $(CONFIG) $(BENCH) --corner $(or $(CORNER),tt)

signoff: cells
	signoff run $(CONFIG)

plots: cells
	$(PYTHON) -m txpll.plots

clean:
	rm -rf build

.PHONY: logic band-tables

# self-checking logic bench around the plant, and the Icarus reset test
logic:
	$(PYTHON) -m logic.bench

# band tables for the logic bench, from the vco bench circuit at both temperature ends of tt and ss
band-tables: cells
	$(PYTHON) -m logic.band_tables

.PHONY: layout ring-plot

MAGICRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc
PYTHON_EXE ?= python3

layout: build/layout/ring.gds

# one run writes every cell of the script, ring last
build/layout/ring.gds: layout/ring.tcl
	@mkdir -p build/layout
	cd build/layout && magic -dnull -noconsole -rcfile $(MAGICRC) ../../layout/ring.tcl > ring.log 2>&1 || { tail -20 ring.log; exit 1; }

# picture of the drawn ring, with klayout's python module
ring-plot: doc/ring_layout.png

doc/ring_layout.png: build/layout/ring.gds layout/plot.py
	$(PYTHON_EXE) layout/plot.py build/layout/ring.gds ring $@
