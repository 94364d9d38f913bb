# PICTIL build and checks

PYTHON ?= python3
export PYTHONPATH := $(CURDIR)/python
CORNER ?= tt
SIGNOFF_BUILD ?= build/signoff

.PHONY: all tables model rtl layout test signoff check results datasheet loop flow bench-% plots clean

all: tables model rtl layout

TABLE_CORNERS := tt ss ff

.PHONY: $(addprefix tables-,$(TABLE_CORNERS))
tables: $(addprefix tables-,$(TABLE_CORNERS))

$(addprefix tables-,$(TABLE_CORNERS)): tables-%:
	$(PYTHON) -m pictil.tables build --corner $*

model:
	$(MAKE) -C model

# after model, since both build the co-simulation library
rtl: model
	$(MAKE) -C rtl

# drawn cells, written to build/gds (never committed)
layout:
	$(PYTHON) layout/ilfd_core.py --out build/gds/ilfd_core.gds

test:
	$(PYTHON) -m pytest -q tests

CONFIGS := $(patsubst signoff/%.toml,%,$(filter-out %.limits.toml,$(wildcard signoff/*.toml)))

.PHONY: $(addprefix signoff-,$(CONFIGS))
signoff: $(addprefix signoff-,$(CONFIGS))

$(addprefix signoff-,$(CONFIGS)): signoff-%:
	signoff run signoff/$*.toml

# the test command of the README
# The suite (one core) runs beside the ILFD core's signoff (three), each log printed whole when it
# ends. The whole IP's signoff fills every core, so it runs alone after them; a run with all three
# together took 163 CPU-minutes against 129 and 150 with it alone.
check:
	$(MAKE) --no-print-directory -j4 --output-sync=target all
	@status=0; \
	$(MAKE) --no-print-directory -k -j2 --output-sync=target test signoff-ilfd || status=$$?; \
	$(MAKE) --no-print-directory signoff-pictil || status=$$?; \
	echo "== signoff/pending"; cat signoff/pending; exit $$status

# Generated records, from the signoff run in SIGNOFF_BUILD, named by RUN or else by the commit of
# its checkout. RECORDS_ROOT holds the README and doc/ that they rewrite.
RECORDS_ROOT ?= $(CURDIR)
RUN_NAME = $(if $(RUN),--run "$(RUN)")

RESULTS = $(PYTHON) -m pictil.results --build $(SIGNOFF_BUILD) --readme $(RECORDS_ROOT)/README.md $(RUN_NAME)
DATASHEET = $(PYTHON) -m pictil.datasheet --build $(SIGNOFF_BUILD) \
  --datasheet $(RECORDS_ROOT)/doc/datasheet.rst $(RUN_NAME)

# README results table
results:
	$(RESULTS)

# datasheet tables
datasheet:
	$(DATASHEET)

# every generated table and statement: the two above, the output buffer's and the ten-cycle
# loop's tables and the README's least swing
# One recipe, because results and records both rewrite the README.
.PHONY: records
records:
	$(RESULTS)
	$(DATASHEET)
	$(PYTHON) -m pictil.records --build $(SIGNOFF_BUILD) --root $(RECORDS_ROOT) $(RUN_NAME)

# main job: the whole transistor loop at one corner, through signoff's loop bench, so on its
# netlist with the extracted ILFD core and its header
LOOP_RUN = build/loop/$(CORNER)
LOOP_SIGNOFF = $(LOOP_RUN)/spec/loop/$(CORNER)
loop: model rtl layout
	signoff sim signoff/pictil.toml loop --corner $(CORNER) -j 1 --out $(LOOP_RUN)

# The 40-cycle run outgrows the loop bench's 30 minutes under signoff, so it takes the header
# and netlist that make loop left at the same corner, rebuilt when a circuit or the layout
# script is newer.
$(LOOP_SIGNOFF)/cells.spice: $(wildcard circuits/*.spice) layout/ilfd_core.py signoff/pictil.toml
	$(MAKE) --no-print-directory loop CORNER=$(CORNER)

# the 40-cycle transistor loop and the model from the same start, recorded in doc/runs.rst
.PHONY: loop-long
loop-long: model rtl $(LOOP_SIGNOFF)/cells.spice
	$(PYTHON) python/pictil/loop_bench.py --corner $(CORNER) --cycles 40 \
	  --signoff $(LOOP_SIGNOFF) --out build/loop_long/$(CORNER)

# the logic through the stock OpenROAD flow, into build/flow
flow:
	$(PYTHON) python/pictil/flow_bench.py

bench-%:
	$(PYTHON) -m pictil.spice benches/$*.sp --corner $(CORNER)

# tuning, phase noise and cold start from a signoff run, which RUN names in the titles, and the
# lock transient from make loop-long, which LOCK_RUN names
PLOT_SPEC = $(SIGNOFF_BUILD)/pictil/spec
plots: layout
	$(PYTHON) python/pictil/plots.py --corner $(CORNER) --vco $(PLOT_SPEC)/vco/$(CORNER)/work \
	  --noise $(PLOT_SPEC)/noise/$(CORNER)/work --coldstart $(PLOT_SPEC)/coldstart/$(CORNER)/work \
	  --run "$(RUN)" --lock-run "$(LOCK_RUN)"
	$(PYTHON) layout/plot.py

clean:
	rm -rf build
