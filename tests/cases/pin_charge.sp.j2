* nor3_4 pin C, A and B low: the charge that the pin draws from the start of its ramp until the ramp
* has covered 70% of the swing (70% of the supply rising, 30% falling), for each edge, at tight options
* (a second deck to the product's capacitance deck)
.lib "{{ models }}" tt
.include "{{ netlist }}"
.temp 25
.option method=gear reltol=1e-6 noinit

Vpwr vpwr 0 1.8
Vgnd vgnd 0 0
Vup up 0 pwl(0 0 {{ start }} 0 {{ end }} 1.8)
Vdown down 0 pwl(0 1.8 {{ start }} 1.8 {{ end }} 0)
Xup vgnd vgnd up vgnd vgnd vpwr vpwr yup sky130_fd_sc_hd__nor3_4
Xdown vgnd vgnd down vgnd vgnd vpwr vpwr ydown sky130_fd_sc_hd__nor3_4
Cup yup 0 {{ load }}
Cdown ydown 0 {{ load }}

.control
tran 0.1p {{ stop }} 0 1p
meas tran qup integ i(vup) from={{ start }} to={{ far }}
meas tran qdown integ i(vdown) from={{ start }} to={{ far }}
echo "ivage: up=$&qup down=$&qdown"
.endc
.end
