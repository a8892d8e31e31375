# exvalo library build and checks

PYTHON ?= python3
EXVALO ?= $(PYTHON) -m exvalo.cli
SIGNOFF ?= signoff

# routing passes of every layout; empty leaves the router's own count
PASSES ?=
LAYOUT_OPTIONS = $(if $(PASSES),--passes $(PASSES))

# configuration and options of the signoff step
SIGNOFF_CONFIG ?= signoff/exvalo.toml
SIGNOFF_OPTIONS ?=

# steps of make check, in their order
STEPS ?= prove layout cases char midpoints test study-check signoff

# environment that make check builds for itself
VENV := build/venv
VENV_PYTHON := $(abspath $(VENV))/bin/python
VENV_READY := $(VENV)/ready

# packages that the project imports, as pyproject.toml names them
REQUIREMENTS = $(shell $(PYTHON) -c 'import tomllib; project = tomllib.load(open("pyproject.toml", "rb"))["project"]; print(" ".join(project["dependencies"] + sum(project["optional-dependencies"].values(), [])))')

# matplotlib's settings and font cache, kept out of HOME
export MPLCONFIGDIR := $(abspath build/matplotlib)

# cells with sources, from cells/library.toml
CELLS := $(shell $(PYTHON) -c 'from exvalo import library; print(" ".join(n for n, c in library.read().items() if c.get("built")))')
GDS := $(CELLS:%=build/gds/%.gds)

# cells that exvalo synth makes, and every cell with a function to prove
SYNTHESISED := $(shell $(PYTHON) -c 'from exvalo import library; print(" ".join(n for n, c in library.read().items() if c.get("style") in ("dvl", "cmos")))')
PROVED := $(shell $(PYTHON) -c 'from exvalo import library; print(" ".join(n for n, c in library.read().items() if c.get("functions") and (c.get("built") or c.get("style") in ("dvl", "cmos"))))')
LAYOUT_SOURCES := $(wildcard exvalo/*.py exvalo/layout/*.py) exvalo/layout/template.toml

# test cases that show the placer and router on netlists outside the library
CASES := nand2 inv_narrow folded tgate mux2

.PHONY: all check check-steps venv test layout char midpoints cases synth prove study study-check signoff pending views widths clean

# Later steps take what was built as it stands. -o keeps make from
# remaking a prerequisite, so a layout that failed is not tried again and
# does not stop the steps that follow it.
AS_BUILT = -o layout $(GDS:%=-o %) -o $(VENV_READY)

# Build the library: every layout, two at a time, then the Liberty and
# Verilog views of the cells that were laid out. Exit non-zero when any
# layout or the views failed.
all:
	@$(MAKE) --no-print-directory -k -j2 layout; layout=$$?; \
	$(MAKE) --no-print-directory $(AS_BUILT) char; char=$$?; \
	[ $$layout -eq 0 ] && [ $$char -eq 0 ]

layout: $(GDS)

# each cell's GDS from its netlist in cells/NAME/
.SECONDEXPANSION:
build/gds/%.gds: cells/$$*/$$*.spice $(LAYOUT_SOURCES)
	$(EXVALO) layout $* $(LAYOUT_OPTIONS)

# run the tests and the sign-off with the environment's interpreter
check: $(VENV_READY)
	@$(MAKE) --no-print-directory check-steps PYTHON=$(VENV_PYTHON)

# Run every step in order, and go on past one that fails. The layouts run
# two at a time with -k. Each later step takes what was built, and the
# target fails at the end when any step failed. Only the steps after char
# keep it from being remade, because -o char would skip char itself.
check-steps:
	@failed=""; \
	for step in $(STEPS); do \
	    started=$$(date +%s); \
	    case $$step in \
	        layout) arguments="-k -j2 layout" ;; \
	        char) arguments="$(AS_BUILT) char" ;; \
	        *) arguments="$(AS_BUILT) -o char $$step" ;; \
	    esac; \
	    if $(MAKE) --no-print-directory $$arguments; then verdict=passed; \
	    else verdict=failed; failed="$$failed $$step"; fi; \
	    echo "== $$step $$verdict in $$(( $$(date +%s) - started )) s"; \
	done; \
	if [ -n "$$failed" ]; then echo "== make check: failed steps:$$failed"; exit 1; fi; \
	echo "== make check: every step passed"

# make the environment and install what is missing from it
venv: $(VENV_READY)

