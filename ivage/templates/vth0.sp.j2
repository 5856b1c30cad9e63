* ivage vth0 {{ model }} w={{ width }} l={{ length }} at {{ process }} {{ temp }} C
.lib {{ models }} {{ process }}
.temp {{ temp }}

* source and bulk at ground, drain below them by |Vds|
Vsource source 0 0
Vdrain drain 0 -{{ drain }}
Vgate gate 0 0
Xunit drain gate source source {{ model }} w={{ width }} l={{ length }}

.control
dc vgate 0 -{{ sweep }} -{{ step }}
let drain_current = abs(i(vdrain))
meas dc vgate find v(gate) when drain_current={{ current }} cross=1
echo "ivage: vgate=$&vgate"
.endc
.end
