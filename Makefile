# blocksynth library build

PYTHON ?= python3

.PHONY: all cells views rules test clean

all: cells

# draw every cell and its abstract into build/
cells:
	$(PYTHON) -m blocksynth.build

# copy the rebuilt abstracts over the committed ones
views: cells
	cp build/lef/*.lef lef/

# regenerate the rule table from the kit's deck
rules:
	$(PYTHON) -m blocksynth.rules

test: cells
	$(PYTHON) -m pytest
	signoff run signoff/blocksynth.toml

clean:
	rm -rf build
