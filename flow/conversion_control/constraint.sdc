current_design conversion_control

# CLOCK
create_clock -name clk -period 50.0 -waveform {0.0 25.0} [get_ports clk]

if {[info exists ::clock_tree_built] && $::clock_tree_built} {
    set_propagated_clock [get_clocks clk]
}

# DERATE
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# QUANTIZER INPUTS
# Sampling ends at the falling edge (25 ns) and RDY, with Q, follows within 15 ns, so they
# arrive by 40 ns. They hold until the next rising edge and change no earlier than the falling
# edge, which gives the 25 ns minimum.
set quantizer [get_ports {q[*] rdy}]
set_input_delay -clock clk -max 40.0 $quantizer
set_input_delay -clock clk -min 25.0 $quantizer

# The quantizer's output stages are hand-drawn and have no Liberty view, so the weakest buffer
# stands in for them and for the reset driver.
set_driving_cell -lib_cell sg13g2_buf_1 -pin X [get_ports {q[*] rdy rst_n}]

# RESET
# rst_n clears the two-flop synchroniser at once and its release passes through both flops,
# which absorb a release near the edge, so no timed path starts at the port.
set_false_path -from [get_ports rst_n]

# EVENT OUTPUT
# evt is combinational from q and rdy and is taken by the clock generator at the next rising
# edge, about 2 ns for its setup and wire. Its latch closes before CLKL, the logic's clock,
# rises, so a change right after the edge is late enough.
set_output_delay -clock clk -max 2.0 [get_ports evt]
set_output_delay -clock clk -min 0.0 [get_ports evt]

# DAC OUTPUTS
# The DAC's drivers take these registers during PHI1, which starts 0.5 ns after the edge. They
# must be valid within 1.5 ns of the edge that launched them, 48.5 ns before the next one. The
# budget counts from the clk pin, not from the registers, since PHI1 follows the same CLK edge.
set dac [get_ports {d[*] cng ud delta[*] search}]
set_output_delay -clock clk -max 48.5 $dac
set_output_delay -clock clk -min 0.0 $dac

# LOADS
# A driver gate or the event latch and its wire, taken as 10 fF.
set_load 0.010 [all_outputs]
