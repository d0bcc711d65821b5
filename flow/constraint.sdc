# wta8_ctrl timing constraints

source /opt/signoff/sdc.tcl

set clk_period 1000

# Clocks
create_clock -name clk -period $clk_period [get_ports clk]

# decided rises once a frame, no sooner than pre falls, the core's switches let go (0.68 ns at fast) and
# the first win bit passes its buffer and the strobe (0.16 + 4.02 ns at fast). We put that edge 4 ns after
# clk rises, which is the worst case for the recovery of the clear that pre holds on won[]. Paths from
# decided to the falling clk edge (the frame copy, and index and valid at the chip) are timed at this
# alignment only. A later decision moves them toward that edge, which the frame copy is built to tolerate
# and the decision-time row bounds. decided falls after win in the next precharge, at least 4 ns after clk.
create_clock -name decided -period $clk_period -waveform {4 504} [get_ports decided]

# Derates
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# Decision copy clear
# pre clears won[] through their reset pins. Its release is timed for recovery and removal against
# decided, and the clear arcs carry the precharge on to index and valid. OpenSTA leaves clear arcs out
# unless told.
set ::sta_recovery_removal_checks_enabled 1
set ::sta_preset_clear_arcs_enabled 1

# Drivers
# The core's win stage (pfet 2 um, nfet 1 um) is close to an inv_2 and its decided stage to an inv_1.
set_driving_cell -lib_cell sky130_fd_sc_hd__inv_2 -pin Y [get_ports {win[*]}]
set_driving_cell -lib_cell sky130_fd_sc_hd__inv_1 -pin Y [get_ports decided]
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_4 -pin X [get_ports {clk rst_n}]

# Loads
# pre drives the core through an inv_1 (2.4 fF at fast) and then an inv_4. The other outputs go to a few
# gates of the chip.
set_load 0.005 [get_ports pre]
set_load 0.010 [get_ports {index[*] valid result_index[*] result_valid none multi}]

set at_clk [at_mean_arrival clk]
set at_decided [at_mean_arrival decided]

# Win bits
# decided follows the first win bit by 4.02 ns at fast and 5.50 ns at slow (t_decided_ns of the logic
# block bench, on the schematic). We allow 3 ns, which leaves 1 ns for the drawn core's wiring.
set_input_delay {*}$at_decided -max -3.0 [get_ports {win[*]}]
# A winner's bit holds until the next precharge. A second winner can rise at any time after the strobe, so
# hold only asks that a bit rising with decided itself is not caught.
set_input_delay {*}$at_decided -min 0.0 [get_ports {win[*]}]
# win is measured against the same strobe edge that captures it, so setup moves back onto that edge and
# hold stays on it.
set_multicycle_path 0 -setup -from [get_ports {win[*]}] -to [get_clocks decided]
set_multicycle_path -1 -hold -from [get_ports {win[*]}] -to [get_clocks decided]

# Reset
# The chip releases rst_n from a synchronizer on the falling clk edge, within 200 ns, while pre holds the
# core in precharge. The assertion has no check because it is asynchronous.
set_input_delay {*}$at_clk -clock_fall -max 200.0 [get_ports rst_n]
set_input_delay {*}$at_clk -clock_fall -min 0.2 [get_ports rst_n]

# Precharge
# The inv_1 and inv_4 take 0.41 ns at slow and 0.13 ns at fast into 20 fF of the core's pre line.
set_output_delay {*}$at_clk -max 0.5 [get_ports pre]
set_output_delay {*}$at_clk -min 0.1 [get_ports pre]
# The core has 5 ns from clk to the release of its switches, which follow pre by 1.53 ns at slow, so pre
# must reach the core within 3.4 ns of clk.
set_max_delay 3.4 -from [get_ports clk] -to [get_ports pre]

# Results
# The chip reads index and valid at the falling clk edge that ends the window, like the frame copy. The
# same edge clears won[] through pre, so their hold check is a real race.
set_output_delay {*}$at_clk -clock_fall -max 2.0 [get_ports {index[*] valid}]
set_output_delay {*}$at_clk -clock_fall -min 0.0 [get_ports {index[*] valid}]
# The frame results change at the falling edge and hold for a cycle, so the chip reads them at the rising edge.
set_output_delay {*}$at_clk -max 2.0 [get_ports {result_index[*] result_valid none multi}]
set_output_delay {*}$at_clk -min 0.0 [get_ports {result_index[*] result_valid none multi}]
