current_design namret_ctrl

# 250 kHz clock
set clk_period 4000
create_clock -name clk -period $clk_period [get_ports clk]
set_clock_uncertainty -setup 0.2 [get_clocks clk]
set_clock_uncertainty -hold 0.05 [get_clocks clk]

# 5 % derate, cells and nets
set_timing_derate -early 0.95 -cell_delay
set_timing_derate -late 1.05 -cell_delay
set_timing_derate -early 0.95 -net_delay
set_timing_derate -late 1.05 -net_delay

# drivers and loads
# The down-shifters drive READY, CMP and SUPPLY_OK through an inverter, and each output but DONE
# and FAIL goes into an up-shifter's inverter.
set_driving_cell -lib_cell sg13g2_buf_4 -pin X [get_ports {clk on sel[*]}]
set_driving_cell -lib_cell sg13g2_inv_1 -pin Y [get_ports {ready cmp supply_ok}]
set_load 0.005 [get_ports {en enc trim[*] lvl[*] chk_hi chk_lo}]
set_load 0.010 [get_ports {done fail}]

# asynchronous inputs
# ON is the reset and runs through a synchroniser, READY and SUPPLY_OK have their own and also
# set the loss flag through its asynchronous pin, SEL is static from before ON rises, and CMP is a
# comparator output that the search samples directly. None has a cycle to meet, so each gets a
# 20 ns bound from pin to register instead and no hold or removal check. The zero input delay
# only gives each pin a start point for the bound.
set async_inputs [get_ports {on sel[*] ready cmp supply_ok}]
set_input_delay 0 -clock clk $async_inputs
set_max_delay 20 -ignore_clock_latency -from $async_inputs
set_false_path -hold -from $async_inputs

# outputs to the level shifters
# Every output comes straight from a register and must settle within 20 ns of the clock edge,
# so that the comparator has nearly the whole cycle to decide.
set_output_delay -max [expr {$clk_period - 20}] -clock clk [all_outputs]
set_output_delay -min 0 -clock clk [all_outputs]
