current_design lovsa_ctrl

# clocks, in ps
create_clock -name refclk -period 4000 [get_ports refclk]
# stage[3] is the f/16 output (500 MHz with the ring at 8 GHz), and its registers use both edges
create_clock -name prescaler -period 2000 [get_ports {stage[3]}]

# derate
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# register port and outputs
set_input_delay 800 -clock refclk [get_ports {reg_addr[*] reg_wdata[*] reg_we reg_re}]
set_output_delay 800 -clock refclk [all_outputs]
set_load 2 [all_outputs]

# Reset is asserted asynchronously, and each domain releases it through its own two flip-flops.
set_false_path -from [get_ports rst_n]

# The lower stage bits and the stage copies have no phase relation to refclk. They are captured with
# the Gray counts, and the capture's second flip-flop resolves them.
set_false_path -from [get_ports {stage[0] stage[1] stage[2] stage_copy[*]}]

# The reference toggle enters the first synchroniser flip-flop of each watchdog copy.
set_false_path -from [get_clocks refclk] -to [get_clocks prescaler]

# The Gray counts and stage[3] enter the capture's first flip-flop. The watchdog flag sets ref_lost
# asynchronously, and its release passes two refclk flip-flops.
set_false_path -from [get_clocks prescaler] -to [get_clocks refclk]
