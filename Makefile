PYTHON ?= python3
CELLS := sentry_schmitt_1 sentry_celem2_1
CONFIG := signoff/libsentry.toml

GDS := $(CELLS:%=build/gds/%.gds)
LEF := $(CELLS:%=build/lef/%.lef)
EXTRACTED := $(CELLS:%=build/extracted/%.spice)

export PYTHONPATH := $(CURDIR)

.PHONY: all gds lef extract pytest signoff test clean
.SECONDEXPANSION:

all: gds lef

gds: $(GDS)

lef: $(LEF)

build/gds/%.gds: cells/$$*/$$*.py libsentry/layout/__init__.py template/sg13g2_sentry.yaml
	$(PYTHON) cells/$*/$*.py $@

build/lef/%.lef: build/gds/%.gds cells/$$*/$$*.v libsentry/views/lef.py
	$(PYTHON) -m libsentry.views.lef --gds $< --cell $* --verilog cells/$*/$*.v --out $@

extract: $(GDS)
	signoff extract $(CONFIG) $(CELLS)

pytest:
	$(PYTHON) -m pytest -q tests

signoff:
	signoff run $(CONFIG)

test: all extract pytest
	signoff run $(CONFIG)

clean:
	rm -rf build
