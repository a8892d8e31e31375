# exvalo library build and checks

PYTHON ?= python3
EXVALO ?= $(PYTHON) -m exvalo.cli
SIGNOFF ?= signoff

# cells with sources, from cells/library.toml
CELLS := $(shell $(PYTHON) -c 'from exvalo import library; print(" ".join(n for n, c in library.read().items() if c.get("built")))')
GDS := $(CELLS:%=build/gds/%.gds)
LAYOUT_SOURCES := $(wildcard exvalo/*.py exvalo/layout/*.py) exvalo/layout/template.toml

# test cases that show the placer and router on netlists outside the library
CASES := nand2

.PHONY: all check test layout cases signoff pending views clean

# build the library
all: layout

layout: $(GDS)

# each cell's GDS from its netlist in cells/NAME/
.SECONDEXPANSION:
build/gds/%.gds: cells/$$*/$$*.spice $(LAYOUT_SOURCES)
	$(EXVALO) layout $*

# run the tests and the sign-off
check: test layout cases signoff

test:
	@echo "== unit tests"
	$(PYTHON) -m pytest -q tests

cases: build/gds/exvalo_tap.gds
	@echo "== test cases through exvalo check (drc, lvs)"
	@for case in $(CASES); do \
	    $(EXVALO) layout $$case --folder tests/cases --build build/cases || exit 1; \
	    $(EXVALO) check $$case --folder tests/cases --build build/cases --only drc,lvs || exit 1; \
	done

# print the pending list whatever the verdict
signoff: layout
	@echo "== signoff run signoff/exvalo.toml"
	@$(SIGNOFF) run signoff/exvalo.toml; status=$$?; \
	echo "== signoff/pending"; cat signoff/pending; exit $$status

pending:
	@echo "== signoff/pending"
	@cat signoff/pending

# copy built views to their tracked places; run by hand, never in CI
views: layout
	cp build/lef/*.lef lef/

clean:
	rm -rf build
