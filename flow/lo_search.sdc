# ==============================================================================
# lo_search.sdc    Clocks and crossings of the band search
# ==============================================================================

current_design lo_search

# ------------------------------------------------------------------------------
# Clocks
# ------------------------------------------------------------------------------

# div16 at the fastest VCO any code gives, 5.92 GHz / 16
create_clock -name ref_clk -period 25.0 [get_ports ref_clk]
create_clock -name div16   -period 2.7  [get_ports div16]

# The window and the ack and keep flags are synchronised on the far side
set_clock_groups -asynchronous -group ref_clk -group div16

# ------------------------------------------------------------------------------
# Ports
# ------------------------------------------------------------------------------

# en clears the registers asynchronously and is synchronised before use, and
# the outputs go to the bank and the divider gate, which no clock samples.
# Neither gets a port delay.
set_driving_cell -lib_cell sg13g2_buf_4 -pin X [all_inputs]
set_load 0.02 [all_outputs]

# ------------------------------------------------------------------------------
# Derates
# ------------------------------------------------------------------------------

set_timing_derate -early 0.95
set_timing_derate -late  1.05
