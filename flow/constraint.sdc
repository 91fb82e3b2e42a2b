# ============================================================================
# constraint.sdc   Clocks, port delays and exceptions of tune_ctrl
# ============================================================================
source /opt/signoff/sdc.tcl

set ref_period  46.73
set mclk_period 30.0
set port_share  0.2

# ----------------------------------------------------------------------------
# Clocks
# ----------------------------------------------------------------------------
create_clock -name ref_clk -period $ref_period  [get_ports ref_clk]
create_clock -name mclk    -period $mclk_period [get_ports mclk]
set_clock_uncertainty -setup 0.2  [all_clocks]
set_clock_uncertainty -hold  0.05 [all_clocks]

# ----------------------------------------------------------------------------
# Derates
# ----------------------------------------------------------------------------
set_timing_derate -early 0.95
set_timing_derate -late  1.05

# ----------------------------------------------------------------------------
# Port environment
# ----------------------------------------------------------------------------
set_driving_cell -lib_cell sg13g2_buf_4 -pin X [all_inputs]
set_load 0.01 [all_outputs]

# ----------------------------------------------------------------------------
# Port delays
# ----------------------------------------------------------------------------
set inputs  [all_inputs -no_clocks]
set outputs [all_outputs]
set outside [at_mean_arrival ref_clk]
set_input_delay  {*}$outside -max [expr {$port_share * $ref_period}] $inputs
set_input_delay  {*}$outside -min 0.0 $inputs
set_output_delay {*}$outside -max [expr {$port_share * $ref_period}] $outputs
set_output_delay {*}$outside -min 0.0 $outputs

# ----------------------------------------------------------------------------
# Clock crossings
# ----------------------------------------------------------------------------
# ref_clk and mclk come from independent oscillators. The mclk count crosses
# in Gray code and its flag through two flops, so each crossing is held to
# one mclk period, to keep the Gray bits in order, and has no hold check.
set_max_delay -ignore_clock_latency $mclk_period \
    -from [get_clocks mclk] -to [get_clocks ref_clk]
set_false_path -hold -from [get_clocks mclk] -to [get_clocks ref_clk]

# armed releases the mclk counter's clear with no relation to mclk, so the
# recovery check across is bounded alike and has no removal check.
set_max_delay -ignore_clock_latency $mclk_period \
    -from [get_clocks ref_clk] -to [get_clocks mclk]
set_false_path -hold -from [get_clocks ref_clk] -to [get_clocks mclk]

# ----------------------------------------------------------------------------
# Asynchronous inputs
# ----------------------------------------------------------------------------
# en clears the synchronisers directly and is released through rst_sync and
# mrst_sync, rng is static between restarts, and flo and fhi are sampled by
# two-flop synchronisers. Each keeps a bound of one mclk period and no hold
# check.
set asynchronous [get_ports {en rng flo fhi}]
set_max_delay -ignore_clock_latency $mclk_period -from $asynchronous
set_false_path -hold -from $asynchronous
