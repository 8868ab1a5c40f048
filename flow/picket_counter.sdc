# ---------------------------------------------------------------------------
# picket_counter.sdc   clocks, ports and exceptions of the period counter
# ---------------------------------------------------------------------------

current_design picket_counter

# ---------------------------------------------------------------------------
# Clocks
# ---------------------------------------------------------------------------
# clk is the 10 MHz bench clock. fout_r, the reference ring, reaches at most
# 8.55 MHz (schematic ring, the drawn ring being slower); fout_t, the
# temperature ring, at most 1.2 times that at 85 C. Both rings are
# constrained above their fastest rate.

create_clock -name clk    -period 100 [get_ports clk]
create_clock -name fout_r -period 100 [get_ports fout_r]
create_clock -name fout_t -period 80  [get_ports fout_t]

set_clock_uncertainty -setup 0.25 [all_clocks]
set_clock_uncertainty -hold  0.10 [all_clocks]
set_clock_transition 0.15 [all_clocks]

# The three domains share no phase: two-flop synchronisers carry request,
# window, closed and gate across them.
set_clock_groups -asynchronous \
    -group [get_clocks clk] \
    -group [get_clocks fout_r] \
    -group [get_clocks fout_t]

# ---------------------------------------------------------------------------
# Derates
# ---------------------------------------------------------------------------
# 5 % on cells and nets, early and late, at every corner.

set_timing_derate -early 0.95
set_timing_derate -late  1.05

# ---------------------------------------------------------------------------
# Ports
# ---------------------------------------------------------------------------

set data_inputs [get_ports {en trim[*]}]
set data_outputs [get_ports {code[*] done}]

# A buf_2 drives every input, the clocks too; each output sees 10 fF.
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 -pin X [all_inputs]
set_load 0.01 [all_outputs]

# Ports live on clk: 20 ns of its 100 ns period outside the block, at most.
set_input_delay  -clock clk -max 20 $data_inputs
set_input_delay  -clock clk -min 0  $data_inputs
set_output_delay -clock clk -max 20 $data_outputs
set_output_delay -clock clk -min 0  $data_outputs

# en clears every flop asynchronously; each domain releases it through its
# own two-flop synchroniser, so no path from the port is timed.
set_false_path -from [get_ports en]

# trim is static: set before a conversion, held through it.
set_false_path -from [get_ports {trim[*]}]
