# ==============================================================================
# constraint.sdc  timing constraints of the calibration logic
# ==============================================================================

# ------------------------------------------------------------------------------
# Clock
# ------------------------------------------------------------------------------

set period 5000.0

create_clock -name clk -period $period [get_ports clk]
set_clock_uncertainty 0.2 [get_clocks clk]

# ------------------------------------------------------------------------------
# Drive and load
# ------------------------------------------------------------------------------

set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 -pin X [all_inputs]

# An output drives at most two kit buffer inputs (buf_1, buf_2 on strobe) and 20 fF of wire in design/limiter.spice.
set_load 0.025 [all_outputs]

# ------------------------------------------------------------------------------
# Comparator input
# ------------------------------------------------------------------------------

# comp settles within half a period of the edge that raises strobe, which covers the latch and its SR stage.
set_input_delay -clock clk -max [expr {0.5 * $period}] [get_ports comp]
# comp moves only after strobe rises on the same edge, taken here as the edge itself.
set_input_delay -clock clk -min 0.0 [get_ports comp]

# ------------------------------------------------------------------------------
# Carrier detector input and step select
# ------------------------------------------------------------------------------

# cd moves whenever the detector's integration crosses its threshold, so it is asynchronous to clk.
# It only sets or clears a threshold bit, whose flop drives nothing but the DAC and its own hold path,
# so a sample taken during a crossing resolves within nanoseconds to either level. The input delay
# marks cd as constrained and the path is not timed.
set_input_delay -clock clk 0.0 [get_ports cd]
set_false_path -from [get_ports cd]
# cd_step is strapped at the pins and never moves while en is high.
set_input_delay -clock clk 0.0 [get_ports {cd_step[*]}]
set_false_path -from [get_ports {cd_step[*]}]

# ------------------------------------------------------------------------------
# Enable
# ------------------------------------------------------------------------------

# en is asynchronous and the two-flop synchroniser absorbs a release inside the recovery window.
# Its input delay only marks it as constrained, because the bound below replaces the clock relation.
set_input_delay -clock clk 0.0 [get_ports en]
# The bound of a tenth of the period keeps both flops released in the same cycle.
set_max_delay -ignore_clock_latency [expr {0.1 * $period}] -from [get_ports en]
# A release inside the removal window is absorbed as one inside the recovery window, so removal is not timed.
set_false_path -hold -from [get_ports en]

# ------------------------------------------------------------------------------
# Outputs to the analog core
# ------------------------------------------------------------------------------

# The buffers, DAC switches and input gates must see a new code within a tenth of the period.
set_output_delay -clock clk -max [expr {0.1 * $period}] [get_ports {trim[*] thr[*] cal half cdfast strobe}]
# The analog loads have no hold requirement, so an output may change right after the edge.
set_output_delay -clock clk -min 0.0 [get_ports {trim[*] thr[*] cal half cdfast strobe}]
# ready is read back by the receiver logic on the same clock, given the same budget as the trim.
set_output_delay -clock clk -max [expr {0.1 * $period}] [get_ports ready]
# The receiver logic samples ready a full cycle after it changes, so it holds from the edge.
set_output_delay -clock clk -min 0.0 [get_ports ready]
