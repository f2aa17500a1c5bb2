CELLS = gemel_maj3_1
CELL ?= gemel_maj3_1

# PYTHON ENVIRONMENT
# The venv is rebuilt when it is missing or older than pyproject.toml. BASE_PYTHON must be
# 3.11 or newer and carry the venv module; .ci/run names one by absolute path.
BASE_PYTHON ?= python3
VENV := .venv
VENV_STAMP := $(VENV)/installed
PYTHON := $(VENV)/bin/python

GENERATOR := $(wildcard gemel/*.py gemel/topologies/*.py cells/*.cdl)

GDS := $(CELLS:%=build/gds/%.gds)
LEF := $(CELLS:%=build/lef/%.lef)
VIEWS_LEF := $(CELLS:%=views/lef/%.lef)

.PHONY: all venv gds lef views access extract signoff pytest test clean
.DEFAULT_GOAL := all
.DELETE_ON_ERROR:

all: $(GDS) $(LEF)

venv: $(VENV_STAMP)

$(VENV_STAMP): pyproject.toml
	$(BASE_PYTHON) -c 'import sys, venv, ensurepip; sys.exit(sys.version_info < (3, 11))' \
	  || { echo "$(BASE_PYTHON): Python 3.11 or newer with venv is needed" >&2; exit 1; }
	rm -rf $(VENV)
	$(BASE_PYTHON) -m venv $(VENV)
	$(PYTHON) -m pip install --disable-pip-version-check -q -e .
	touch $@

# CELLS
build/gds/%.gds: $(GENERATOR) $(VENV_STAMP)
	@mkdir -p $(@D)
	$(PYTHON) -m gemel.cli gds $*

# The LEF writer reads the drawn GDS, so the abstract follows the layout.
build/lef/%.lef: build/gds/%.gds $(GENERATOR) $(VENV_STAMP)
	@mkdir -p $(@D)
	$(PYTHON) -m gemel.cli lef $*

gds: build/gds/$(CELL).gds
lef: build/lef/$(CELL).lef

# COMMITTED VIEWS
views: $(VIEWS_LEF)

views/lef/%.lef: build/lef/%.lef
	@mkdir -p $(@D)
	cp $< $@

# PIN ACCESS
access: $(GDS) $(VENV_STAMP)
	@for cell in $(CELLS); do \
	  echo "$(PYTHON) -m gemel.access build/gds/$$cell.gds $$cell"; \
	  $(PYTHON) -m gemel.access build/gds/$$cell.gds $$cell || exit 1; \
	done

# SIGN-OFF
extract: $(GDS)
	signoff extract signoff/gemel.toml $(CELLS)

# Benches and faults run here only, never in all.
signoff: all
	signoff run signoff/gemel.toml

pytest: $(VENV_STAMP)
	$(PYTHON) -m pytest -q

# Sub-makes keep the order under -j, and the open list is printed whatever the verdict.
test:
	$(MAKE) pytest
	$(MAKE) all
	$(MAKE) access
	@status=0; $(MAKE) signoff || status=$$?; \
	echo "== open items: signoff/pending"; cat signoff/pending; exit $$status

clean:
	rm -rf build
