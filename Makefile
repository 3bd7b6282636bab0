PYTHON ?= python3
CONFIG := signoff/agc_stage.toml

XSCHEMRC := $(PDK_ROOT)/sky130A/libs.tech/xschem/xschemrc
SCHEMATICS := $(wildcard schematics/*.sch)

.PHONY: all views layouts netlists check signoff test clean

all: views check signoff

views: layouts netlists

layouts:
	$(PYTHON) -m agc_primitives.build

# xschem needs ~/.xschem, and runs started together can fail, so one at a time
netlists:
	mkdir -p $(HOME)/.xschem build/netlist
	for schematic in $(SCHEMATICS); do \
		xschem -n -s -q -x --rcfile $(XSCHEMRC) --tcl "set top_is_subckt 1" \
			-o build/netlist -N $$(basename $$schematic .sch).spice $$schematic || exit 1; \
		grep -q "^\.subckt $$(basename $$schematic .sch) " build/netlist/$$(basename $$schematic .sch).spice || exit 1; \
	done

check:
	$(PYTHON) -m agc_primitives.check build/gds/*.gds

signoff:
	signoff run $(CONFIG)

test:
	$(PYTHON) -m pytest -q

clean:
	rm -rf build
