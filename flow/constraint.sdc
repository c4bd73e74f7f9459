# The asap7 Liberty is in ps and fF, and so is every number here.
current_design sabspread_logic

# CLOCKS
# clk_div is taken at its shortest period, 16 ring periods at 3.6 GHz.
create_clock -name clk_ref -period 8000 [get_ports clk_ref]
create_clock -name clk_div -period 4400 [get_ports clk_div]
set_clock_uncertainty -setup 50 [all_clocks]
set_clock_uncertainty -hold 20 [all_clocks]

set_timing_derate -late 1.05
set_timing_derate -early 0.95

# DRIVERS AND LOADS
set_driving_cell -lib_cell BUFx2_ASAP7_75t_R -pin Y [all_inputs]
set_load 10 [all_outputs]

# REGISTER PORT
# Driven and read by registers on clk_ref in the chip's control block.
set register_inputs [get_ports {reg_we reg_addr[*] reg_wdata[*]}]
set_input_delay -clock clk_ref -max 3200 $register_inputs
set_input_delay -clock clk_ref -min 0 $register_inputs
set_output_delay -clock clk_ref -max 3200 [get_ports {reg_rdata[*]}]
set_output_delay -clock clk_ref -min 0 [get_ports {reg_rdata[*]}]

# RESET
# rst is released by the chip's reset synchroniser on clk_ref.
set_input_delay -clock clk_ref -max 2000 [get_ports rst]
set_input_delay -clock clk_ref -min 0 [get_ports rst]

# SAMPLER
# The bang-bang sampler decides on the ref rising edge and early is read on the falling edge,
# so its regeneration may take up to 1 ns.
set_input_delay -clock clk_ref -max 1000 [get_ports early]
set_input_delay -clock clk_ref -min 0 [get_ports early]

# RETIMER FLAG
# cap follows the divider's modout and is asynchronous to clk_ref. It enters a two-register
# synchroniser, so only a bound of a quarter period to the first stage is kept.
set_input_delay -clock clk_ref 0 [get_ports cap]
set_max_delay -ignore_clock_latency 2000 -from [get_ports cap]
set_false_path -hold -from [get_ports cap]

# ANALOG CONTROLS
# The CDAC code is launched on the ref falling edge and must be at the CDAC's switches 2 ns
# before the rising edge whose PFD window it shapes. The other controls settle over many
# reference cycles and get the same budget.
set analog_outputs [get_ports {bias_en preset preset_sel pump_en div_hold band[*] cdac_code[*] \
    cdac_gain[*] bb_trim[*] sel locked cal_fail}]
set_output_delay -clock clk_ref -max 2000 $analog_outputs
set_output_delay -clock clk_ref -min 0 $analog_outputs

# The divider word must reach the 2/3 cells within half of the shortest division.
set_output_delay -clock clk_div -max 2200 [get_ports {p[*]}]
set_output_delay -clock clk_div -min 0 [get_ports {p[*]}]

# CROSSINGS
# div to ref: words leave div registers on a div edge, which in lock comes within 1 ns of a ref
# rising edge (2.5 ring periods at the slowest band plus the retimer). They are read on the
# following ref falling edge, 4 ns after that rising edge, so 3 ns is kept as a bound. The edge
# counts cross in Gray code and the race's toggle is read by design near a div edge.
set_max_delay -ignore_clock_latency 3000 -from [get_clocks clk_div] -to [get_clocks clk_ref]
set_false_path -hold -from [get_clocks clk_div] -to [get_clocks clk_ref]

# ref to div: the register words are static while the divider runs, run passes a synchroniser
# and div_hold holds the chain, whose first edge comes 16 ring periods after the release. The
# offset loop's trim is copied on the ref falling edge and taken straight into a div register,
# about 3 ns later in lock. Every such path is kept within one shortest div period.
set_max_delay -ignore_clock_latency 4400 -from [get_clocks clk_ref] -to [get_clocks clk_div]
set_false_path -hold -from [get_clocks clk_ref] -to [get_clocks clk_div]
