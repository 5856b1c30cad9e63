* ivage pin capacitance of {{ cell }} at {{ corner.name }}
.lib "{{ models }}" {{ corner.process }}
.include "{{ netlist }}"
.temp {{ corner.temp }}
.option {{ options }}

Vpwr vpwr 0 {{ corner.vdd }}
Vgnd vgnd 0 0

* one instance per arc and input edge, each from its own DC state; the pin's charge is counted from the
* start of its ramp until the ramp has covered the stated share of the swing
{% for bench in benches %}
{% for edge in bench.edges %}
Vin{{ edge.name }} in{{ edge.name }} 0 pwl(0 {{ edge.start }} {{ t1 }} {{ edge.start }} {{ t1_end }} {{ edge.end }})
Xdut{{ edge.name }} {{ edge.connections | join(" ") }} {{ cell }}
{% for load in edge.loads %}
C{{ loop.index0 }}_{{ edge.name }} {{ load.node }} 0 {{ load.value }}
{% endfor %}
{% endfor %}
{% endfor %}

.control
tran {{ step }} {{ stop }}
{% for bench in benches %}
{% for edge in bench.edges %}
meas tran q{{ edge.name }} integ i(vin{{ edge.name }}) from={{ t1 }} to={{ edge.threshold }}
meas tran out{{ edge.name }} find v(out{{ edge.name }}) at={{ last }}
{% endfor %}
{% endfor %}
echo "ivage:{% for bench in benches %} qrise{{ bench.index }}=$&qrise{{ bench.index }} qfall{{ bench.index }}=$&qfall{{ bench.index }} high{{ bench.index }}=$&outrise{{ bench.index }} low{{ bench.index }}=$&outfall{{ bench.index }}{% endfor %}"
.endc
.end
