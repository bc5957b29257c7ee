# ---------------------------------------------------------------------------
# constraint.sdc  timing constraints of the band logic
# ---------------------------------------------------------------------------
# Times in ps and loads in fF, the units of the ASAP7 libraries. Cells are
# named as the flat netlist names them (lock_detector.toggle_meta...).

current_design achtileclock_logic

set period 4000

# ---------------------------------------------------------------------------
# Clocks
# ---------------------------------------------------------------------------
create_clock -name clk -period $period [get_ports clk]

# fb is the divider output. 1250 ps covers the fastest band over the lowest
# ratio (N = 12) at every corner, so the toggle flop's own loop is timed.
create_clock -name fb -period 1250 [get_ports fb]

# ---------------------------------------------------------------------------
# Derate
# ---------------------------------------------------------------------------
set_timing_derate -early 0.95 -cell_delay
set_timing_derate -late  1.05 -cell_delay
set_timing_derate -early 0.95 -net_delay
set_timing_derate -late  1.05 -net_delay

# ---------------------------------------------------------------------------
# Drive and load
# ---------------------------------------------------------------------------
set inputs [get_ports {rst_n psel penable pwrite paddr[*] pwdata[*] above below inner_above inner_below}]

set_driving_cell -lib_cell BUFx2_ASAP7_75t_R -pin Y $inputs
set_load 4 [all_outputs]

# ---------------------------------------------------------------------------
# fb crossing
# ---------------------------------------------------------------------------
# fb toggles lock_detector.toggle, which is sampled by the two-flop
# synchroniser lock_detector.toggle_meta and toggle_sync on the falling edge
# of clk. The crossing keeps a bound of a quarter period on its wire and no
# hold check, instead of an asynchronous clock group that would drop it.
set sync_first [get_pins {lock_detector.toggle_meta*/D}]

set_max_delay 1000 -ignore_clock_latency -from [get_clocks fb] -to $sync_first
set_false_path -hold -from [get_clocks fb] -to $sync_first

# The synchronised reset clears the toggle flop. Its release is asynchronous
# to fb and reaches toggle_meta through the same synchroniser.
set_max_delay 1000 -ignore_clock_latency -from [get_clocks clk] -to [get_clocks fb]
set_false_path -hold -from [get_clocks clk] -to [get_clocks fb]

# ---------------------------------------------------------------------------
# Reset
# ---------------------------------------------------------------------------
# rst_n is asserted asynchronously and released through reset_pipe, so it
# keeps a bound on its wire and no removal check.
set_input_delay 0 -clock clk [get_ports rst_n]
set_max_delay 1000 -ignore_clock_latency -from [get_ports rst_n]
set_false_path -hold -from [get_ports rst_n]

# ---------------------------------------------------------------------------
# Window comparator
# ---------------------------------------------------------------------------
# above, below and the inner pair come from the comparators' latches, which
# are clocked on the falling edge of clk. They are budgeted at 500 ps after
# that edge, through a kit buffer, and change no sooner than 20 ps after it.
set comparator [get_ports {above below inner_above inner_below}]

set_input_delay -clock clk -clock_fall -max 500 $comparator
set_input_delay -clock clk -clock_fall -min 20  $comparator

# ---------------------------------------------------------------------------
# APB
# ---------------------------------------------------------------------------
# The tile bus runs on the same 250 MHz clock. The bridge's flops and the
# wire across the tile are given 30 % of the period on the way in and 30 %
# on the way back, which leaves 1600 ps for the combinational read path from
# paddr to prdata. The minimum of 0 stands for a bridge flop at the clock
# source with no clock-to-output delay.
set apb_inputs  [get_ports {psel penable pwrite paddr[*] pwdata[*]}]
set apb_outputs [get_ports {prdata[*] pready pslverr}]

set_input_delay  -clock clk -max 1200 $apb_inputs
set_input_delay  -clock clk -min 0    $apb_inputs
set_output_delay -clock clk -max 1200 $apb_outputs
set_output_delay -clock clk -min 0    $apb_outputs

# ---------------------------------------------------------------------------
# Analog controls
# ---------------------------------------------------------------------------
# band, trim, code, n, div_rst, preset and lock reach the band and trim
# DACs, pump, divider and filter through kit buffers, and must settle within
# half a reference period of the rising edge of clk that launches them.
set controls [get_ports {band[*] trim[*] code[*] n[*] div_rst preset lock}]

set_output_delay -clock clk -max 2000 $controls
set_output_delay -clock clk -min 0    $controls

# pfd_rst is launched on the falling edge of clk and must release the PFD
# 1000 ps ahead of the next rising edge of ref.
set_output_delay -clock clk -max 1000 [get_ports pfd_rst]
set_output_delay -clock clk -min 0    [get_ports pfd_rst]
