* ivage path deck: {{ design }} at {{ corner.name }}, the {{ edge }} edge of {{ start }}
.lib "{{ models }}" {{ corner.process }}
{% for netlist in netlists %}
.include "{{ netlist }}"
{% endfor %}
.temp {{ corner.temp }}
* noinit keeps the initial transient solution out of the log
.option {{ options }} noinit

Vpwr vpwr 0 {{ vdd }}
Vgnd vgnd 0 0

* inputs that the case analysis holds, at their rails
{% for node, level in held %}
V{{ node }} {{ node }} 0 {{ level }}
{% endfor %}

* the start pin: a straight ramp from its level before the edge
Vstart {{ start_node }} 0 pwl(0 {{ ramp.start }} {{ ramp.t1 }} {{ ramp.start }} {{ ramp.t2 }} {{ ramp.end }})

* the mapped netlist, each net loaded by the input pins on it
{% for instance in instances %}
X{{ instance.name }} {{ instance.nodes | join(" ") }} {{ instance.cell }}
{% endfor %}

* stated loads
{% for node, load in loads %}
C{{ node }} {{ node }} 0 {{ load }}
{% endfor %}

.control
tran {{ step }} {{ stop }} 0 {{ max_step }}
{% for measure in measures %}
meas tran t{{ loop.index0 }} trig v({{ start_node }}) val={{ vmid }} {{ edge }}=1 targ v({{ measure.node }}) val={{ vmid }} {{ measure.edge }}=1
let s{{ loop.index0 }} = v({{ measure.node }})[length(v({{ measure.node }})) - 1]
{% endfor %}
echo "ivage:{% for measure in measures %} t{{ loop.index0 }}=$&t{{ loop.index0 }} s{{ loop.index0 }}=$&s{{ loop.index0 }}{% endfor %}"
.endc
.end
