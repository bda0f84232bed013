current_design zoom_controller

# clocks, phase locked
set slot 62.5
create_clock -name clk16 -period $slot [get_ports clk16]
create_clock -name clk2 -period [expr {8 * $slot}] [get_ports clk2]
set_clock_uncertainty -setup 0.2 [all_clocks]
set_clock_uncertainty -hold 0.05 [all_clocks]

# 5% derate, early and late
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# ports
set_input_transition 0.2 [all_inputs]
set_load 0.01 [all_outputs]

# The SAR comparator and the quantiser fire on the falling clk16 edge (cmp_clk, q_clk) and are
# given 15 ns to decide, half of the evaluation window that the converter deck allows them.
set_input_delay -clock clk16 -clock_fall -max 15 [get_ports {cmp qbit}]
set_input_delay -clock clk16 -clock_fall -min 1 [get_ports {cmp qbit}]

# m and the reset release come from registers of the host on clk16
set_input_delay -clock clk16 -max 5 [get_ports {m[*] rst_n}]
set_input_delay -clock clk16 -min 0.5 [get_ports {m[*] rst_n}]

# Every output must settle within 20 ns of the edge that launches it, before the arrays or the
# comparators use it mid-slot. Both clk16 edges capture, because integ_req is launched on the falling
# edge and track_req on both.
set outputs [get_ports {track_req integ_req int_rst trial[*] therm[*] level[*] bitstream k[*] valid ovr}]
set_output_delay -clock clk16 -max [expr {$slot / 2 - 20}] $outputs
set_output_delay -clock clk16 -clock_fall -add_delay -max [expr {$slot / 2 - 20}] $outputs
set_output_delay -clock clk16 -min 0 $outputs
set_output_delay -clock clk16 -clock_fall -add_delay -min 0 $outputs
