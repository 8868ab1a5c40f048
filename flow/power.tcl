# ---------------------------------------------------------------------------
# power.tcl   logic power of the routed counter at the typical corner
# ---------------------------------------------------------------------------
# The flow reports power at its slow and fast corners only, with default
# activity. This OpenROAD run reads the final layout and its extracted
# parasitics with the typical Liberty, tt_025C_1v80, and sets the activity
# of one conversion: clk at 10 MHz, both rings at about 4 MHz, and every
# data net at 0.1 transitions per clk period (1e6 per second).

set lib $::env(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__tt_025C_1v80.lib
set results $::env(RESULTS_DIR)
set filename $::env(REPORTS_DIR)/6_power_tt.rpt

read_liberty $lib
read_db $results/6_final.odb
read_spef $results/6_final.spef

# Clocks at their rates in use, not the rates the SDC guards against.
create_clock -name clk    -period 100 [get_ports clk]
create_clock -name fout_r -period 250 [get_ports fout_r]
create_clock -name fout_t -period 250 [get_ports fout_t]
set_propagated_clock [all_clocks]
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 -pin X [all_inputs]
set_load 0.01 [all_outputs]

set_power_activity -global -activity 0.1 -clock clk

set out [open $filename w]
puts $out "Liberty: [file tail $lib]"
puts $out "Activity: clk 100 ns, fout_r 250 ns, fout_t 250 ns; data nets 0.1 per clk period"
close $out
report_power -digits 6 >> $filename
