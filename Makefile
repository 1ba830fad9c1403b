# Valdra build and sign-off

TCLSH ?= tclsh
MAGIC ?= magic
SIGNOFF ?= signoff
MAGICRC := $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
CONFIG := signoff/prs_core.toml

CELLS := comparator

.PHONY: all test unit views schematic netlist layout signoff update clean

# Sign off the PRS core from freshly built views
all: views signoff

# The unit tests simulate the fresh netlist, so it is built first
test: netlist unit layout signoff

unit: netlist
	@start=$$(date +%s); echo "== unit tests"; \
	$(TCLSH) tests/all.tcl; status=$$?; \
	echo "== unit tests took $$(( $$(date +%s) - start )) s"; exit $$status

views: schematic netlist layout

schematic:
	@start=$$(date +%s); echo "== schematics"; \
	$(TCLSH) bin/valdra schematic --out build/xschem || exit 1; \
	echo "== schematics took $$(( $$(date +%s) - start )) s"

netlist: schematic
	@start=$$(date +%s); echo "== netlists"; \
	for cell in $(CELLS); do $(TCLSH) bin/valdra netlist --cell $$cell || exit 1; done; \
	echo "== netlists took $$(( $$(date +%s) - start )) s"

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

# Copy fresh schematics over the committed ones
update: schematic
	cp build/xschem/*.sch build/xschem/*.sym design/xschem/

clean:
	rm -rf build spec
