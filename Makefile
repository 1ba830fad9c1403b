# Valdra build and sign-off

TCLSH ?= tclsh
MAGIC ?= magic
SIGNOFF ?= signoff
MAGICRC := $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
CONFIG := signoff/prs_core.toml

CELLS := comparator tgate dac_unit sampler

.PHONY: all test unit sizing views schematic netlist benches decks layout signoff update clean

# Sign off the PRS core from freshly built sizing and views
all: sizing views signoff

# The unit tests simulate the fresh netlists and extract the fresh layouts, so both are built first
test: sizing netlist benches layout unit signoff

# Characterise the kit and size the core into build/sizing. The views are
# drawn from the committed design/sizes.tcl, which sign-off holds to the
# fresh one.
sizing: build/sizing/sizes.tcl

build/sizing/process.tcl: design/targets.tcl lib/valdra/characterise.tcl
	@start=$$(date +%s); echo "== characterise"; mkdir -p build/sizing; \
	$(TCLSH) bin/valdra characterise --out $@ || exit 1; \
	echo "== characterise took $$(( $$(date +%s) - start )) s"

build/sizing/sizes.tcl: build/sizing/process.tcl design/targets.tcl signoff/prs_core.limits.toml \
		lib/valdra/size.tcl lib/valdra/size_loop.tcl lib/valdra/size_switches.tcl \
		lib/valdra/size_comparator.tcl lib/valdra/size_note.tcl lib/valdra/prs.tcl lib/valdra/comparator.tcl
	@start=$$(date +%s); echo "== size"; \
	$(TCLSH) bin/valdra size --process build/sizing/process.tcl --sizes $@ --doc build/sizing/sizing.md || exit 1; \
	echo "== size took $$(( $$(date +%s) - start )) s"

unit: netlist
	@start=$$(date +%s); echo "== unit tests"; \
	$(TCLSH) tests/all.tcl; status=$$?; \
	echo "== unit tests took $$(( $$(date +%s) - start )) s"; exit $$status

views: schematic netlist benches layout

schematic:
	@start=$$(date +%s); echo "== schematics"; \
	$(TCLSH) bin/valdra schematic --out build/xschem || exit 1; \
	echo "== schematics took $$(( $$(date +%s) - start )) s"

netlist: schematic
	@start=$$(date +%s); echo "== netlists"; \
	for cell in $(CELLS); do $(TCLSH) bin/valdra netlist --cell $$cell || exit 1; done; \
	echo "== netlists took $$(( $$(date +%s) - start )) s"

# Write the testbenches and netlist each into its deck
benches: schematic
	@start=$$(date +%s); echo "== testbenches"; \
	$(TCLSH) bin/valdra bench --out build/xschem || exit 1; \
	for bench in build/xschem/tb_*.sch; do $(TCLSH) bin/valdra netlist --schematic $$bench --out build/benches || exit 1; done; \
	echo "== testbenches took $$(( $$(date +%s) - start )) s"

# Copy the fresh decks over the committed ones
decks: benches
	cp build/benches/*.sp benches/

# Magic exits 0 even when its script fails, so the old GDS is removed first
# and the log is searched for the error
layout:
	@start=$$(date +%s); echo "== layouts"; mkdir -p build/layout; \
	for cell in $(CELLS); do \
	  rm -f build/layout/$$cell.gds build/layout/$$cell.mag; \
	  $(MAGIC) -dnull -noconsole -rcfile $(MAGICRC) layout/$$cell.tcl </dev/null > build/layout/$$cell.log 2>&1 \
	    || { tail -n 30 build/layout/$$cell.log; echo "layout of $$cell failed"; exit 1; }; \
	  if grep -q "^Error" build/layout/$$cell.log; then \
	    tail -n 30 build/layout/$$cell.log; rm -f build/layout/$$cell.gds; echo "layout of $$cell failed"; exit 1; fi; \
	  test -s build/layout/$$cell.gds || { tail -n 30 build/layout/$$cell.log; echo "layout of $$cell wrote no GDS"; exit 1; }; \
	done; \
	echo "== layouts took $$(( $$(date +%s) - start )) s"

signoff:
	@start=$$(date +%s); echo "== signoff run $(CONFIG)"; \
	$(SIGNOFF) run $(CONFIG); status=$$?; \
	echo "== signoff took $$(( $$(date +%s) - start )) s"; exit $$status

# Copy the fresh sizing and schematics over the committed ones
update: sizing
	cp build/sizing/process.tcl build/sizing/sizes.tcl design/
	cp build/sizing/sizing.md doc/
	$(MAKE) decks
	cp build/xschem/*.sch build/xschem/*.sym design/xschem/

clean:
	rm -rf build spec