# The environment sees the system's site packages, so that the klayout
# module that comes with KLayout is used where it is installed. pip leaves
# a requirement that is already met alone, says where it found it, and
# keeps no cache in HOME.
$(VENV_READY): pyproject.toml
	@echo "== Python environment in $(VENV)"
	@$(PYTHON) -c 'import sys; sys.exit(0 if sys.version_info >= (3, 11) else "exvalo needs Python 3.11 or newer, not " + sys.version.split()[0])'
	$(PYTHON) -m venv --system-site-packages $(VENV)
	$(VENV_PYTHON) -m pip install --no-cache-dir --disable-pip-version-check $(foreach requirement,$(REQUIREMENTS),"$(requirement)")
	@touch $@

# Liberty and Verilog views of every built cell with a function, from the
# extracted layouts, both corners in parallel
char: layout
	@echo "== exvalo char at typ and slow"
	$(EXVALO) char --corners typ,slow

# simulate every arc of the extracted cells between index points and
# compare it with the committed Liberty; a miss fails unless
# signoff/pending lists it
midpoints:
	@echo "== exvalo midpoints at typ and slow"
	$(EXVALO) midpoints --corners typ,slow

test:
	@echo "== unit tests"
	$(PYTHON) -m pytest -q tests

# lay out and check every case, and fail at the end for any that failed
cases: build/gds/exvalo_tap.gds
	@echo "== test cases through exvalo check (drc, lvs)"
	@failed=""; \
	for case in $(CASES); do \
	    $(EXVALO) layout $$case --folder tests/cases --build build/cases $(LAYOUT_OPTIONS) && \
	    $(EXVALO) check $$case --folder tests/cases --build build/cases --only drc,lvs || failed="$$failed $$case"; \
	done; \
	if [ -n "$$failed" ]; then echo "== test cases failed:$$failed"; exit 1; fi

# re-synthesise every dvl and cmos cell into cells/; run by hand after a
# change that is meant to move the schematics
synth: $(VENV_READY)
	@echo "== exvalo synth of $(words $(SYNTHESISED)) cells into cells/"
	@for cell in $(SYNTHESISED); do \
	    $(VENV_PYTHON) -m exvalo.cli synth --name $$cell || exit 1; \
	done

# prove every committed netlist that has a function against it, and fail
# at the end for any proof that failed
prove: $(VENV_READY)
	@echo "== exvalo prove of $(words $(PROVED)) cells"
	@failed=""; \
	for cell in $(PROVED); do \
	    $(VENV_PYTHON) -m exvalo.cli prove $$cell || failed="$$failed $$cell"; \
	done; \
	if [ -n "$$failed" ]; then echo "== proofs failed:$$failed"; exit 1; fi

# re-derive the sizing study's ratios and redraw its plot
study: $(VENV_READY)
	@echo "== sizing study into studies/sizing"
	$(VENV_PYTHON) studies/sizing/study.py --out studies/sizing --build build/sizing
	$(VENV_PYTHON) studies/sizing/plot.py

# re-derive the ratios into build/ and compare them with the committed table
study-check:
	@echo "== sizing study against studies/sizing/ratios.toml"
	$(PYTHON) studies/sizing/study.py --out build/sizing --build build/sizing --compare studies/sizing/ratios.toml

# print the pending list whatever the verdict. The planted faults run
# exvalo through python3, so the environment's interpreter comes first on
# PATH; it imports exvalo from the copy that signoff plants each fault in.
signoff: layout char $(VENV_READY)
	@echo "== signoff run $(SIGNOFF_CONFIG) $(SIGNOFF_OPTIONS)"
	@PATH="$(abspath $(VENV))/bin:$$PATH" $(SIGNOFF) run $(SIGNOFF_CONFIG) $(SIGNOFF_OPTIONS); status=$$?; \
	echo "== signoff/pending"; cat signoff/pending; exit $$status

pending:
	@echo "== signoff/pending"
	@cat signoff/pending

# copy built views to their tracked places; run by hand, never in CI
views: layout char
	cp build/lef/*.lef lef/
	mkdir -p lib/typ lib/slow
	cp build/lib/typ/*.lib lib/typ/
	cp build/lib/slow/*.lib lib/slow/
	for model in build/verilog/*.v; do \
	    name=$$(basename $$model .v); cp $$model cells/$$name/$$name.v || exit 1; \
	done

# write the width table of doc/template.rst from the netlists and lef/; run by hand after views
widths: $(VENV_READY)
	$(EXVALO) widths --out doc/widths.rst

clean:
	rm -rf build
