# ======================================================================
# Makefile  build and test the sorrel-sync library
# ======================================================================
SHELL    := /bin/bash
PYTHON   ?= python3
PDK_ROOT ?= /opt/pdk
PY       := .venv/bin/python
SORREL   := .venv/bin/sorrel
CONFIG   := signoff/sorrel.toml
JOBS     ?= $(shell nproc)
comma    := ,
CORNERS  ?= tt,ss
FLOW_HOME ?= /opt/orfs/flow

export PDK_ROOT FLOW_HOME

# ----------------------------------------------------------------------
# Cells
# ----------------------------------------------------------------------
LIBRARY := $(shell $(PYTHON) -c 'from sorrel.paths import CELLS; print(*CELLS)')
ifeq ($(strip $(LIBRARY)),)
$(error no cells read from sorrel/paths.py with $(PYTHON))
endif

KIT_CELLS := $(shell $(PYTHON) -c 'from sorrel.tau import REFERENCES; print(*sorted({name for name, _ in REFERENCES.values()}))')
ifeq ($(strip $(KIT_CELLS)),)
$(error no kit references read from sorrel/tau.py with $(PYTHON))
endif

ifdef CELL
ifeq ($(filter $(CELL),$(LIBRARY)),)
$(error unknown cell $(CELL), the cells are $(LIBRARY))
endif
CELLS := $(CELL)
else
CELLS := $(LIBRARY)
endif

.DEFAULT_GOAL := all
.NOTPARALLEL: all test
.PHONY: all test .venv cdl layout views views-drawn views-models views-offsets extract extract-kit lib verilog tau-kit signoff unit clean \
        block access access-fixture \
        $(CELLS:%=cdl-%) $(CELLS:%=layout-%) $(CELLS:%=views-drawn-%) $(CELLS:%=views-models-%) \
        $(CELLS:%=extract-%) $(CELLS:%=verilog-%)

# unit runs after the build, because its second-simulation tests read
# the extracted netlists and the kit references
STEPS_ALL  := cdl layout extract lib verilog
STEPS_TEST := cdl layout extract lib verilog tau-kit block block-sim block-sim-routed access-fixture unit signoff

# each step is timed, so that CI logs show where the budget goes
define timed
@for step in $(1); do \
  start=$$SECONDS; echo "== $$step"; \
  $(MAKE) --no-print-directory $$step || exit $$?; \
  echo "$$step: $$((SECONDS - start)) s"; \
done
endef

all:
	$(call timed,$(STEPS_ALL))

test:
	$(call timed,$(STEPS_TEST))

# ----------------------------------------------------------------------
# Python environment
# ----------------------------------------------------------------------
.venv: .venv/.done

.venv/.done: pyproject.toml
	@command -v $(PYTHON) >/dev/null || { echo "make: $(PYTHON) is not on PATH"; exit 1; }
	@$(PYTHON) -c 'import sys; sys.exit(sys.version_info[:2] != (3, 11))' || { \
	  echo "make: $(PYTHON) is Python $$($(PYTHON) -c 'import platform; print(platform.python_version())'), the project needs 3.11 (make PYTHON=python3.11)"; \
	  exit 1; }
	$(PYTHON) -m venv .venv
	.venv/bin/pip install --quiet --disable-pip-version-check -e '.[test]'
	touch $@

# ----------------------------------------------------------------------
# Views
# ----------------------------------------------------------------------
cdl: $(CELLS:%=cdl-%)

$(CELLS:%=cdl-%): cdl-%: .venv/.done
	$(SORREL) netlist $* --out build/cdl

layout: $(CELLS:%=layout-%)

$(CELLS:%=layout-%): layout-%: .venv/.done
	$(SORREL) layout $*

views: views-drawn views-models

views-drawn: $(CELLS:%=views-drawn-%)

$(CELLS:%=views-drawn-%): views-drawn-%:
	cp build/cdl/$*.cdl cdl/$*.cdl
	cp build/mag/$*.mag mag/$*.mag
	cp build/lef/$*.lef lef/$*.lef

# the balance offsets of make tau-kit and of signoff's tau benches
views-offsets: .venv/.done
	$(SORREL) offsets --corners $(CORNERS) --commit

views-models: $(CELLS:%=views-models-%)

$(CELLS:%=views-models-%): views-models-%:
	for corner in $(subst $(comma), ,$(CORNERS)); do \
	  mkdir -p lib/$$corner && cp build/lib/$$corner/$*.lib lib/$$corner/$*.lib || exit 1; \
	done
	cp build/verilog/$*.v verilog/$*.v

# ----------------------------------------------------------------------
# Extraction and sign-off
# ----------------------------------------------------------------------
extract: $(CELLS:%=extract-%) extract-kit

$(CELLS:%=extract-%): extract-%: .venv/.done
	$(SORREL) lvs $*

