# ==============================================================================
# wake_sequencer.sdc  timing constraints of wake_sequencer
# ==============================================================================
current_design wake_sequencer

# ---- clock ------------------------------------------------------------------
# The platform reads the period for synthesis from a variable of exactly this name.
set clk_period 500

create_clock -name clk -period $clk_period [get_ports clk]

# ---- ports ---------------------------------------------------------------------
# amp_near, amp_good and rst are asynchronous and each meets a synchroniser first,
# so their input delay only budgets the wire to that stage.
set io_delay [expr {$clk_period * 0.2}]
set_input_delay  $io_delay -clock clk [all_inputs -no_clocks]
set_output_delay $io_delay -clock clk [all_outputs]

# ---- derate --------------------------------------------------------------------
set_timing_derate -early 0.95
set_timing_derate -late  1.05
