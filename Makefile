PYTHON ?= python3
VENV := .venv
export PATH := $(CURDIR)/$(VENV)/bin:$(PATH)

CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
COSIM := build/cosim/wake_sequencer_cosim.so

.PHONY: all setup build test signoff sim crossings plots clean

all: setup build signoff

setup: $(VENV)/.installed

$(VENV)/.installed: pyproject.toml
	$(PYTHON) -m venv $(VENV)
	$(VENV)/bin/pip install --quiet -e '.[test,plot]'
	touch $@

build: $(COSIM)

$(COSIM): rtl/wake_sequencer_cosim.sv rtl/wake_sequencer.sv
	rm -rf build/cosim && mkdir -p build/cosim
	cd build/cosim && ngspice -- vlnggen ../../rtl/wake_sequencer_cosim.sv ../../rtl/wake_sequencer.sv
	# vlnggen names the library after a .v source only, so a .sv build comes out as '.so'
	mv build/cosim/.so $@

test: setup
	$(VENV)/bin/python -m pytest -q

signoff: setup build
	@for config in $(CONFIGS); do \
		echo "== signoff run $$config"; \
		signoff run $$config || exit 1; \
	done

# one bench at one corner while designing: make sim BENCH=sparams CORNER=typical
sim: setup build
	signoff sim signoff/oshra.toml $(BENCH) --corner $(or $(CORNER),typical)

# the shortest benches at the crossing corners, outside CI: make crossings WORKERS=4
crossings: setup build
	$(VENV)/bin/python benches/crossings.py --workers $(or $(WORKERS),4)

# the plots in doc/ from the files of the last signoff run
plots: setup
	$(VENV)/bin/python doc/plots.py build/signoff/oshra/spec doc

clean:
	rm -rf build spec
