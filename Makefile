# PYTHON is the base interpreter of the environment in .venv, where every target runs Python
PYTHON ?= python3
VENV = .venv
VENV_PYTHON = $(VENV)/bin/python
BLOCK ?= comparator
JOBS ?= $(shell env -u OMP_NUM_THREADS -u OMP_THREAD_LIMIT nproc)
SEGORA = $(VENV_PYTHON) -m segora.cli

netlist = build/netlist/$(BLOCK).spice
tables = build/gmid/.built

.DELETE_ON_ERROR:
.PHONY: all install render layout views tables test coverage signoff report clean FORCE

all: render layout tables

# an environment made from another interpreter than the one named on the command line is made again
interpreter = import sys; print(sys.base_prefix, *sys.version_info[:3])
ifeq ($(origin PYTHON),command line)
ifneq ($(shell $(VENV_PYTHON) -c '$(interpreter)' 2>/dev/null),$(shell $(PYTHON) -c '$(interpreter)'))
$(VENV)/pyvenv.cfg: FORCE
endif
endif

# pyvenv.cfg stands for the environment: bin/python is a link, whose time is the base interpreter's
$(VENV)/pyvenv.cfg:
	$(PYTHON) -m venv --clear $(VENV)

build/.installed: pyproject.toml $(VENV)/pyvenv.cfg
	$(VENV_PYTHON) -m pip install --quiet -e ".[test]"
	@mkdir -p build && touch $@

install: build/.installed

render: build/.installed
	$(SEGORA) spec $(BLOCK)
	$(SEGORA) render $(BLOCK)

layout: render
	$(SEGORA) layout $(BLOCK) --run

views: render
	mkdir -p netlist
	cp $(netlist) netlist/$(BLOCK).spice

# the tests read the tables, so they are built first
$(tables): build/.installed segora/ngspice.py segora/gmid.py segora/mismatch.py
	$(SEGORA) tables
	$(SEGORA) mismatch
	touch $@

tables: $(tables)

test: build/.installed $(tables)
	$(VENV_PYTHON) -m pytest -q

coverage: render
	$(SEGORA) coverage $(BLOCK)

signoff: all
	signoff run signoff/$(BLOCK).toml -j $(JOBS)

# reads the results of the last sign-off, so it runs after it
report: build/.installed $(tables)
	$(SEGORA) report $(BLOCK)

clean:
	rm -rf build

FORCE:
