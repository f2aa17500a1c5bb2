# gemel-voter: build every cell (GDS, LEF) and sign off.
#   make                 GDS and LEF of every cell in CELLS
#   make test            pytest, every cell, pin access, signoff run (whole), open items
#   make gds CELL=NAME   one cell's GDS; make lef CELL=NAME for its LEF

PYTHON ?= python3
CELLS = gemel_maj3_1
CELL ?= gemel_maj3_1

# What the drawn views come from: the generator and the hand-kept schematics.
GENERATOR := $(wildcard gemel/*.py gemel/topologies/*.py cells/*.cdl)

GDS := $(CELLS:%=build/gds/%.gds)
LEF := $(CELLS:%=build/lef/%.lef)
VIEWS_LEF := $(CELLS:%=views/lef/%.lef)

.PHONY: all gds lef views access area extract signoff pytest test clean
.DEFAULT_GOAL := all
.DELETE_ON_ERROR:

all: $(GDS) $(LEF)

build/gds/%.gds: $(GENERATOR)
	@mkdir -p $(@D)
	$(PYTHON) -m gemel.cli gds $*

# The LEF writer reads the drawn GDS, so the abstract follows the layout.
build/lef/%.lef: build/gds/%.gds $(GENERATOR)
	@mkdir -p $(@D)
	$(PYTHON) -m gemel.cli lef $*

gds: build/gds/$(CELL).gds
lef: build/lef/$(CELL).lef

# Committed views; sign-off's [[rebuilt]] compares them with build/.
views: $(VIEWS_LEF)

views/lef/%.lef: build/lef/%.lef
	@mkdir -p $(@D)
	cp $< $@

# Pin access: li1/met1 track crossings of each signal pin, counted on the GDS.
access: $(GDS)
	@for cell in $(CELLS); do \
	  echo "$(PYTHON) -m gemel.access build/gds/$$cell.gds $$cell"; \
	  $(PYTHON) -m gemel.access build/gds/$$cell.gds $$cell || exit 1; \
	done

# Area: prBoundary and LEF SIZE against the specification's area row (stands in for signoff's
# bounding-box area; see the tool: row on signoff/pending).
area: $(GDS) $(LEF)
	@for cell in $(CELLS); do \
	  $(PYTHON) -m gemel.area build/gds/$$cell.gds build/lef/$$cell.lef $$cell || exit 1; \
	done

extract: $(GDS)
	signoff extract signoff/gemel.toml $(CELLS)

# Benches and faults run here only, never in all.
signoff: all
	signoff run signoff/gemel.toml

pytest:
	$(PYTHON) -m pytest -q

# Sub-makes keep the order under -j: pytest first; any failure stops the run.
# The open list is printed after sign-off whatever its verdict; its status is make's.
test:
	$(MAKE) pytest
	$(MAKE) all
	$(MAKE) access
	$(MAKE) area
	@status=0; $(MAKE) signoff || status=$$?; \
	echo "== open items: signoff/pending"; cat signoff/pending; exit $$status

clean:
	rm -rf build
