# constraints of the two-bit chain of the path tests: bit 0 passes its carry with a high, bit 1 with b high
set_case_analysis 1 [get_ports {a[0]}]
set_case_analysis 0 [get_ports {b[0]}]
set_case_analysis 0 [get_ports {a[1]}]
set_case_analysis 1 [get_ports b[1]]
set_input_transition 0.1 [get_ports cin]
set_load 0.005 [get_ports {sum[1]}]
