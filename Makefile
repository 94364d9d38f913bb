# PICTIL build and checks

PYTHON ?= python3
export PYTHONPATH := $(CURDIR)/python
CORNER ?= tt

.PHONY: all tables model test signoff check loop bench-% plots clean

all: tables model

tables:
	$(PYTHON) -m pictil.tables build

model:
	$(MAKE) -C model

test:
	$(PYTHON) -m pytest -q tests

signoff:
	signoff run signoff/pictil.toml

# the test command of the README
check: all test signoff
	@echo "== signoff/pending"
	@cat signoff/pending

# main job: the whole transistor loop at one corner
loop:
	$(PYTHON) python/pictil/bench.py loop --corner $(CORNER)

bench-%:
	$(PYTHON) -m pictil.spice benches/$*.sp --corner $(CORNER)

plots:
	$(PYTHON) python/pictil/plots.py

clean:
	rm -rf build
