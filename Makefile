# quellgen

CELL ?= qg_string4
CELLS := qg_string4
QUELLGEN := bin/quellgen
CONFIG := signoff/quellgen.toml
SOURCES := $(wildcard src/*.tcl) devices/npn.py

.PHONY: all cell views test tests signoff clean

# build the default cell and print its sign-off verdict
all: cell
	@echo "make: sign-off of $(CELL): drawn checks"
	@signoff run $(CONFIG) --only lock,drc,lvs,pex,lef,original,rebuilt | tail -n 1

cell: build/gds/$(CELL).gds build/lef/$(CELL).lef

build/rules.tcl: src/rules.tcl
	$(QUELLGEN) rules

build/ring.tcl: src/ring.tcl src/sidebands.py
	$(QUELLGEN) ring

# the stem appears twice in the schematic's path, which needs a second expansion
.SECONDEXPANSION:
build/gds/%.gds: cells/$$*/$$*.sch $(SOURCES) build/rules.tcl build/ring.tcl
	$(QUELLGEN) build $*

build/lef/%.lef: build/gds/%.gds src/views.tcl
	$(QUELLGEN) views $*

# copy the built views over the committed ones
views: $(foreach cell,$(CELLS),build/lef/$(cell).lef)
	cp $^ lef/

# tests first, then the whole sign-off
test: tests signoff

tests: build/rules.tcl build/ring.tcl
	tclsh tests/all.tcl

signoff: $(foreach cell,$(CELLS),build/gds/$(cell).gds build/lef/$(cell).lef)
	tclsh tests/signoff.tcl $(CONFIG)

clean:
	rm -rf build
