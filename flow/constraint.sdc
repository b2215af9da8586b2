# ============================================================================
# constraint.sdc   timing constraints of the sequencer
# ============================================================================

set period     50.0
set clock_port [get_ports CLK]
set async      [get_ports {PD RST GOOD}]
set outputs    [get_ports {EN FAST READY}]

# ----------------------------------------------------------------------------
# Clock
# ----------------------------------------------------------------------------
# The flops load on the fall of the gated clock, which is the CLK fall.
create_clock -name clk -period $period $clock_port
set_clock_uncertainty -setup 0.20 [get_clocks clk]
set_clock_uncertainty -hold  0.05 [get_clocks clk]

# ----------------------------------------------------------------------------
# Environment
# ----------------------------------------------------------------------------
# CLK and PD arrive through 200 Ohm with 2 ns edges, RST and GOOD from
# inverters of the analog core.
set_input_transition 2.0 [get_ports {CLK PD}]
set_input_transition 0.5 [get_ports {RST GOOD}]
set_load             0.010 $outputs

set_timing_derate -early 0.95
set_timing_derate -late  1.05

# ----------------------------------------------------------------------------
# Asynchronous inputs
# ----------------------------------------------------------------------------
# PD and RST are the asynchronous reset, and PD also stops the clock. GOOD
# clears one flop and opens the clock gate. Their release is synchronised
# inside, so they keep a bound of a fifth of the period (to the outputs too)
# but no hold check.
set_max_delay 10.0 -ignore_clock_latency -from $async
set_false_path -hold -from $async

# ----------------------------------------------------------------------------
# Outputs
# ----------------------------------------------------------------------------
set_output_delay -max 2.0 -clock clk $outputs
set_output_delay -min 0.0 -clock clk $outputs
