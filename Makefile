PYTHON := python3
CONFIG := signoff/agc_stage.toml

XSCHEMRC := $(PDK_ROOT)/sky130A/libs.tech/xschem/xschemrc
SCHEMATICS := $(wildcard blocks/*/*.sch)

# blocks, each built from its folder under blocks/
BLOCKS :=
include blocks/agc_stage/block.mk
include blocks/agc_couple/block.mk

# the configuration's [vars] that name folded netlists, left empty while they are extracted
FOLDED_VARS := folded couple

# project environment, first on PATH for every recipe and for what signoff starts
VENV := .venv
INSTALLED := $(VENV)/.installed
export PATH := $(CURDIR)/$(VENV)/bin:$(PATH)

# one thread for each post script's numpy, as for each ngspice run: BLAS would otherwise start a
# thread per core and take about four times the CPU time of the script itself
export OPENBLAS_NUM_THREADS := 1
export OMP_NUM_THREADS := 1

BUILD_TOOLS := xschem ngspice magic netgen signoff
TEST_TOOLS := xschem ngspice

.PHONY: all views layouts netlists blocks $(BLOCKS) check signoff test clean tools test-tools

all: tools views check signoff

views: layouts netlists blocks

layouts: | $(INSTALLED)
	$(PYTHON) -m agc_primitives.build

blocks: $(BLOCKS)

# each block's layout from the primitives, and its extracted netlist with the parallel units folded
$(BLOCKS): %: layouts netlists
	$(PYTHON) blocks/$*/floorplan.py
	signoff extract $(CONFIG_$*) $* $(foreach var,$(FOLDED_VARS),-D $(var)=) --to build/$*
	$(PYTHON) -m agc_primitives.extracted build/$*/$*.spice build/$*/$*_folded.spice

# xschem needs ~/.xschem, and runs started together can fail, so one at a time
netlists:
	mkdir -p $(HOME)/.xschem build/netlist
	for schematic in $(SCHEMATICS); do \
		xschem -n -s -q -x --rcfile $(XSCHEMRC) --tcl "set top_is_subckt 1" \
			-o build/netlist -N $$(basename $$schematic .sch).spice $$schematic || exit 1; \
		grep -q "^\.subckt $$(basename $$schematic .sch) " build/netlist/$$(basename $$schematic .sch).spice || exit 1; \
	done

check: | $(INSTALLED)
	$(PYTHON) -m agc_primitives.check build/gds/*.gds

signoff: | $(INSTALLED)
	signoff run $(CONFIG)

test: test-tools | $(INSTALLED)
	$(PYTHON) -m pytest -q

clean:
	rm -rf build

# environment
$(VENV)/bin/python:
	python3 -m venv --system-site-packages $(VENV)

$(INSTALLED): pyproject.toml | $(VENV)/bin/python
	$(VENV)/bin/python -m pip install --quiet --disable-pip-version-check -e '.[test]'
	touch $@

# tools
# The checks run as the recipe is expanded, so that make stops with exactly one line.
tools:
	@: $(call need,$(BUILD_TOOLS))

test-tools:
	@: $(call need,$(TEST_TOOLS))

need = $(if $(shell python3 -c 'import sys, ensurepip, venv; print(sys.version_info >= (3, 11) or "")' 2>/dev/null),,\
		$(error missing tool: python3 3.11 or newer with its venv module))\
	$(foreach tool,$(1),$(if $(shell command -v $(tool)),,$(error missing tool: $(tool))))\
	$(if $(wildcard $(PDK_ROOT)/sky130A),,$(error missing PDK: no sky130A under PDK_ROOT '$(PDK_ROOT)'))
