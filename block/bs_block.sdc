# bs_block constraints

# time the lanes against a virtual clock
create_clock -name vclk -period 2.0
# IREF carries the bias cell's reference current, not a logic level
set_input_delay 0.2 -clock vclk [get_ports {a[*] s}]
set_output_delay 0.2 -clock vclk [all_outputs]
set_load 0.005 [all_outputs]
