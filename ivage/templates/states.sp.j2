* ivage states {{ cell }} {{ corner }}
.lib {{ models }} {{ process }}
.include {{ netlist }}
.temp {{ temp }}

* supplies
Vvdd vdd 0 {{ vdd }}
Vvss vss 0 0

* inputs, set per vector below
{% for pin in inputs %}
V{{ pin.net }} {{ pin.net }} 0 0
{% endfor %}

Xdut {{ nets | join(" ") }} {{ cell }}

.control
setplot const
let vector = 0
while vector < {{ vectors }}
{% for pin in inputs %}
  let level = {{ vdd }} * (floor(vector / {{ pin.weight }}) - 2 * floor(vector / {{ 2 * pin.weight }}))
  alter v{{ pin.net }} dc = level
{% endfor %}
  op
  echo "ivage: vector=$&vector{% for probe in probes %} {{ probe.key }}=$&v({{ probe.node }}){% endfor %}"

  * drop the operating point so the next vector starts from the const plot again
  destroy $curplot
  setplot const
  let vector = vector + 1
end
.endc
.end
