# Constraints of nor_into_8 (make path): every input but a and the fanout's C pins held low, no load
set_case_analysis 0 [get_ports b]
set_case_analysis 0 [get_ports c]
