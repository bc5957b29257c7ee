current_design achtileclock_logic
set_timing_derate -cell_delay -late 1.0600
set_timing_derate -cell_delay -early 0.9200
set_timing_derate -net_delay -late -data 1.0300
set_timing_derate -net_delay -early -data 0.9700
