PYTHON ?= python3
VENV := .venv
export PATH := $(CURDIR)/$(VENV)/bin:$(PATH)

CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
COSIM := build/cosim/wake_sequencer_cosim.so
BLOCKS := bias cg_stage reuse_stage cs_stage follower
MAGIC := magic -dnull -noconsole -rcfile $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc
KLAYOUT_PYTHON ?= $(or $(PYTHON_EXE),python3)

.PHONY: all setup build layout test signoff sim flow model-card crossings wake-sweep compression-sweep inductor-srf plots clean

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

# each block and the core in a folder of its own, then the rppd mend of the written GDS, and the
# space beside wide metal on the core measured by the project's own script
layout: build/layout/oshra_core.gds build/layout/oshra_core.lef build/layout/oshra_core_wide_space.txt

build/layout/%.gds: layout/%.tcl layout/wires.tcl layout/mend_rppd.py
	rm -rf build/layout/$* && mkdir -p build/layout/$*
	cd build/layout/$* && $(MAGIC) ../../../layout/$*.tcl > magic.log 2>&1 < /dev/null
	@if grep -q -i -E "^error|error parsing" build/layout/$*/magic.log; then \
		grep -i -E "^error|error parsing" build/layout/$*/magic.log; exit 1; fi
	$(KLAYOUT_PYTHON) layout/mend_rppd.py build/layout/$*/$*_raw.gds $@

build/layout/oshra_core.gds: $(BLOCKS:%=build/layout/%.gds)

# the report is kept only when no space is short, so that a failed measurement is run again
build/layout/oshra_core_wide_space.txt: build/layout/oshra_core.gds layout/wide_space.py
	@$(KLAYOUT_PYTHON) layout/wide_space.py $< oshra_core > $@.part; status=$$?; cat $@.part; \
		if [ $$status -ne 0 ]; then rm -f $@.part; exit $$status; fi; mv $@.part $@

# the core's script also writes its LEF abstract
build/layout/oshra_core.lef: build/layout/oshra_core.gds
	cp build/layout/oshra_core/oshra_core.lef $@

test: setup
	$(VENV)/bin/python -m pytest -q

# each configuration's time is printed, and signoff prints each check's
signoff: setup build layout
	@for config in $(CONFIGS); do \
		echo "== signoff run $$config"; \
		start=$$(date +%s); status=0; \
		signoff run $$config || status=$$?; \
		elapsed=$$(( $$(date +%s) - start )); \
		echo "== signoff run $$config: $$(( elapsed / 60 )) min $$(( elapsed % 60 )) s"; \
		[ $$status -eq 0 ] || exit $$status; \
	done

# one bench at one corner while designing: make sim BENCH=sparams CORNER=typical
sim: setup build layout
	signoff sim signoff/oshra.toml $(BENCH) --corner $(or $(CORNER),typical)

# the model's typical cards from typical runs of the model_transient bench, in high gain the one that
# the sequencer bench reads and then the low-gain one. Each run empties the other's folder, so each
# card is published before the next run.
model-card: setup layout
	signoff sim signoff/oshra.toml model_transient --corner typical
	$(VENV)/bin/python benches/model_transient.py --publish build/signoff/oshra.sim.model_transient/spec/model_transient/typical model/oshra_typical.mod
	signoff sim signoff/oshra.toml model_transient --corner typical --at lg=1
	$(VENV)/bin/python benches/model_transient.py --publish build/signoff/oshra.sim.model_transient/spec/model_transient/typical_lg_1.0 model/oshra_typical_low_gain.mod

# the sequencer through the kit's OpenROAD flow by hand, in build/flow_work/run
flow: setup
	$(VENV)/bin/python benches/flow.py

# the shortest benches at the crossing corners, outside CI: make crossings WORKERS=4
crossings: setup build build/extracted/oshra_core.spice
	$(VENV)/bin/python benches/crossings.py --workers $(or $(WORKERS),4)

# wake time against charge_cycles 0 to 15 at the three corners, outside CI: make wake-sweep WORKERS=3,
# or some of them: make wake-sweep CYCLES=0-3 CORNERS=slow_cold. PHASE=worst drops pd just before a clock edge.
wake-sweep: setup build build/extracted/oshra_core.spice
	$(VENV)/bin/python benches/wake_sweep.py --workers $(or $(WORKERS),3) --phase $(or $(PHASE),mid) \
		$(if $(CYCLES),--cycles $(CYCLES)) $(if $(CORNERS),--corners $(CORNERS))

# input P1dB at 1.5, 2.4 and 4 GHz at the three corners, outside CI: make compression-sweep WORKERS=3
compression-sweep: setup build/extracted/oshra_core.spice
	$(VENV)/bin/python benches/compression_sweep.py --workers $(or $(WORKERS),3)

# least self-resonance of each inductor that the rf rows allow, outside CI: make inductor-srf WORKERS=4
inductor-srf: setup build/extracted/oshra_core.spice
	$(VENV)/bin/python benches/inductor_srf.py --workers $(or $(WORKERS),4)

build/extracted/oshra_core.spice: build/layout/oshra_core.gds
	signoff extract signoff/oshra_core.toml oshra_core

# the plots in doc/ from the files of the last signoff run and of the last wake sweep
plots: setup
	$(VENV)/bin/python doc/plots.py build/signoff/oshra/spec doc build/wake_sweep/table.csv

clean:
	rm -rf build spec
