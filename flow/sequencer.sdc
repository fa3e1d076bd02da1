# ============================================================================
# sequencer.sdc  400 kHz clock, port budgets and 5% derate
# ============================================================================
current_design sequencer

set clk_period 2500.0
set io_share   0.2

create_clock -name CLK -period $clk_period [get_ports CLK]

# ----------------------------------------------------------------------------
# Ports
# ----------------------------------------------------------------------------
set_input_delay  [expr {$clk_period * $io_share}] -clock CLK [all_inputs -no_clocks]
set_output_delay [expr {$clk_period * $io_share}] -clock CLK [all_outputs]

# ----------------------------------------------------------------------------
# Derate
# ----------------------------------------------------------------------------
set_timing_derate -early 0.95
set_timing_derate -late  1.05
