* ivage ring of {{ stages | length }} {{ cell }} at {{ operating_point }}
.lib "{{ models }}" {{ process }}
.include "{{ netlist }}"
.temp {{ temp }}
.option {{ options }}

Vpwr vpwr 0 {{ vdd }}
Vgnd vgnd 0 0

* stage k drives ring node k and is loaded by stage k+1 alone; the first stage closes the ring
{% for stage in stages %}
X{{ stage.index }} {{ stage.nodes | join(" ") }} {{ cell }}
{% endfor %}

* start: odd nodes high and even nodes low, so only the first stage is out of balance
.ic{% for node, level in start %} v({{ node }})={{ level }}{% endfor %}


.control
save {{ probe }}
tran {{ step }} {{ stop }} 0 {{ max_step }}
meas tran first when v({{ probe }})={{ vmid }} rise={{ first }}
meas tran last when v({{ probe }})={{ vmid }} rise={{ last }}
meas tran rise_start when v({{ probe }})={{ slew_low }} rise={{ first }}
meas tran rise_end when v({{ probe }})={{ slew_high }} rise={{ first }}
meas tran fall_start when v({{ probe }})={{ slew_high }} fall={{ first }}
meas tran fall_end when v({{ probe }})={{ slew_low }} fall={{ first }}
let period = (last - first) / {{ last - first }}
let rise_time = rise_end - rise_start
let fall_time = fall_end - fall_start
echo "ivage: first=$&first last=$&last period=$&period rise_time=$&rise_time fall_time=$&fall_time"
.endc
.end
