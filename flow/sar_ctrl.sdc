# CLOCK
# 13 MHz, 13 clocks a conversion. Registers on both edges make half-cycle paths.
set period 76.92
set half_period [expr {$period / 2}]
create_clock -name clk -period $period [get_ports clk]
set_clock_uncertainty -setup 0.25 [get_clocks clk]
set_clock_uncertainty -hold 0.1 [get_clocks clk]
set_driving_cell -lib_cell sky130_fd_sc_hd__clkinv_2 -pin Y [get_ports clk]

# DERATES
set_timing_derate -early -cell_delay 0.95
set_timing_derate -early -net_delay 0.95
set_timing_derate -late -cell_delay 1.05
set_timing_derate -late -net_delay 1.05

# INPUTS FROM THE PROCESSOR'S ISLAND
# pd comes from a register of the island on the same clock, which leaves the
# island half a period. The clock gate delays this block's clock, so no
# clock-to-output time of the island is counted for hold.
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 -pin X [get_ports {pd rst_n}]
set_input_delay -clock clk -max $half_period [get_ports pd]
set_input_delay -clock clk -min 0 [get_ports pd]

# rst_n is released while clk is low, within a quarter period of the falling edge.
set_input_delay -clock clk -clock_fall -max [expr {$period / 4}] [get_ports rst_n]
set_input_delay -clock clk -clock_fall -min 0 [get_ports rst_n]

# COMPARATOR
# cmp rises on the falling edge, and comp follows within the 5 ns output
# budget below, 1 ns of interface buffers and the comparator's 20 ns decision.
set_driving_cell -lib_cell sky130_fd_sc_hd__nand2_1 -pin Y [get_ports comp]
set_input_delay -clock clk -clock_fall -max 26 [get_ports comp]
set_input_delay -clock clk -clock_fall -min 0 [get_ports comp]

# SWITCH CONTROLS TO THE INTERFACE BUFFERS
# The analog core moves on both edges, so every control must settle within
# 5 ns of either edge. This leaves the DAC its settling time before the
# comparator clock and the comparator its decision before the next rising edge.
set switch_controls [get_ports {idle trk top shrt vcm pdn cmp cmp_rst p_hi[*] p_lo[*] n_hi[*] n_lo[*]}]
set_output_delay -clock clk -max [expr {$half_period - 5}] $switch_controls
set_output_delay -clock clk -clock_fall -max [expr {$half_period - 5}] -add_delay $switch_controls
set_output_delay -clock clk -min 0 $switch_controls
set_output_delay -clock clk -clock_fall -min 0 -add_delay $switch_controls

# First inverter of the buffer (up to 5 fF) and about 100 um of route
set_load 0.015 $switch_controls

# RESULTS TO THE PROCESSOR'S ISLAND
set results [get_ports {data[*] valid}]
set_output_delay -clock clk -max $half_period $results
set_output_delay -clock clk -min 0 $results
set_load 0.02 $results
