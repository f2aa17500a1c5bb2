CELLS = gemel_maj3_1 gemel_th22_1 gemel_th23_1 gemel_dicelat_1 gemel_maj3_2 gemel_maj3_4 \
  gemel_th22_2 gemel_th23_2
LATCHES = gemel_dicelat_1
CELL ?= gemel_maj3_1

# PYTHON ENVIRONMENT
# The venv is rebuilt when it is missing or older than pyproject.toml. BASE_PYTHON must be
# 3.11 or newer and carry the venv module; .ci/run names one by absolute path.
BASE_PYTHON ?= python3
VENV := .venv
VENV_STAMP := $(VENV)/installed
PYTHON := $(VENV)/bin/python

GENERATOR := $(addprefix gemel/,cdl.py cli.py lef.py pcell.py strip.py tech.py template.py \
  topology.py) $(wildcard gemel/topologies/*.py cells/*.cdl)
CHARACTERIZER := $(wildcard gemel/characterize/*.py) gemel/logic.py gemel/liberty.py \
  gemel/verilog.py

# CORNERS may also hold ff; the committed views are tt and ss.
CORNERS ?= tt ss
VIEW_CORNERS := tt ss
KIT_CELLS := sky130_fd_sc_hd__maj3_1 sky130_fd_sc_hd__dlxtp_1 sky130_fd_sc_hd__maj3_2 \
  sky130_fd_sc_hd__maj3_4
KIT_LEF := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lef/sky130_fd_sc_hd.lef
STEP_CHECK_CELL := gemel_maj3_1
JOBS ?= $(shell nproc)

GDS := $(CELLS:%=build/gds/%.gds)
LEF := $(CELLS:%=build/lef/%.lef)
EXTRACTED := $(CELLS:%=build/extracted/%.spice)
KIT_EXTRACTED := $(KIT_CELLS:%=build/extracted/%.spice)
RESULTS := $(foreach corner,$(CORNERS),$(CELLS:%=build/characterize/%/$(corner).json))
LIBS := $(CORNERS:%=build/lib/gemel_%.lib)
VERILOG := $(if $(filter tt,$(CORNERS)),$(CELLS:%=build/verilog/%.v))
VIEWS_LEF := $(CELLS:%=views/lef/%.lef)
VIEWS_LIB := $(VIEW_CORNERS:%=views/lib/gemel_%.lib)
VIEWS_VERILOG := $(CELLS:%=views/verilog/%.v)

.PHONY: all venv gds lef views access extract characterize kitref antennaref \
  setupref ladder drivecheck block routecheck signoff pytest test clean
.DEFAULT_GOAL := all
.DELETE_ON_ERROR:

all: $(GDS) $(LEF) $(LIBS) $(VERILOG)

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

# EXTRACTION
# signoff extract writes the netlists that sign-off simulates, the kit's cells too.
extract: $(EXTRACTED) $(KIT_EXTRACTED)

$(EXTRACTED) &: $(GDS)
	signoff extract signoff/gemel.toml $(CELLS)

$(KIT_EXTRACTED) &:
	signoff extract signoff/gemel.toml $(KIT_CELLS)

# CHARACTERISATION
characterize: $(LIBS) $(VERILOG)

$(RESULTS) &: $(EXTRACTED) $(CHARACTERIZER) $(VENV_STAMP)
	$(PYTHON) -m gemel.characterize $(CELLS) --corners $(CORNERS) --jobs $(JOBS) \
	  --step-check $(STEP_CHECK_CELL)

build/lib/gemel_%.lib: $(RESULTS)
	$(PYTHON) -m gemel.liberty --out $@ $(CELLS:%=build/characterize/%/$*.json)

build/verilog/%.v: build/characterize/%/tt.json
	$(PYTHON) -m gemel.verilog --out $@ $<

# COMMITTED VIEWS
views: $(VIEWS_LEF) $(VIEWS_LIB) $(VIEWS_VERILOG)

views/lef/%.lef: build/lef/%.lef
	@mkdir -p $(@D)
	cp $< $@

views/lib/%.lib: build/lib/%.lib
	@mkdir -p $(@D)
	cp $< $@

views/verilog/%.v: build/verilog/%.v
	@mkdir -p $(@D)
	cp $< $@

# PIN ACCESS
access: $(GDS) $(VENV_STAMP)
	@for cell in $(CELLS); do \
	  echo "$(PYTHON) -m gemel.access build/gds/$$cell.gds $$cell"; \
	  $(PYTHON) -m gemel.access build/gds/$$cell.gds $$cell || exit 1; \
	done

# SECOND SOURCE
# kitcmp's delays and energy beside the kit's Liberty and our own; gemel_maj3_4 at 10 fF and
# at its own load of 40 fF, where it is compared with the kit's maj3_4.
kitref: $(EXTRACTED) $(KIT_EXTRACTED) $(VENV_STAMP)
	$(PYTHON) -m gemel.kitref gemel_maj3_1 --corners $(VIEW_CORNERS)
	$(PYTHON) -m gemel.kitref gemel_th22_1 --corners $(VIEW_CORNERS) --out build/reports/kitref_th22.md
	$(PYTHON) -m gemel.kitref gemel_th23_1 --corners $(VIEW_CORNERS) --out build/reports/kitref_th23.md
	$(PYTHON) -m gemel.kitref gemel_dicelat_1 --corners $(VIEW_CORNERS) \
	  --out build/reports/kitref_dicelat.md
	$(PYTHON) -m gemel.kitref gemel_maj3_4 --corners $(VIEW_CORNERS) \
	  --out build/reports/kitref_maj3_4.md

# The LEF's antenna areas against the extraction. A kit cell must have the same signal pins,
# so only gemel_maj3_1 is set beside the kit's maj3.
antennaref: $(LEF) $(EXTRACTED) $(VENV_STAMP)
	$(PYTHON) -m gemel.antennaref gemel_maj3_1 --kit-lef $(KIT_LEF) \
	  --kit-cell sky130_fd_sc_hd__maj3_1
	$(PYTHON) -m gemel.antennaref $(filter-out gemel_maj3_1,$(CELLS)) \
	  --out build/reports/antennaref_cells.md

# LATCHES
# The setup check tries the characterised setup by a direct transient either side of it. The
# latch's writes are judged by sign-off's bench write_dicelat_1.
setupref: $(RESULTS) $(VENV_STAMP)
	@for cell in $(LATCHES); do \
	  echo "$(PYTHON) -m gemel.setupref $$cell --corners $(VIEW_CORNERS)"; \
	  $(PYTHON) -m gemel.setupref $$cell --corners $(VIEW_CORNERS) || exit 1; \
	done

# DRIVE CHECK
# Every storage node driven by one network in every input combination and stored state, read
# off the committed CDL with each device an ideal switch; never part of the GDS build, so that a
# fault patch that floats a node still builds and is caught by its bench.
drivecheck: $(VENV_STAMP)
	$(PYTHON) -m gemel.drivecheck $(CELLS)

# DRIVE LADDER
# Each family's delay at 40 fF falls as its drive rises, and its input capacitance grows no
# faster than the drive, read off the characterised Liberty.
ladder: $(LIBS) $(VENV_STAMP)
	$(PYTHON) -m gemel.ladder $(filter-out $(LATCHES),$(CELLS)) \
	  --lib $(foreach corner,$(VIEW_CORNERS),$(corner)=build/lib/gemel_$(corner).lib)

# BLOCKS
# The flow starts afresh each time, because ORFS does not rerun a step when config.mk, the
# Liberty or a hook changes.
block: $(GDS)
	rm -rf build/blocks/tmr4
	$(MAKE) -f $(FLOW_HOME)/Makefile DESIGN_CONFIG=$(CURDIR)/blocks/tmr4/config.mk

# ROUTING CHECK
routecheck: $(GDS) $(VENV_STAMP)
	$(PYTHON) -m gemel.routecheck

# SIGN-OFF
# Benches and faults run here only, never in all.
signoff: all extract
	test -f build/blocks/tmr4/results/sky130hd/tmr4/base/6_final.odb || $(MAKE) block
	signoff run signoff/gemel.toml

pytest: $(VENV_STAMP)
	$(PYTHON) -m pytest -q

# Sub-makes keep the order under -j, and the open list is printed whatever the verdict.
test:
	$(MAKE) pytest
	$(MAKE) drivecheck
	$(MAKE) all
	$(MAKE) access
	$(MAKE) ladder
	$(MAKE) setupref
	$(MAKE) block
	$(MAKE) kitref
	$(MAKE) antennaref
	@status=0; $(MAKE) routecheck || status=$$?; \
	$(MAKE) signoff || status=$$?; \
	$(PYTHON) -m gemel.delaytable signoff/gemel.toml || status=$$?; \
	echo "== open items: signoff/pending"; cat signoff/pending; exit $$status

clean:
	rm -rf build
