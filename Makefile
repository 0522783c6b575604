# ALNRAILREF build and checks.
#   make        netlist every leaf block from its xschem schematic, then run the whole macro at tt
#   make test   everything CI runs: netlists, the project's own tests, signoff on every configuration
#   make crossings  the crossings, once, outside CI: benches/crossings.tcl writes doc/corners.md
#   make layout     the drawn core (biasblk + slowamp): build/layout/core.mag and core.gds
#   make datasheet  the datasheet's curves (doc/ds_*.png) from their runs, outside CI
#   make datasheet_table  the datasheet's tables from a sign-off run's values (VALUES=, RUN=)
SHELL := /bin/bash
BLOCKS := bandgap biasblk slowamp fastloop idac pdctl cmp
NETLISTS := $(BLOCKS:%=build/xschem/%.spice)
PYTHON ?= python3
XSCHEM := xschem -n -s -q -x --rcfile xschem/xschemrc

.PHONY: all netlists macro test unit signoff pending clean crossings layout datasheet datasheet_table
all: netlists macro

netlists: $(NETLISTS)

# xschem writes the block as a .subckt (top_is_subckt in xschem/xschemrc); it exits 0 even when it
# cannot read a symbol, so the netlist is checked for the .subckt line and for unresolved symbols.
build/xschem/%.spice: xschem/%.sch xschem/xschemrc
	@mkdir -p build/xschem $(HOME)/.xschem
	$(XSCHEM) -o build/xschem -N $*.spice $< > build/xschem/$*.log 2>&1 || { cat build/xschem/$*.log; exit 1; }
	@grep -q '^\.subckt $* ' $@ || { echo "no .subckt $* in $@"; rm -f $@; exit 1; }
	@! grep -iq 'symbol not found\|not found' build/xschem/$*.log || { cat build/xschem/$*.log; rm -f $@; exit 1; }

# The core's schematic netlist, for LVS against the drawn core and for its own row: the two leaf
# blocks and the hand-written level above them. It holds kit devices only (no ideal wire loads).
build/xschem/core.spice: build/xschem/biasblk.spice build/xschem/slowamp.spice netlist/core.spice
	cat $^ > $@

# The drawn core: one Magic Tcl script places and wires the kit's generated devices.
MAGICRC := $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
layout: build/layout/core.gds build/xschem/core.spice

build/layout/core.gds build/layout/core.mag &: layout/core.tcl
	@mkdir -p build/layout; rm -f build/layout/core.gds build/layout/core.mag
	magic -dnull -noconsole -rcfile $(MAGICRC) layout/core.tcl > build/layout/core.log 2>&1 < /dev/null || { tail -30 build/layout/core.log; exit 1; }
	@test -s build/layout/core.gds || { tail -30 build/layout/core.log; echo "no build/layout/core.gds"; exit 1; }

macro: netlists
	signoff sim signoff/alnrailref.toml macro --corner tt

clean:
	rm -rf build spec

# The project's own tests: the measurements that the benches make (tests/).
unit:
	$(PYTHON) tests/run.py

# Every configuration in signoff/, whole; it ends with its verdict. SIGNOFF OPEN exits 0 and
# counts as green only because every item that failed stands in signoff/pending.
signoff: netlists layout
	@set -e; for config in signoff/*.toml; do \
	  case $$config in *.limits.toml) continue;; esac; \
	  echo "== signoff run $$config"; signoff run $$config; done

pending:
	@echo "== signoff/pending: what is not met or not built yet"
	@cat signoff/pending

test: netlists unit signoff pending

# The crossings that the locked corners do not pair (ss with res and cap low, ff with them high,
# vdig against vin, the current DAC at codes 0 and 255 at its compliance limit), run once outside
# CI and not part of `make test`: about 7 minutes on 2 cores, on the drawn core's extraction (as
# sign-off simulates it) and the other blocks' schematics. The script writes its run folders
# under build/crossings/ and its table into doc/corners.md, and exits 1 when a figure is missed or
# FAILED.
crossings: netlists layout
	signoff extract signoff/core.toml core
	tclsh benches/crossings.tcl -j 2

# The datasheet's curves (doc/datasheet.md): each script in doc/plots/ writes its decks of the whole
# macro (the extracted core with the other blocks' schematics, as every row), runs ngspice (two at
# most at once) under build/datasheet/ and prints its figures; plot.py draws doc/ds_*.png from
# them (matplotlib). 17 minutes on 2 cores (2026-12-25), most of it the trim code's sweep.
DS_RUNS := psrr wake dc code load_step noise
datasheet: netlists layout
	signoff extract signoff/core.toml core
	@set -e; for run in $(DS_RUNS); do echo "== tclsh doc/plots/$$run.tcl"; tclsh doc/plots/$$run.tcl; done
	$(PYTHON) doc/plots/plot.py

# The datasheet's tables, from the values.csv of `signoff run signoff/alnrailref.toml`.
VALUES ?= spec/values.csv
RUN ?= `signoff run signoff/alnrailref.toml`
datasheet_table:
	tclsh doc/datasheet_table.tcl $(VALUES) "$(RUN)"
