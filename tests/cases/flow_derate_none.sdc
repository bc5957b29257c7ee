current_design achtileclock_logic
create_clock -name clk -period 4000.0000 [get_ports {clk}]
