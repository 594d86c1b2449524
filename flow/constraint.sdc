# ----------------------------------------------------------------------------
# constraint.sdc    timing constraints of the encoder
# ----------------------------------------------------------------------------

current_design tdc_encoder

# ----------------------------------------------------------------------------
# Clock
# ----------------------------------------------------------------------------

# 250 MS/s. The timing script sets ENCODER_PERIOD_NS for the 500 MS/s check.
if {[info exists ::env(ENCODER_PERIOD_NS)]} {
    set clk_period $::env(ENCODER_PERIOD_NS)
} else {
    set clk_period 4.0
}

create_clock -name clk -period $clk_period [get_ports clk]

# 5 % on-chip variation on cells and wires
set_timing_derate -early 0.95
set_timing_derate -late  1.05

# ----------------------------------------------------------------------------
# Ports
# ----------------------------------------------------------------------------

set_driving_cell -lib_cell sg13g2_buf_4 -pin X [all_inputs]
set_load 0.010 [all_outputs]

# Thermometer code from the samplers' latches, taken on the falling edge of
# clk. The latches settle at most 1.5 ns after the rising edge (STOP up to
# 0.53 ns after START, STOP path up to 0.5 ns, latch decision up to 0.45 ns)
# and change no earlier than 1.5 ns before it (STOP 1.7 ns ahead of START,
# shortest STOP path 0.2 ns). Both are given against the rising edge, so
# setup is checked at the falling edge half a period later and hold at the
# falling edge half a period earlier.
set_input_delay -clock clk -max  1.5 [get_ports {therm[*]}]
set_input_delay -clock clk -min -1.5 [get_ports {therm[*]}]

# The next stage's registers take code on the rising edge of clk.
set_output_delay -clock clk -max 1.0 [get_ports {code[*]}]
set_output_delay -clock clk -min 0.0 [get_ports {code[*]}]

# The reset is asserted asynchronously but must be released from a register
# on the rising edge of clk. Release then gets the budget of code, so
# recovery and removal are checked at every register.
set_input_delay -clock clk -max 1.0 [get_ports rst_n]
set_input_delay -clock clk -min 0.0 [get_ports rst_n]
