# Constraints of seal_block
current_design seal_block

# system clock, 100 MHz (the platform reads clk_period for ABC)
set clk_period 10.0
create_clock -name clock -period $clk_period [get_ports clock]
set_clock_uncertainty 0.1 [get_clocks clock]

# payload ports, a fifth of the period each way
set_input_delay [expr {$clk_period * 0.2}] -clock clock [delete_from_list [all_inputs] [get_ports clock]]
set_output_delay [expr {$clk_period * 0.2}] -clock clock [all_outputs]

# The ring's output is a clock of its own with the typical half period from the Liberty, and is
# asynchronous to the system clock, so no path from it into the sampler is timed.
create_clock -name ring -period 0.859 [get_pins ring/Y]
set_clock_groups -asynchronous -group [get_clocks clock] -group [get_clocks ring]

# The latch's one Liberty arc is a clear arc (RESET rising to Q low), which STA does not
# propagate, so Q would be unconstrained. Q settles within 1 ns of RESET falling (the spec's
# mlatch_settle), and RESET falls from a flop at a clock edge, so Q is taken to arrive 1.5 ns
# after that edge. The sampler then has the rest of the cycle and a second flop for the rare
# release that resolves later.
set_input_delay 1.5 -clock clock [get_pins latch/Q]
