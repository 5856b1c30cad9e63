* ivage pin capacitance of {{ cell }} at {{ corner.name }}
.lib "{{ models }}" {{ corner.process }}
.include "{{ netlist }}"
.temp {{ corner.temp }}
.option {{ options }}

Vpwr vpwr 0 {{ corner.vdd }}
Vgnd vgnd 0 0
{% for bench in benches %}
Vin{{ loop.index0 }} in{{ loop.index0 }} 0 pwl(0 0 {{ t1 }} 0 {{ t1_end }} {{ corner.vdd }} {{ t2 }} {{ corner.vdd }} {{ t2_end }} 0)
Xdut{{ loop.index0 }} {{ bench.connections | join(" ") }} {{ cell }}
{% for load in bench.loads %}
C{{ loop.index0 }}_{{ bench.index }} {{ load.node }} 0 {{ load.value }}
{% endfor %}
{% endfor %}

.control
tran {{ step }} {{ stop }}
{% for bench in benches %}
meas tran qrise{{ loop.index0 }} integ i(vin{{ loop.index0 }}) from={{ t1 }} to={{ t2 }}
meas tran qfall{{ loop.index0 }} integ i(vin{{ loop.index0 }}) from={{ t2 }} to={{ stop }}
meas tran high{{ loop.index0 }} find v(out{{ loop.index0 }}) at={{ t2 }}
meas tran low{{ loop.index0 }} find v(out{{ loop.index0 }}) at={{ last }}
{% endfor %}
echo "ivage:{% for bench in benches %} qrise{{ loop.index0 }}=$&qrise{{ loop.index0 }} qfall{{ loop.index0 }}=$&qfall{{ loop.index0 }} high{{ loop.index0 }}=$&high{{ loop.index0 }} low{{ loop.index0 }}=$&low{{ loop.index0 }}{% endfor %}"
.endc
.end
