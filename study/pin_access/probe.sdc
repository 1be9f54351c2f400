# Pin-access probe constraints

current_design pin_access_probe

# Clock the kit flip-flops
create_clock -name clk -period 5.0 [get_ports clk]

# Budget the kit ports
set_input_delay 1.0 -clock clk [get_ports {d rst_n}]
set_output_delay 1.0 -clock clk [get_ports q]
