* ivage arc {{ arc.name }} of {{ cell }} at {{ corner.name }}
.lib "{{ models }}" {{ corner.process }}
.include "{{ netlist }}"
.temp {{ corner.temp }}
{% if options %}.option {{ options }}{% endif %}

.param vdd={{ corner.vdd }} ramp=10p t1=50p t2=1n cload=1f
Vpwr vpwr 0 {vdd}
Vgnd vgnd 0 0
Vrel rel 0 pwl(0 {{ start }} {t1} {{ start }} {t1+ramp} {{ end }} {t2} {{ end }} {t2+ramp} {{ start }})
Xdut {{ connections | join(" ") }} {{ cell }}
Cload out 0 {cload}
.end
