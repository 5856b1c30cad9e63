* ivage single devices, w = {{ width }} um, at {{ corner.name }}
.lib "{{ models }}" {{ corner.process }}
.temp {{ corner.temp }}

Vgp gp 0 -{{ corner.vdd }}
Vgn gn 0 {{ corner.vdd }}
{% for case in cases %}
Vdp{{ loop.index0 }} dp{{ loop.index0 }} 0 -{{ linear_vds }}
Xp{{ loop.index0 }} dp{{ loop.index0 }} gp 0 0 sky130_fd_pr__pfet_01v8_hvt w={{ width }} l=0.15 {{ case }}
Vdn{{ loop.index0 }} dn{{ loop.index0 }} 0 {{ linear_vds }}
Xn{{ loop.index0 }} dn{{ loop.index0 }} gn 0 0 sky130_fd_pr__nfet_01v8 w={{ width }} l=0.15 {{ case }}
{% endfor %}

.control
op
{% for case in cases %}
echo "ivage: case={{ loop.index0 }} pmos_linear_a=$&@vdp{{ loop.index0 }}[i] nmos_linear_a=$&@vdn{{ loop.index0 }}[i]"
alter vdp{{ loop.index0 }} dc = -{{ corner.vdd }}
alter vdn{{ loop.index0 }} dc = {{ corner.vdd }}
{% endfor %}
op
{% for case in cases %}
echo "ivage: case={{ loop.index0 }} pmos_saturation_a=$&@vdp{{ loop.index0 }}[i] nmos_saturation_a=$&@vdn{{ loop.index0 }}[i]"
{% endfor %}
.endc
.end
