* ivage aging check: {{ cell }} fresh and aged side by side at {{ corner }}
.lib "{{ models }}" {{ process }}
.include "{{ fresh_netlist }}"
.include "{{ aged_netlist }}"
.temp {{ temp }}
.option {{ options }}

Vsupply supply 0 {{ vdd }}

* one fresh and one aged instance per grid point, each with its own input and load
{% for bench in benches %}
Vdrive{{ bench.tag }} drive{{ bench.tag }} 0 pwl(0 0 {{ bench.up_start }} 0 {{ bench.up_end }} {{ vdd }} {{ bench.down_start }} {{ vdd }} {{ bench.down_end }} 0)
Xfresh{{ bench.tag }} {{ bench.fresh_ports | join(" ") }} {{ fresh_cell }}
Xaged{{ bench.tag }} {{ bench.aged_ports | join(" ") }} {{ aged_cell }}
Cfresh{{ bench.tag }} fresh_out{{ bench.tag }} 0 {{ bench.load }}
Caged{{ bench.tag }} aged_out{{ bench.tag }} 0 {{ bench.load }}
{% endfor %}

.control
tran {{ step }} {{ stop }} 0 {{ max_step }}
{% for bench in benches %}
{% for version in ("fresh", "aged") %}
meas tran {{ version }}_fall{{ bench.tag }} trig v(drive{{ bench.tag }}) val={{ vmid }} rise=1 targ v({{ version }}_out{{ bench.tag }}) val={{ vmid }} fall=1
meas tran {{ version }}_rise{{ bench.tag }} trig v(drive{{ bench.tag }}) val={{ vmid }} fall=1 targ v({{ version }}_out{{ bench.tag }}) val={{ vmid }} rise=1
meas tran {{ version }}_low{{ bench.tag }} find v({{ version }}_out{{ bench.tag }}) at={{ bench.down_start }}
meas tran {{ version }}_high{{ bench.tag }} find v({{ version }}_out{{ bench.tag }}) at={{ stop }}
{% endfor %}
echo "ivage: bench={{ bench.tag }}{% for version in ("fresh", "aged") %}{% for quantity in ("fall", "rise", "low", "high") %} {{ version }}_{{ quantity }}=$&{{ version }}_{{ quantity }}{{ bench.tag }}{% endfor %}{% endfor %}"
{% endfor %}
.endc
.end
