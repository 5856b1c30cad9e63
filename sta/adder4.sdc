# Constraints of the timed adder paths (make path), in the library's units (ns and pF).
# The late path runs from cin through the carry chain to sum[3], the early (hold) path from cin to sum[0].
# Each bit holds one of a and b high and the other low, so every stage passes its carry on, and the
# bits alternate, so the chain takes both carry arcs of fa_1 that a carry can pass through.
set_case_analysis 1 [get_ports {a[0]}]
set_case_analysis 0 [get_ports {b[0]}]
set_case_analysis 0 [get_ports {a[1]}]
set_case_analysis 1 [get_ports {b[1]}]
set_case_analysis 1 [get_ports {a[2]}]
set_case_analysis 0 [get_ports {b[2]}]
set_case_analysis 0 [get_ports {a[3]}]
set_case_analysis 1 [get_ports {b[3]}]
set_input_transition 0.1 [get_ports cin]
set_load 0.005 [get_ports {sum[3]}]
set_load 0.005 [get_ports {sum[0]}]
