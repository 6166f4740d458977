# ----------------------------------------------------------------------
# constraint.sdc   SPI timing of stepfir_ctrl at 50 MHz
# ----------------------------------------------------------------------

current_design stepfir_ctrl

# ----------------------------------------------------------------------
# Clock and derates
# ----------------------------------------------------------------------
create_clock -name sclk -period 20.0 [get_ports sclk]
set_clock_uncertainty -setup 0.20 [get_clocks sclk]
set_clock_uncertainty -hold  0.05 [get_clocks sclk]

set_timing_derate -early 0.95
set_timing_derate -late  1.05

# ----------------------------------------------------------------------
# Ports
# ----------------------------------------------------------------------
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_4 -pin X [all_inputs]
set_load 0.010 [all_outputs]

# Budgets of a chip-level SPI master in mode 0 at 50 MHz, in ns from
# sclk at the block's pins. The master launches mosi on falling sclk and
# samples miso on rising sclk.
#
#   port       edge      min     max
#   mosi       fall     0.0     5.0    settles 5 ns ahead of the rise
#   miso       rise    -1.0     5.0    master setup and return path
#   sign0..2   rise     0.0     0.0    settle within one period
set_input_delay  -clock sclk -clock_fall -min  0.0 [get_ports mosi]
set_input_delay  -clock sclk -clock_fall -max  5.0 [get_ports mosi]
set_output_delay -clock sclk -min -1.0 [get_ports miso]
set_output_delay -clock sclk -max  5.0 [get_ports miso]
set_output_delay -clock sclk 0.0 [get_ports {sign0 sign1 sign2}]

# ----------------------------------------------------------------------
# Asynchronous inputs
# ----------------------------------------------------------------------
set_input_delay -clock sclk 0.0 [get_ports {cs_n rst_n}]

# The master drops cs_n half a period ahead of the first rising sclk, so
# the paths from cs_n to the clear pins are held to 10 ns. rst_n is
# asynchronous to sclk and gets the same bound.
set_max_delay 10.0 -ignore_clock_latency -from [get_ports {cs_n rst_n}]

# Neither input is launched by an sclk edge, so removal is not checked.
set_false_path -hold -from [get_ports {cs_n rst_n}]
