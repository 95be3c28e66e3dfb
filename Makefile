# Colrail: capless LDO for the always-on domain, SKY130

PYTHON ?= python3
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

.PHONY: main setup test unit signoff layout crossings crossings-schematic gmid yield plots clean

# function bench at the typical corner: VOUT through enable, load steps and range changes
# The bench simulates the drawn core from its extraction, so the layout is built first.
main: layout
	signoff sim signoff/colrail.toml function --corner tt

setup:
	$(PYTHON) -m pip install --quiet --disable-pip-version-check -r requirements.txt

test: setup unit layout signoff

unit:
	$(PYTHON) -m pytest -q tests

# every configuration, whole; the last line of each run is its verdict
signoff:
	@set -e; for config in $(CONFIGS); do signoff run $$config; done

# drawn core: build/gds/colrail_ota.gds, build/gds/colrail_bbgen.gds and build/gds/colrail_pass.gds
layout: setup
	$(PYTHON) layout/colrail_ota.py build/gds
	$(PYTHON) layout/colrail_bbgen.py build/gds
	$(PYTHON) layout/colrail_pass.py build/gds
	signoff extract signoff/colrail_pass.toml colrail_pass
	$(PYTHON) -m colrail.fingers build/extracted/colrail_pass.spice build/extracted/colrail_pass_merged.spice

# outside CI: each block's benches at the crossings in crossings/, tables into doc/
crossings: layout
	$(PYTHON) -m colrail.crossings

crossings-schematic: setup
	$(PYTHON) -m colrail.crossings --schematic

# outside CI, after a signoff run of colrail.toml: the model's yield table in doc/yield.md
yield: setup
	signoff sim signoff/colrail.toml model_mismatch -j 4 --out build/yield
	$(PYTHON) -m colrail.yields

# datasheet plots in doc/img, from the vectors of the last signoff run of colrail.toml
plots: setup
	$(PYTHON) -m colrail.plots

gmid: setup
	$(PYTHON) -m colrail.gmid

clean:
	rm -rf build
