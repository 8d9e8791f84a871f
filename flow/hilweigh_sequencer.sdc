# =============================================================================
# hilweigh_sequencer.sdc -- timing constraints of the conversion sequencer
# =============================================================================

set period          35.714
set clock_to_valid  5.0
set valid_to_dac    2.5
set port_budget     [expr {0.2 * $period}]

# -----------------------------------------------------------------------------
# Clocks
# -----------------------------------------------------------------------------

create_clock -name clk -period $period [get_ports clk]

# valid is the comparator's and rises 5 ns after the rising edge of clk, the
# whole clock-to-valid budget at ss_cold. A late valid leaves the decision the
# least time to reach the accumulator on the falling edge and holds data the
# shortest time after valid, while the pointer keeps more than half a cycle of
# setup at any delay. Only the rising edge of valid clocks the sequencer.
create_clock -name valid -period $period -waveform [list $clock_to_valid [expr {$period / 2}]] [get_ports valid]

if {[info exists ::clock_tree_built] && $::clock_tree_built} {
    set_propagated_clock [all_clocks]
}

# -----------------------------------------------------------------------------
# Derates
# -----------------------------------------------------------------------------

set_timing_derate -early 0.95
set_timing_derate -late  1.05

# -----------------------------------------------------------------------------
# Drivers and loads
# -----------------------------------------------------------------------------

# The core drives clk through a clkbuf_2, valid through a clkbuf_4 and data
# through a buf_2, and every sequencer output into a buf_1 or buf_2.
set trim_pins [get_ports {weight_* offset*}]
set dac_pins  [get_ports {dp* dn*}]

set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2     -pin X [all_inputs]
set_driving_cell -lib_cell sky130_fd_sc_hd__clkbuf_2  -pin X [get_ports clk]
set_driving_cell -lib_cell sky130_fd_sc_hd__clkbuf_4  -pin X [get_ports valid]
set_load 0.005 [all_outputs]

# -----------------------------------------------------------------------------
# Inputs
# -----------------------------------------------------------------------------

# The output pair settles ahead of valid, by no less than zero as the
# comparator's own row holds it, and resets on the falling edge of clk.
set_input_delay -clock valid -max $period                                [get_ports data]
set_input_delay -clock valid -min [expr {$period / 2 - $clock_to_valid}] [get_ports data]

# Reset is released just after a rising edge.
set_input_delay -clock clk -max $port_budget [get_ports rst_n]
set_input_delay -clock clk -min 0            [get_ports rst_n]

# The trim words are static while the macro converts, so they are timed as if
# they changed on the clock edge itself.
set_input_delay -clock clk 0 $trim_pins

# -----------------------------------------------------------------------------
# Outputs
# -----------------------------------------------------------------------------

# dp and dn must reach the DAC drivers within valid_to_dac of valid.
set_output_delay -clock valid -max [expr {$period - $valid_to_dac}] $dac_pins
set_output_delay -clock valid -min 0                                $dac_pins

set control_pins [get_ports {track compare_enable dout* decisions* done}]
set_output_delay -clock clk -max $port_budget $control_pins
set_output_delay -clock clk -min 0            $control_pins

# -----------------------------------------------------------------------------
# Exceptions
# -----------------------------------------------------------------------------

# Tracking and reset return dp and dn to zero through the decision registers'
# asynchronous clear. The bottom plates then have until the sampling instant,
# two cycles later, so that path is given a second period of valid.
set_multicycle_path 2 -setup -from [get_clocks clk] -to $dac_pins
set_multicycle_path 1 -hold  -from [get_clocks clk] -to $dac_pins

# The comparator's clock stays gated from reset until the conversion's first
# comparison, so valid rises two cycles after release at the earliest.
set_multicycle_path 2 -setup -from [get_ports rst_n] -to [get_clocks valid]
set_multicycle_path 1 -hold  -from [get_ports rst_n] -to [get_clocks valid]
