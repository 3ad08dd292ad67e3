# Calibration logic co-simulation library for d_cosim

BUILD     := build
COSIM_DIR := $(BUILD)/cosim
COSIM_LIB := $(BUILD)/namret_ctrl_cosim.so
WRAPPER   := rtl/namret_ctrl_cosim.sv
CTRL      := rtl/namret_ctrl.sv

.PHONY: all clean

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

clean:
	rm -rf $(COSIM_DIR) $(COSIM_LIB)
