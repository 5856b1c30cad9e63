# Loads of inv_into_4 (make path), in pF: 10 fF on every fanout output, none on the fanout net y
set_load 0.01 [get_ports {o[0]}]
set_load 0.01 [get_ports {o[1]}]
set_load 0.01 [get_ports {o[2]}]
set_load 0.01 [get_ports {o[3]}]
