* nor3_4 A to Y cell_rise after A has been held high for 64 us, B and C low
.lib "{{ models }}" tt
.include "{{ netlist }}"
.temp 25
.option method=gear reltol=1e-6 trtol=1 noinit

Vpwr vpwr 0 1.8
Vgnd vgnd 0 0
* A rises from its DC state at 0 V, then holds high until its falling edge at 64 us
Va a 0 pwl(0 0 1n 0 {{ 1e-9 + ramp }} 1.8 {{ fall }} 1.8 {{ fall + ramp }} 0)
Xdut a vgnd vgnd vgnd vgnd vpwr vpwr y sky130_fd_sc_hd__nor3_4
Cload y 0 {{ load }}

.control
tran 1p {{ stop }} 0 {{ max_step }}
meas tran rise trig v(a) val=0.9 fall=1 targ v(y) val=0.9 rise=1
meas tran high find v(y) at={{ stop }}
echo "ivage: rise=$&rise high=$&high"
.endc
.end
