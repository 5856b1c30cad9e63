# gold: the design as written
read_verilog {{ design }}
hierarchy -check -top {{ top }}
proc
flatten
rename {{ top }} gold
design -stash gold

# gate: the mapped netlist over the cell models
read_verilog {{ models }}
read_verilog {{ mapped }}
hierarchy -check -top {{ top }}
proc
flatten
rename {{ top }} gate
design -stash gate

design -copy-from gold -as gold gold
design -copy-from gate -as gate gate
miter -equiv -flatten gold gate miter
hierarchy -top miter
sat -verify -prove trigger 0 miter
