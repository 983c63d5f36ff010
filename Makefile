BUILD       := build

# The machine's kit and flow, where the environment names none
export PDK_ROOT  ?= /opt/pdk
export FLOW_HOME ?= /opt/orfs/flow

VERILATOR   ?= verilator
CXX         ?= g++
NGSPICE_SRC ?= $(abspath $(dir $(shell command -v ngspice))../share/ngspice/scripts/src)

COSIM_TOP := sar_cal_cosim
COSIM_RTL := rtl/sar_cal_cosim.sv rtl/sar_cal.sv
COSIM_OBJ := $(BUILD)/$(COSIM_TOP)_obj
COSIM_LIB := $(BUILD)/$(COSIM_TOP).so

.PHONY: cosim clean-cosim

# D_COSIM LIBRARY

cosim: $(COSIM_LIB)

# These are the steps of ngspice's vlnggen script, run here because vlnggen names its
# output after a .v source and ours are .sv.
$(COSIM_LIB): $(COSIM_RTL)
	rm -rf $(COSIM_OBJ)
	mkdir -p $(COSIM_OBJ)
	$(VERILATOR) --cc --Mdir $(COSIM_OBJ) --prefix Vlng --top-module $(COSIM_TOP) $(COSIM_RTL)
	sed -n 's/.*VL_INOUT\([0-9]*\)(&\([^)]*)\).*/VL_DATA(\1,\2/p' $(COSIM_OBJ)/Vlng.h > $(COSIM_OBJ)/inouts.h
	sed -n '/VL_INOUT/!s/.*VL_IN\([0-9]*\)(&\([^)]*)\).*/VL_DATA(\1,\2/p' $(COSIM_OBJ)/Vlng.h > $(COSIM_OBJ)/inputs.h
	sed -n 's/.*VL_OUT\([0-9]*\)(&\([^)]*)\).*/VL_DATA(\1,\2/p' $(COSIM_OBJ)/Vlng.h > $(COSIM_OBJ)/outputs.h
	$(VERILATOR) --cc --build --exe --Mdir $(COSIM_OBJ) --prefix Vlng --top-module $(COSIM_TOP) \
	    -CFLAGS -fpic -CFLAGS -I$(NGSPICE_SRC) \
	    $(NGSPICE_SRC)/verilator_main.cpp $(NGSPICE_SRC)/verilator_shim.cpp $(COSIM_RTL)
	$(CXX) --shared $(COSIM_OBJ)/verilator_shim.o $(COSIM_OBJ)/verilated.o \
	    $(COSIM_OBJ)/verilated_threads.o $(COSIM_OBJ)/Vlng__ALL.a -pthread -o $@

clean-cosim:
	rm -rf $(COSIM_OBJ) $(COSIM_LIB)

# DRAWN CORE

PYTHON_EXE ?= python3
KLAYOUT    ?= klayout

.PHONY: layout core-png

layout: $(BUILD)/gds/core.gds

# The kit's PCells load only in KLayout itself, with the kit's KLayout folder on KLAYOUT_PATH.
$(BUILD)/gds/core.gds: layout/core.py
	mkdir -p $(BUILD)/gds
	KLAYOUT_PATH=$(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout $(KLAYOUT) -zz -r layout/core.py -rd output=$@

core-png: $(BUILD)/gds/core.gds
	$(PYTHON_EXE) scripts/core_png.py $< doc/core_layout.png

# CALIBRATION LOGIC

.PHONY: sar flow

sar:
	python3 benches/sar.py

# The stock OpenROAD flow on sar_cal, judged on routing and slack (build/flow)
flow:
	python3 benches/flow.py

# MODEL AND DATASHEET

.PHONY: model model-samples datasheet

model: cosim layout
	signoff sim signoff/odimix.toml model --corner tt

# Outside CI: the model under the ten mismatch samples of the leak row, for the datasheet
model-samples: cosim layout
	signoff sim signoff/odimix.toml model --corner tt --samples 10 -j 8 --out build/signoff/model_samples

# Plots and the results table of doc/datasheet.md, from the last runs of make signoff and
# make model-samples. RUN and SAMPLES_RUN name them, for example
# RUN="CI run of 2026-12-23 on 1a2b3c4" SAMPLES_RUN="make model-samples on 1a2b3c4".
datasheet:
	test -n "$(RUN)" -a -n "$(SAMPLES_RUN)" || { echo "make datasheet needs RUN and SAMPLES_RUN" >&2; exit 1; }
	python3 scripts/datasheet.py --run "$(RUN)" --samples-run "$(SAMPLES_RUN)"

# Outside CI: gain over LO input power at every corner, written to doc/lo_range.md with
# the run named, for example RUN="make lo-range on 1a2b3c4".
.PHONY: lo-range
lo-range: cosim layout
	test -n "$(RUN)" || { echo "make lo-range needs RUN" >&2; exit 1; }
	python3 scripts/lo_range.py --run "$(RUN)"

# BENCHES AND TESTS

.PHONY: chain test pytest signoff crossings gain-crossings

chain: cosim
	signoff sim signoff/odimix.toml chain --corner tt

pytest:
	python3 -m pytest -q tests

# Both configurations run even when one fails, and either failure fails the target. The
# drawn core's runs beside odimix's, which leaves cores idle in its faults check, and its
# log is printed after odimix's.
signoff: cosim layout
	status=0; \
	signoff run signoff/core.toml > $(BUILD)/signoff_core.log 2>&1 & core=$$!; \
	signoff run signoff/odimix.toml || status=1; \
	wait $$core || status=1; \
	cat $(BUILD)/signoff_core.log; \
	exit $$status

# Outside CI: the crossings of process, supply and passives that the four corners leave out
crossings: cosim layout
	signoff run crossings/crossings.toml -j 8

# Outside CI: the chain at the twelve crossings of process, supply and temperature
gain-crossings: cosim layout
	signoff run crossings/gain.toml -j 8

test: pytest signoff
