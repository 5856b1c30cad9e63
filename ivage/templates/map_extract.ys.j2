# patterns
read_json {{ patterns }}
design -stash cellmap

read_verilog -lib models.v
read_json {{ subject }}
hierarchy -top {{ top }}
{% if final %}

# the larger cells are placed, so the split inverters may merge again
opt_merge
extract -map %cellmap
opt_clean -purge
rename -enumerate
write_verilog -noattr {{ result }}.v
{% else %}

# no opt before extract, it would merge the split inverters again
extract -map %cellmap

# fold the inverter pairs that no cell took
opt_expr
opt_clean
{% endif %}
write_json {{ result }}.json
