PYTHON ?= python3
CONFIG := signoff/agc_stage.toml

.PHONY: all views check signoff test clean

all: views check signoff

views:
	$(PYTHON) -m agc_primitives.build

check:
	$(PYTHON) -m agc_primitives.check build/gds/*.gds

signoff:
	signoff run $(CONFIG)

test:
	$(PYTHON) -m pytest -q

clean:
	rm -rf build
