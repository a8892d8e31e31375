# exvalo library build and checks

PYTHON ?= python3
EXVALO ?= $(PYTHON) -m exvalo.cli
SIGNOFF ?= signoff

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
CASES := nand2 inv_narrow folded tgate

.PHONY: all check check-steps venv test layout char cases synth prove study study-check signoff pending views clean

# build the library: layouts, then Liberty and Verilog views
all: layout char

layout: $(GDS)

# each cell's GDS from its netlist in cells/NAME/
.SECONDEXPANSION:
build/gds/%.gds: cells/$$*/$$*.spice $(LAYOUT_SOURCES)
	$(EXVALO) layout $*

# run the tests and the sign-off with the environment's interpreter
check: $(VENV_READY)
	@$(MAKE) --no-print-directory check-steps PYTHON=$(VENV_PYTHON)

check-steps: prove layout cases char test study-check signoff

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

test:
	@echo "== unit tests"
	$(PYTHON) -m pytest -q tests

cases: build/gds/exvalo_tap.gds
	@echo "== test cases through exvalo check (drc, lvs)"
	@for case in $(CASES); do \
	    $(EXVALO) layout $$case --folder tests/cases --build build/cases || exit 1; \
	    $(EXVALO) check $$case --folder tests/cases --build build/cases --only drc,lvs || exit 1; \
	done

# re-synthesise every dvl and cmos cell into cells/; run by hand after a
# change that is meant to move the schematics
synth: $(VENV_READY)
	@echo "== exvalo synth of $(words $(SYNTHESISED)) cells into cells/"
	@for cell in $(SYNTHESISED); do \
	    $(VENV_PYTHON) -m exvalo.cli synth --name $$cell || exit 1; \
	done

# prove every committed netlist that has a function against it
prove: $(VENV_READY)
	@echo "== exvalo prove of $(words $(PROVED)) cells"
	@for cell in $(PROVED); do \
	    $(VENV_PYTHON) -m exvalo.cli prove $$cell || exit 1; \
	done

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
	@echo "== signoff run signoff/exvalo.toml"
	@PATH="$(abspath $(VENV))/bin:$$PATH" $(SIGNOFF) run signoff/exvalo.toml; status=$$?; \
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

clean:
	rm -rf build
