# ----------------------------------------------------------------------------
# Makefile    Build and check the Bertemp sensor
# ----------------------------------------------------------------------------

PDK_ROOT      ?= /opt/pdk
PYTHON        ?= python3
STDCELL       := $(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell
STDCELL_LIB   := $(STDCELL)/lib/sg13g2_stdcell_typ_1p20V_25C.lib
STDCELL_SPICE := $(STDCELL)/spice/sg13g2_stdcell.spice

RTL      := rtl/bertemp_seq.sv rtl/bertemp_seq_cosim.sv
COSIM    := build/cosim/bertemp_seq.so build/cosim/bertemp_seq_wake1600.so
GATES    := build/synth/bertemp_seq_gates.sp
LAYOUT   := build/layout/ptat_core.gds
CONFIGS  := $(wildcard signoff/*.toml)

.PHONY: all layout convert test pytest signoff clean flow model-sweep plots clock-check

all: $(COSIM) $(GATES) $(LAYOUT)

# ----------------------------------------------------------------------------
# Sequencer for d_cosim
# ----------------------------------------------------------------------------

# vlnggen names its library after the first .v file, and refuses to run
# where an earlier build left inputs.h, so each variant gets its own folder.
build/cosim/bertemp_seq.so: $(RTL)
	rm -rf build/cosim/normal && mkdir -p build/cosim/normal
	printf '`include "bertemp_seq.sv"\n`include "bertemp_seq_cosim.sv"\n' > build/cosim/normal/bertemp_seq.v
	cd build/cosim/normal && ngspice vlnggen -- -Wno-fatal -I../../../rtl \
	    --top-module bertemp_seq_cosim bertemp_seq.v > vlnggen.log 2>&1
	test -f build/cosim/normal/bertemp_seq.so || { tail -20 build/cosim/normal/vlnggen.log; exit 1; }
	cp build/cosim/normal/bertemp_seq.so $@

# The long wake gives the settled code that the first code is judged against.
build/cosim/bertemp_seq_wake1600.so: $(RTL)
	rm -rf build/cosim/wake1600 && mkdir -p build/cosim/wake1600
	printf '`include "bertemp_seq.sv"\n`include "bertemp_seq_cosim.sv"\n' > build/cosim/wake1600/bertemp_seq_wake1600.v
	cd build/cosim/wake1600 && ngspice vlnggen -- -Wno-fatal -I../../../rtl -GWAKE_CYCLES=1600 \
	    --top-module bertemp_seq_cosim bertemp_seq_wake1600.v > vlnggen.log 2>&1
	test -f build/cosim/wake1600/bertemp_seq_wake1600.so || { tail -20 build/cosim/wake1600/vlnggen.log; exit 1; }
	cp build/cosim/wake1600/bertemp_seq_wake1600.so $@

# ----------------------------------------------------------------------------
# Sequencer gate netlist on kit cells
# ----------------------------------------------------------------------------

build/synth/bertemp_seq.json: rtl/bertemp_seq.sv
	mkdir -p build/synth
	TMPDIR=/tmp yosys -q -l build/synth/yosys.log \
	    -p "read_slang rtl/bertemp_seq.sv --top bertemp_seq" \
	    -p "synth -top bertemp_seq -flatten" \
	    -p "dfflibmap -liberty $(STDCELL_LIB)" \
	    -p "abc -liberty $(STDCELL_LIB)" \
	    -p "opt_clean" \
	    -p "stat -liberty $(STDCELL_LIB)" \
	    -p "write_verilog -noattr build/synth/bertemp_seq_gates.v" \
	    -p "write_json $@"

$(GATES): build/synth/bertemp_seq.json bertemp/netlist.py
	$(PYTHON) -m bertemp.netlist $< $(STDCELL_SPICE) --top bertemp_seq \
	    --ports "clk en start trip offset aen ramp_rst done code" --output $@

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
# Sequencer layout
# ----------------------------------------------------------------------------

flow:
	bash flow/run_flow.sh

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
