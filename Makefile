PYTHON ?= .venv/bin/python
KLAYOUT ?= klayout
PDK_ROOT ?= /opt/pdk
export PDK_ROOT

CELLS := $(shell python3 -c "from bustle.params import CELLS; print(' '.join(CELLS))" 2>/dev/null)
ifeq ($(strip $(CELLS)),)
$(error bustle.params lists no cells or does not load)
endif
BLOCKS := $(shell python3 -c "from bustle.params.lna import BLOCKS; print(' '.join(BLOCKS))" 2>/dev/null)
ifeq ($(strip $(BLOCKS)),)
$(error bustle.params.lna lists no blocks or does not load)
endif
NETLISTS := $(CELLS:%=build/netlist/%.spice) $(BLOCKS:%=build/netlist/%.spice)
LAYOUTS := $(CELLS:%=build/gds/%.gds)
CONFIGS := primitives lna selftune

.PHONY: all setup build netlists layouts signoff check-rings test clean

all: setup build signoff

setup: .venv/done

.venv/done: pyproject.toml
	python3 -m venv .venv
	.venv/bin/pip install --quiet -e '.[dev]'
	touch $@

build: netlists layouts

netlists: $(NETLISTS)

layouts: $(LAYOUTS)

build/netlist/%.spice: bustle/params/*.py bustle/schematic/*.py bustle/lna/*.py .venv/done
	$(PYTHON) -m bustle.schematic $*

# the kit's PCell library writes its preprocessed modules under fixed names in the temporary folder,
# so each KLayout run gets its own to keep parallel builds (the fault copies) from racing
build/gds/%.gds: bustle/params/*.py bustle/layout/*.py
	scratch=$$(mktemp -d) && TMPDIR=$$scratch KLAYOUT_PATH=$(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout \
	  $(KLAYOUT) -zz -r bustle/layout/run.py -rd cell=$*; status=$$?; rm -rf $$scratch; exit $$status

signoff: build
	@for config in $(CONFIGS); do signoff run signoff/$$config.toml || exit 1; done

check-rings: layouts .venv/done
	$(PYTHON) -m bustle.checks.rings $(LAYOUTS)

test: build .venv/done
	$(PYTHON) -m pytest -q tests

clean:
	rm -rf build
