* ivage draw {{ arc }} of {{ cell }} at {{ corner }}
.lib "{{ models }}" {{ process }}
.include "{{ netlist }}"
.temp {{ temp }}
.option {{ options }}

Vpwr vpwr 0 {{ vdd }}
Vgnd vgnd 0 0

* two instances per point, one for each output edge, each with its own ramp and load
{% for item in instances %}
Vin_{{ item.tag }} in_{{ item.tag }} 0 pwl(0 {{ item.start }} {{ ramp_start }} {{ item.start }} {{ item.ramp_end }} {{ item.end }})
X{{ item.tag }} {{ item.nodes | join(" ") }} {{ cell }}
Cload_{{ item.tag }} out_{{ item.tag }} 0 {{ item.load }}
{% endfor %}

.control
save{% for item in instances %} in_{{ item.tag }} out_{{ item.tag }}{% endfor %}

tran {{ step }} {{ stop }} 0 {{ max_step }}
{% for item in instances %}
meas tran delay_{{ item.tag }} trig v(in_{{ item.tag }}) val={{ item.input_threshold }} {{ item.input }}=1 targ v(out_{{ item.tag }}) val={{ item.output_threshold }} {{ item.output }}=1
meas tran transition_{{ item.tag }} trig v(out_{{ item.tag }}) val={{ item.slew_from }} {{ item.output }}=1 targ v(out_{{ item.tag }}) val={{ item.slew_to }} {{ item.output }}=1
let final_{{ item.tag }} = v(out_{{ item.tag }})[length(v(out_{{ item.tag }})) - 1]
{% endfor %}
{% for index in range(count) %}
echo "ivage: point={{ index }}{% for output in ("rise", "fall") %} {{ output }}_delay=$&delay_{{ output }}{{ index }} {{ output }}_transition=$&transition_{{ output }}{{ index }} {{ output }}_final=$&final_{{ output }}{{ index }}{% endfor %}"
{% endfor %}
.endc
.end
