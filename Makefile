PYTHON ?= python3
BLOCK ?= comparator
JOBS ?= $(shell env -u OMP_NUM_THREADS -u OMP_THREAD_LIMIT nproc)
SEGORA = $(PYTHON) -m segora.cli

netlist = build/netlist/$(BLOCK).spice
tables = build/gmid/.built

.PHONY: all install render layout views tables test coverage signoff report clean

all: render layout tables

build/.installed: pyproject.toml
	@$(PYTHON) -c "import segora, jinja2, yaml, numpy, scipy, matplotlib, pytest" 2>/dev/null || \
		$(PYTHON) -m pip install --quiet -e ".[test]"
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
	$(PYTHON) -m pytest -q

coverage: render
	$(SEGORA) coverage $(BLOCK)

signoff: all
	signoff run signoff/$(BLOCK).toml -j $(JOBS)

# reads the results of the last sign-off, so it runs after it
report: build/.installed $(tables)
	$(SEGORA) report $(BLOCK)

clean:
	rm -rf build