# the kit's references, extracted with wire resistance as ours are
extract-kit:
	signoff extract signoff/kit.toml $(KIT_CELLS)

# ----------------------------------------------------------------------
# Timing and power views
# ----------------------------------------------------------------------
lib: .venv/.done
	$(SORREL) char --corners $(CORNERS) --cells $(CELLS) -j $(JOBS)

# the model follows the committed typical Liberty, which the rebuilt
# check holds to the one just characterised
verilog: $(CELLS:%=verilog-%)

$(CELLS:%=verilog-%): verilog-%: .venv/.done
	$(SORREL) verilog $* --out build/verilog

# ----------------------------------------------------------------------
# Metastability of the kit references
# ----------------------------------------------------------------------
tau-kit: .venv/.done
	$(SORREL) tau --kit $(KIT_CELLS) --corners $(CORNERS) -j $(JOBS)

signoff: .venv/.done
	@echo "signoff run $(CONFIG)"; \
	status=0; \
	signoff run $(CONFIG) || status=$$?; \
	echo; \
	echo "== clock rule against sosy_dfxmh_1 in signoff's figures"; \
	$(PY) -m pytest -q -rxX -p no:cacheprovider tests/after_signoff/signoff_clock_rule.py || status=1; \
	echo; \
	echo "== balance offsets found again by make tau-kit and the tau benches, against lib/*/balance_offsets.txt"; \
	$(SORREL) offsets --corners $(CORNERS) || status=1; \
	echo; \
	echo "== signoff/pending"; \
	if test -f signoff/pending; then cat signoff/pending; else echo "no file signoff/pending"; fi; \
	exit $$status

# ----------------------------------------------------------------------
# CDC block
# ----------------------------------------------------------------------
# ORFS on sky130hd in one run folder, from scratch each time, with the
# cells' GDS from make layout and the committed LEF and typical Liberty.
# The flow's own make lvs is not used; signoff's routed check runs DRC
# and LVS on the final GDS.
BLOCK_WORK    := build/block
BLOCK_RESULTS := $(BLOCK_WORK)/results/sky130hd/cdc_gray_ptr/base
BLOCK_ODB     := $(BLOCK_RESULTS)/6_final.odb

block: .venv/.done
	@for cell in $(LIBRARY); do \
	  test -f build/gds/$$cell.gds || { echo "make: no build/gds/$$cell.gds, run make layout first"; exit 1; }; \
	done
	rm -rf $(BLOCK_WORK)/results $(BLOCK_WORK)/logs $(BLOCK_WORK)/objects $(BLOCK_WORK)/reports
	mkdir -p $(BLOCK_WORK)
	@start=$$SECONDS; \
	$(MAKE) --no-print-directory -f $(FLOW_HOME)/Makefile DESIGN_CONFIG=block/config.mk \
	  WORK_HOME=$(BLOCK_WORK) NUM_CORES=$(JOBS) > $(BLOCK_WORK)/flow.log 2>&1; \
	status=$$?; \
	if test $$status -ne 0; then tail -40 $(BLOCK_WORK)/flow.log; echo "make: the block flow failed, see $(BLOCK_WORK)/flow.log"; exit $$status; fi; \
	sed -n '/^Log  *Elapsed/,/^Total/p' $(BLOCK_WORK)/flow.log | awk '/^Log/{block=""} {block=block $$0 "\n"} END{printf "%s", block}'; \
	echo "block flow: $$((SECONDS - start)) s on $(JOBS) cores"
	@drc=$(BLOCK_WORK)/reports/sky130hd/cdc_gray_ptr/base/5_route_drc.rpt; \
	test -f $$drc || { echo "make: the flow wrote no $$drc"; exit 1; }; \
	echo "routed DRC violations: $$(grep -c 'violation type' $$drc)"
	BLOCK_RESULTS=$(BLOCK_RESULTS) \
	BLOCK_LIBS="$(FLOW_HOME)/platforms/sky130hd/lib/sky130_fd_sc_hd__tt_025C_1v80.lib $(LIBRARY:%=lib/tt/%.lib)" \
	  openroad -no_init -exit block/report.tcl > $(BLOCK_WORK)/report.txt 2>&1 || { cat $(BLOCK_WORK)/report.txt; exit 1; }
	@grep -E '^(cells|Design area|worst)' $(BLOCK_WORK)/report.txt

# pin access of every sorrel cell in the four orientations, placed
access-fixture: .venv/.done
	$(SORREL) access --fixture --check --work build/access

# pin access in the routed block, as the access bench measures it
access: .venv/.done
	$(SORREL) access --odb $(BLOCK_ODB) --work build/access

include block/sim.mk

# ----------------------------------------------------------------------
# Tests
# ----------------------------------------------------------------------
unit: .venv/.done
	$(PY) -m pytest -q -rxX tests

clean:
	rm -rf build
