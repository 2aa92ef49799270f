# quellgen

CELL ?= qg_string4
CELLS := qg_string4 qg_vsslink
QUELLGEN := bin/quellgen
CONFIG := signoff/quellgen.toml
SOURCES := $(filter-out src/segment.tcl,$(wildcard src/*.tcl)) devices/npn.py

.PHONY: all cell views test tests signoff segment search review compare study clean

# build the default cell and print its sign-off verdict
all: cell
	@echo "make: sign-off of $(CELL): drawn checks"
	@signoff run $(CONFIG) --only lock,drc,lvs,pex,lef,original,rebuilt | tail -n 1

cell: build/gds/$(CELL).gds build/lef/$(CELL).lef build/wiring/$(CELL).left.lib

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

# wiring fed at either edge, a step of its own so that a planted layout fault still reaches LVS
build/wiring/%.left.lib build/wiring/%.right.lib: build/gds/%.gds src/sheet.py src/sheet.tcl
	$(QUELLGEN) wiring $*

# copy the built views over the committed ones
views: $(foreach cell,$(CELLS),build/lef/$(cell).lef)
	cp $^ lef/

# tests first, then the whole sign-off
test: tests signoff

tests: build/rules.tcl build/ring.tcl $(foreach cell,$(CELLS),build/gds/$(cell).gds build/lef/$(cell).lef build/wiring/$(cell).left.lib)
	tclsh tests/all.tcl

signoff: $(foreach cell,$(CELLS),build/gds/$(cell).gds build/lef/$(cell).lef build/wiring/$(cell).left.lib)
	tclsh tests/signoff.tcl $(CONFIG)

# every cell between the kit's pads and fillers, in both flips (report in build/segment/CELL.FLIP)
segment: build/rules.tcl $(foreach cell,$(CELLS),build/gds/$(cell).gds build/lef/$(cell).lef)
	tclsh src/segment.tcl $(CELLS)

# the area search of every cell, with its candidate count and wall time (build/search/CELL.csv)
search: build/rules.tcl build/ring.tcl
	for cell in $(CELLS); do $(QUELLGEN) search $$cell || exit 1; done

# the LLCDS and LLCDS2 mapping study: every mapping's R sweep, headroom, regions and pulse, and the
# mapping each cell takes (build/study/llcds.txt, llcds2.txt); then the fit of the thesis's equations
# against the cell mappings' sweeps
study:
	tclsh src/study.tcl
	tclsh src/optimum.tcl

clean:
	rm -rf build

# probe decks of the design review, run beside the kit's ngspice settings
review:
	mkdir -p build/review
	cp $(PDK_ROOT)/ihp-sg13g2/libs.tech/ngspice/.spiceinit tests/cases/review/*.sp tests/cases/review/*.inc build/review/
	cd build/review && for deck in *.sp; do echo "make review: $$deck"; PDK=ihp-sg13g2 ngspice -b $$deck 2>&1 | grep -E '^(vpeak|vplateau)_v|aborted' || true; done
	tclsh tests/cases/review/reverse_count.tcl
	tclsh tests/cases/review/reverse_options.tcl
	tclsh tests/cases/review/least_wiring.tcl
	tclsh tests/cases/review/link_substrate.tcl

# the dc and tlp benches on qg_string4 and on the kit's sg13g2_IOPadVdd (doc/comparison.rst)
compare: build/gds/qg_string4.gds
	tclsh benches/kit_netlist.tcl
	for corner in typ_25 leaky_125; do \
		for bench in string4_dc string4_tlp; do signoff sim $(CONFIG) $$bench --corner $$corner; done; \
		for bench in iopadvdd_dc iopadvdd_tlp; do signoff sim signoff/kit.toml $$bench --corner $$corner --at dir=-1,1; done; \
	done
