# blocksynth library build

PDK_ROOT ?= /opt/pdk
export PDK_ROOT
BASE_PYTHON ?= $(shell command -v python3.11 || command -v python3)
VENV := build/venv
PYTHON := $(VENV)/bin/python

# put the environment first, so that signoff's fault commands find its python3 too
export PATH := $(CURDIR)/$(VENV)/bin:$(PATH)

.PHONY: all tools cells views rules test clean

all: cells

# check the kit and the tools that the build and signoff call
tools:
	@test -d "$(PDK_ROOT)/ihp-sg13g2" || { echo "missing kit: ihp-sg13g2 under PDK_ROOT=$(PDK_ROOT)"; exit 1; }
	@test -n "$(BASE_PYTHON)" || { echo "missing tool: python3"; exit 1; }
	@for tool in magic klayout ngspice signoff; do \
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

# draw every cell and its abstract into build/
cells: $(VENV)/installed | tools
	$(PYTHON) -m blocksynth.build

# copy the rebuilt abstracts over the committed ones and renew the README's size table
views: cells
	cp build/lef/*.lef lef/
	$(PYTHON) -m blocksynth.sizes README.md

# regenerate the rule table from the kit's deck
rules: $(VENV)/installed
	$(PYTHON) -m blocksynth.rules

test: cells
	$(PYTHON) -m pytest
	signoff run signoff/blocksynth.toml

clean:
	rm -rf build
