# cell models down to full adders and and-inverter gates
read_verilog models.v
hierarchy -check
proc
opt
techmap
opt -full
extract_fa -fa
aigmap
opt -full
write_json models.json
design -reset

# design down to the same gates
read_verilog design.v
synth -auto-top -flatten -run coarse
techmap
opt -full
extract_fa -fa
aigmap
opt -full
hierarchy -auto-top
write_json subject.json
