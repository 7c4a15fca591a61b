# blocksynth library build

PDK_ROOT ?= /opt/pdk
export PDK_ROOT
BASE_PYTHON ?= $(shell command -v python3.11 || command -v python3)
VENV := build/venv
PYTHON := $(VENV)/bin/python
JOBS ?= $(shell nproc)
FLOW_HOME ?= /opt/orfs/flow
OR_SEED ?= 42
BLOCK := build/block
FLOW_RESULTS := $(BLOCK)/flow/results/ihp-sg13g2/bs_block/base

# keep the tools' own PATH for the block flow, whose scripts need the system's python3
SYSTEM_PATH := $(PATH)

# put the environment first, so that signoff's fault commands find its python3 too
export PATH := $(CURDIR)/$(VENV)/bin:$(PATH)

.PHONY: all tools cells cases extract characterise libs models views handcheck rules block block-report test clean

all: models

# check the kit and the tools that the build and signoff call
tools:
	@test -d "$(PDK_ROOT)/ihp-sg13g2" || { echo "missing kit: ihp-sg13g2 under PDK_ROOT=$(PDK_ROOT)"; exit 1; }
	@test -n "$(BASE_PYTHON)" || { echo "missing tool: python3"; exit 1; }
	@test -f "$(FLOW_HOME)/Makefile" || { echo "missing tool: OpenROAD-flow-scripts under FLOW_HOME=$(FLOW_HOME)"; exit 1; }
	@for tool in magic klayout ngspice openroad signoff; do \
	  command -v $$tool >/dev/null || { echo "missing tool: $$tool"; exit 1; }; \
	done
	@command -v patch >/dev/null || { echo "installing patch"; apt-get update -qq && apt-get install -y -qq patch; }

# create the Python environment with the package and its test tools
$(VENV)/installed: pyproject.toml | tools
	@echo "creating $(VENV) with $(BASE_PYTHON)"
	$(BASE_PYTHON) -m venv $(VENV)
	$(PYTHON) -m pip install --quiet --upgrade pip
	$(PYTHON) -m pip install --quiet -e ".[test]"
	touch $@

# draw every cell and its abstract into build/, again only when a source has changed
CELL_SOURCES := $(shell find blocksynth cells -type f \( -name '*.py' -o -name '*.json' -o -name '*.spice' \) -not -path '*/__pycache__/*')

cells: build/cells.done

build/cells.done: $(VENV)/installed $(CELL_SOURCES) | tools
	$(PYTHON) -m blocksynth.build
	touch $@

# extract every cell with signoff, which writes the netlists that are characterised
extract: cells
	signoff extract signoff/blocksynth.toml

# draw the placement test cases and have signoff judge their drawings
cases: $(VENV)/installed | tools
	$(PYTHON) -m blocksynth.cases
	signoff run signoff/cases.toml --only drc,lvs

# simulate every arc, capacitance and leakage state at the three corners, and the bias cell at its full load
characterise: extract
	$(PYTHON) -m blocksynth.characterise --jobs $(JOBS)
	$(PYTHON) -m blocksynth.bias --jobs $(JOBS)

# write the corner libraries and the Verilog models into build/
libs: characterise
	$(PYTHON) -m blocksynth.liberty

models: libs
	$(PYTHON) -m blocksynth.verilog

# copy the rebuilt views over the committed ones and renew the size table and datasheets
views: models
	cp build/lef/*.lef lef/
	cp build/lib/*.lib lib/
	cp build/verilog/*.v verilog/
	$(PYTHON) -m blocksynth.sizes README.md
	$(PYTHON) -m blocksynth.datasheet

# compare the committed typical library with hand figures and second simulations
handcheck: extract
	$(PYTHON) -m blocksynth.handcheck

# regenerate the rule table from the kit's deck
rules: $(VENV)/installed
	$(PYTHON) -m blocksynth.rules

# place and route the test block from the committed views on the project's platform
block: cells
	$(PYTHON) -m blocksynth.platform --out $(BLOCK)/platform
	rm -rf $(BLOCK)/flow && mkdir -p $(BLOCK)/flow
	start=$$(date +%s); cd $(BLOCK)/flow && env PATH="$(SYSTEM_PATH)" $(MAKE) -f $(FLOW_HOME)/Makefile \
	  FLOW_HOME=$(FLOW_HOME) DESIGN_CONFIG=$(CURDIR)/block/config.mk BLOCK_HOME=$(CURDIR)/block \
	  PLATFORM_DIR=$(CURDIR)/$(BLOCK)/platform OR_SEED=$(OR_SEED) NUM_CORES=$(JOBS) \
	  && echo "$$(( $$(date +%s) - start )) $(JOBS)" > ../flow_time.txt
	cp $(FLOW_RESULTS)/6_final.odb $(FLOW_RESULTS)/6_final.gds $(BLOCK)/
	$(PYTHON) -m blocksynth.block

# write the block's figures into its guide
block-report: block
	$(PYTHON) -m blocksynth.block --doc doc/block.md

test: all block cases
	$(PYTHON) -m pytest
	signoff run signoff/blocksynth.toml

clean:
	rm -rf build
