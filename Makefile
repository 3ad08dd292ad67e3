# Calibration logic co-simulation library for d_cosim

BUILD     := build
COSIM_DIR := $(BUILD)/cosim
COSIM_LIB := $(BUILD)/namret_ctrl_cosim.so
VENV      := $(BUILD)/venv
PYTHON    := $(VENV)/bin/python
WRAPPER   := rtl/namret_ctrl_cosim.sv
CTRL      := rtl/namret_ctrl.sv

.PHONY: all test cal-tt signoff clean

all: $(COSIM_LIB)

# vlnggen names its library after the first source ending in .v, so the
# wrapper goes in under that name. Verilator reads both as SystemVerilog.
# ngspice exits 0 even when Verilator fails, and the copy catches that.
$(COSIM_LIB): $(WRAPPER) $(CTRL)
	rm -rf $(COSIM_DIR)
	mkdir -p $(COSIM_DIR)
	ln -s $(abspath $(WRAPPER)) $(COSIM_DIR)/namret_ctrl_cosim.v
	cd $(COSIM_DIR) && ngspice vlnggen -- --top-module namret_ctrl_cosim \
	  namret_ctrl_cosim.v $(abspath $(CTRL))
	cp $(COSIM_DIR)/namret_ctrl_cosim.so $@

# Python packages of the measurement scripts and their tests
$(PYTHON):
	python3 -m venv $(VENV)
	$(PYTHON) -m pip install -q --no-cache-dir --disable-pip-version-check numpy scipy pytest

test: $(PYTHON)
	$(PYTHON) -m pytest -q tests

# every level calibrating at the typical corner, whole circuit
cal-tt: $(COSIM_LIB) $(PYTHON)
	PATH="$(abspath $(VENV))/bin:$$PATH" signoff sim signoff/namret.toml cal --corner tt

signoff: $(COSIM_LIB) $(PYTHON)
	PATH="$(abspath $(VENV))/bin:$$PATH" signoff run signoff/namret.toml

clean:
	rm -rf $(COSIM_DIR) $(COSIM_LIB)
