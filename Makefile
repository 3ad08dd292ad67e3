# Calibration logic co-simulation library for d_cosim

BUILD     := build
COSIM_DIR := $(BUILD)/cosim
COSIM_LIB := $(BUILD)/namret_ctrl_cosim.so
VENV      := $(BUILD)/venv
PYTHON    := $(VENV)/bin/python
WRAPPER   := rtl/namret_ctrl_cosim.sv
CTRL      := rtl/namret_ctrl.sv

# drawn core
MAGICRC    := $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc
KLAYOUT_PY := $(or $(PYTHON_EXE),python3)
CORE_GDS   := $(BUILD)/layout/namret_core.gds
BLOCKS     := vrefsw cmp rdiv vdd_sense lsup lsdn
BLOCK_GDS  := $(BLOCKS:%=$(BUILD)/layout/%.gds)
CORE_MAGIC := $(BUILD)/layout/namret_core_magic.gds

.PHONY: all test logic cal-tt signoff clean layout layout-plot plots crossings-blocks flow model model-sweep

MODEL_OSDI := $(BUILD)/model/namret_ref.osdi

all: $(COSIM_LIB) $(MODEL_OSDI)

# vlnggen names its library after the first source ending in .v, so the
# wrapper goes in under that name. Verilator reads both as SystemVerilog.
# ngspice exits 0 even when Verilator fails, and the copy catches that. The library is replaced by a
# rename, so that a simulation still running keeps the copy it loaded.
$(COSIM_LIB): $(WRAPPER) $(CTRL)
	rm -rf $(COSIM_DIR)
	mkdir -p $(COSIM_DIR)
	ln -s $(abspath $(WRAPPER)) $(COSIM_DIR)/namret_ctrl_cosim.v
	cd $(COSIM_DIR) && ngspice vlnggen -- --top-module namret_ctrl_cosim \
	  namret_ctrl_cosim.v $(abspath $(CTRL))
	cp $(COSIM_DIR)/namret_ctrl_cosim.so $@.new
	mv $@.new $@

# Behavioural model, compiled for ngspice's OSDI
model: $(MODEL_OSDI)

$(MODEL_OSDI): model/namret_ref.va
	mkdir -p $(dir $@)
	openvaf $< -o $@.new
	mv $@.new $@

# Python packages of the measurement scripts and their tests
$(PYTHON):
	python3 -m venv $(VENV)
	$(PYTHON) -m pip install -q --no-cache-dir --disable-pip-version-check numpy scipy pytest klayout matplotlib

test: $(PYTHON) $(MODEL_OSDI)
	$(PYTHON) -m pytest -q tests

# sequencer against the behavioural analog side, and its reset from an unknown state, in Icarus
logic:
	python3 scripts/logic_bench.py --work $(BUILD)/logic

# every level calibrating at the typical corner, whole circuit
cal-tt: $(COSIM_LIB) $(PYTHON) $(CORE_GDS) $(BLOCK_GDS)
	PATH="$(abspath $(VENV))/bin:$$PATH" signoff sim signoff/namret.toml cal --corner tt

signoff: $(COSIM_LIB) $(MODEL_OSDI) $(PYTHON) $(CORE_GDS) $(BLOCK_GDS)
	PATH="$(abspath $(VENV))/bin:$$PATH" signoff run signoff/namret.toml

# Sequencer through the kit's OpenROAD flow in build/flow, with its violations and slack
flow:
	python3 flow/run_flow.py

# Drawn core and blocks: Magic writes the GDS, then the resistors get the layers that Magic leaves out
layout: $(CORE_GDS) $(BLOCK_GDS)

$(BUILD)/layout/%.gds: layout/%.tcl layout/draw.tcl layout/netlist.tcl layout/resistor_layers.py cir/%.sp
	rm -f $(BUILD)/layout/$*_magic.gds $@
	magic -dnull -noconsole -rcfile $(MAGICRC) layout/$*.tcl </dev/null
	$(KLAYOUT_PY) layout/resistor_layers.py $(BUILD)/layout/$*_magic.gds $@

$(CORE_GDS): layout/namret_core.tcl layout/draw.tcl layout/netlist.tcl layout/resistor_layers.py \
	  cir/namret_core.sp cir/bmref.sp cir/refarray.sp cir/rtrim.sp
	rm -f $(CORE_MAGIC) $@
	magic -dnull -noconsole -rcfile $(MAGICRC) layout/namret_core.tcl </dev/null
	$(KLAYOUT_PY) layout/resistor_layers.py $(CORE_MAGIC) $@

# Datasheet curves from the last whole run of signoff/namret.toml
plots: $(PYTHON)
	cd scripts && ../$(PYTHON) plots.py ../build/signoff/namret/spec --out ../doc/plots

layout-plot: $(patsubst %,doc/plots/%_layout.png,namret_core $(BLOCKS))

# the core's plot is drawn larger than the blocks'
doc/plots/namret_core_layout.png: PLOT_SIZE := 900
doc/plots/%_layout.png: PLOT_SIZE ?= 500
doc/plots/%_layout.png: $(BUILD)/layout/%.gds layout/plot.py
	klayout -zz -rd gds=$< -rd png=$@ -rd cell=$* -rd size=$(PLOT_SIZE) -r layout/plot.py

# Model fitted at each locked corner by the model bench, then swept over every code, outside CI
MODEL_CORNERS := tt slow fast
MODEL_FITS    := $(foreach corner,$(MODEL_CORNERS),$(BUILD)/model/fit/$(corner).json)

$(BUILD)/model/fit/%.json: $(MODEL_OSDI) $(PYTHON) $(CORE_GDS) $(BLOCK_GDS) scripts/model_fit.py scripts/ref_model.py scripts/core_runs.py
	rm -f $@
	PATH="$(abspath $(VENV))/bin:$$PATH" signoff sim signoff/namret.toml model --corner $* \
	  --out $(BUILD)/model/signoff-$* || echo "model bench at $*: signoff sim exited $$?"
	test -f $@

model-sweep: $(MODEL_FITS) $(MODEL_OSDI) $(PYTHON)
	$(PYTHON) scripts/model_sweep.py --corners $(MODEL_CORNERS)

# Each block's shortest bench once at the five crossings, outside CI. Every run is kept, a failing one
# too, and the printed rows are gathered in build/crossings/summary.txt.
CROSSINGS := ss_bcs_cold ss_bcs_hot ff_wcs_cold ff_wcs_hot ff_bcs_low_supply

crossings-blocks: $(COSIM_LIB) $(PYTHON) $(CORE_GDS) $(BLOCK_GDS)
	rm -rf $(BUILD)/crossings
	mkdir -p $(BUILD)/crossings
	for corner in $(CROSSINGS); do \
	  for bench in startup off lsdn_level; do \
	    at=; [ $$bench = startup ] && at="--at ramp_us=0,1,1000"; \
	    PATH="$(abspath $(VENV))/bin:$$PATH" signoff sim signoff/crossings.toml $$bench --corner $$corner $$at \
	      --out $(BUILD)/crossings/$$bench-$$corner > $(BUILD)/crossings/$$bench-$$corner.log 2>&1 \
	      || echo "$$bench at $$corner: signoff sim exited $$?" >> $(BUILD)/crossings/summary.txt; \
	    grep -h "^$$bench \|^row " $(BUILD)/crossings/$$bench-$$corner.log >> $(BUILD)/crossings/summary.txt || true; \
	  done; \
	done
	cat $(BUILD)/crossings/summary.txt

clean:
	rm -rf $(COSIM_DIR) $(COSIM_LIB) $(BUILD)/model
