# ----------------------------------------------------------------------------
# Makefile    Build and check the Bertemp sensor
# ----------------------------------------------------------------------------

PDK_ROOT ?= /opt/pdk
PYTHON   ?= python3

SEQUENCER := rtl/bertemp_pkg.sv rtl/bertemp_clock_gate.sv rtl/bertemp_seq.sv
RTL       := $(SEQUENCER) rtl/bertemp_seq_cosim.sv
COSIM     := build/cosim/bertemp_seq.so build/cosim/bertemp_seq_wake1600.so
ROUTED    := build/flow/orfs/results/ihp-sg13g2/bertemp_seq/base/6_final.v
LAYOUT    := build/layout/ptat_core.gds
CONFIGS   := $(wildcard signoff/*.toml)

.PHONY: all layout convert test pytest signoff clean flow model-sweep plots clock-check

all: $(COSIM) $(ROUTED) $(LAYOUT)

# ----------------------------------------------------------------------------
# Sequencer for d_cosim
# ----------------------------------------------------------------------------

# vlnggen names its library after the first .v file, and refuses to run
# where an earlier build left inputs.h, so each variant gets its own folder.
build/cosim/bertemp_seq.so: $(RTL)
	rm -rf build/cosim/normal && mkdir -p build/cosim/normal
	printf '`include "bertemp_pkg.sv"\n`include "bertemp_clock_gate.sv"\n`include "bertemp_seq.sv"\n`include "bertemp_seq_cosim.sv"\n' > build/cosim/normal/bertemp_seq.v
	cd build/cosim/normal && ngspice vlnggen -- -Wno-fatal -I../../../rtl \
	    --top-module bertemp_seq_cosim bertemp_seq.v > vlnggen.log 2>&1
	test -f build/cosim/normal/bertemp_seq.so || { tail -20 build/cosim/normal/vlnggen.log; exit 1; }
	cp build/cosim/normal/bertemp_seq.so $@

# The long wake gives the settled code that the first code is judged against.
build/cosim/bertemp_seq_wake1600.so: $(RTL)
	rm -rf build/cosim/wake1600 && mkdir -p build/cosim/wake1600
	printf '`include "bertemp_pkg.sv"\n`include "bertemp_clock_gate.sv"\n`include "bertemp_seq.sv"\n`include "bertemp_seq_cosim.sv"\n' > build/cosim/wake1600/bertemp_seq_wake1600.v
	cd build/cosim/wake1600 && ngspice vlnggen -- -Wno-fatal -I../../../rtl -GWAKE_CYCLES=1600 \
	    --top-module bertemp_seq_cosim bertemp_seq_wake1600.v > vlnggen.log 2>&1
	test -f build/cosim/wake1600/bertemp_seq_wake1600.so || { tail -20 build/cosim/wake1600/vlnggen.log; exit 1; }
	cp build/cosim/wake1600/bertemp_seq_wake1600.so $@

# ----------------------------------------------------------------------------
# Routed sequencer
# ----------------------------------------------------------------------------

# The flow's routed netlist is the only gate view: the reset test, the power
# bench and the flow's own timing all read it.
flow: $(ROUTED)

$(ROUTED): $(SEQUENCER) flow/config.mk flow/constraint.sdc $(wildcard flow/*.tcl) flow/run_flow.sh
	bash flow/run_flow.sh build

# ----------------------------------------------------------------------------
# Drawn PTAT generator
# ----------------------------------------------------------------------------

layout: $(LAYOUT)

$(LAYOUT): layout/ptat_core.py
	mkdir -p build/layout
	KLAYOUT_PATH=$(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout \
	    klayout -zz -r layout/ptat_core.py -rd output=$@

# ----------------------------------------------------------------------------
# Block benches at crossed corners, outside CI
# ----------------------------------------------------------------------------

CROSSINGS        := ss_wcs_cold_lv,ff_bcs_hot_lv,ss_bcs_cold,ss_bcs_hot,ff_wcs_cold,ff_wcs_hot
CROSSING_BENCHES := startup bias opamp opamp_pm vi rstring recip itc comparator

.PHONY: crossings

# A bench that fails is recorded and the others still run, so the table
# shows every failure at once.
crossings:
	rm -rf build/crossings && mkdir -p build/crossings
	@for bench in $(CROSSING_BENCHES); do \
	    echo "== signoff sim benches/crossings.toml $$bench"; \
	    date -u +%Y-%m-%dT%H:%M:%SZ > build/crossings/$$bench.start; \
	    signoff sim benches/crossings.toml $$bench --corner $(CROSSINGS) \
	        --out build/crossings/$$bench -j 2 > build/crossings/$$bench.log 2>&1; \
	    echo $$? > build/crossings/$$bench.status; \
	done
	$(PYTHON) -m bertemp.crossings build/crossings --output doc/corner_crossings.md

# The committed picture of the core is made from the drawn GDS.
doc/figures/ptat_core_layout.png: $(LAYOUT) layout/render.py
	mkdir -p doc/figures
	klayout -zz -r layout/render.py -rd gds=$(LAYOUT) -rd png=$@

# ----------------------------------------------------------------------------
# Whole chain with the clock through its pin, outside CI
# ----------------------------------------------------------------------------

clock-check: all
	rm -rf build/clock_check
	signoff sim benches/clock.toml clock --corner tt,ss_cold,ff_hot --out build/clock_check -j 3

# ----------------------------------------------------------------------------
# Model sweep at every corner, for the datasheet
# ----------------------------------------------------------------------------

# Each corner's 5 C sweep after trim is collected into doc/model_sweep.csv.
model-sweep: all
	rm -rf build/model_sweep
	signoff sim signoff/bertemp.toml model_mismatch --corner tt,ss_cold,ff_hot --samples 0 \
	    --out build/model_sweep -j 3
	$(PYTHON) -m bertemp.sweep_table build/model_sweep --output doc/model_sweep.csv

# Datasheet curves, from the model sweep and the last `make signoff` run.
plots: doc/model_sweep.csv
	$(PYTHON) -c "import matplotlib" 2>/dev/null || $(PYTHON) -m pip install --no-cache-dir --quiet matplotlib
	$(PYTHON) -m bertemp.plots doc/model_sweep.csv build/signoff/bertemp --output doc/figures

# ----------------------------------------------------------------------------
# Main job and checks
# ----------------------------------------------------------------------------

convert: all
	signoff sim signoff/bertemp.toml convert --corner tt --samples 0

pytest:
	$(PYTHON) -c "import pytest" 2>/dev/null || $(PYTHON) -m pip install --no-cache-dir --quiet pytest
	$(PYTHON) -m pytest -q tests flow/test_flow_report.py

signoff: all
	@for config in $(CONFIGS); do \
	    case $$config in *.limits.toml) continue ;; esac; \
	    echo "== signoff run $$config"; \
	    signoff run $$config || exit 1; \
	done

test: pytest signoff

clean:
	rm -rf build
