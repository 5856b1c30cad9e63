* ivage arc {{ arc.name }} of {{ cell }} at {{ corner.name }}
.lib "{{ models }}" {{ corner.process }}
.include "{{ netlist }}"
.temp {{ corner.temp }}
* noinit keeps the initial transient solution of every edge out of the session's log
.option {% if options %}{{ options }} {% endif %}noinit

Vpwr vpwr 0 {{ corner.vdd }}
Vgnd vgnd 0 0
Vrel rel 0 pwl(0 0 50p 0 60p {{ corner.vdd }})
Xdut {{ connections | join(" ") }} {{ cell }}
Cload out 0 1f
.end
