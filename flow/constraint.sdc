current_design wta8_logic

create_clock -name clk -period 10000 [get_ports clk]

set comparators [get_ports {comp[*] dark}]
set outputs [get_ports {code[*] valid}]

# The comparators latch on the rising edge and the registers sample on the falling one. The 1 us maximum leaves
# room for a slow decision at small overdrive, and the zero minimum covers a latch that changes at the edge.
set_input_delay -clock clk -max 1000 $comparators
set_input_delay -clock clk -min 0 $comparators

# rst_n and pd_n are released away from the falling edge (2 us after a rising one in the lists bench), so their
# recovery and removal are timed against the falling edge like a comparator input
set clears [get_ports {rst_n pd_n}]
set_input_delay -clock clk -max 2500 $clears
set_input_delay -clock clk -min 0 $clears

# the next stage is taken to read code and valid on the rising edge, half a period after they change
set_output_delay -clock clk -max 1000 $outputs
set_output_delay -clock clk -min 0 $outputs

set_driving_cell -lib_cell sky130_fd_sc_hd__inv_2 [get_ports {comp[*] dark rst_n pd_n}]
set_load 0.01 $outputs

set_timing_derate -early 0.95
set_timing_derate -late 1.05
