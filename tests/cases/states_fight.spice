* Inverter whose output fights an always-on NMOS when A is low
.subckt states_fight A VGND VNB VPB VPWR Y
X0 Y A VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15
X1 Y A VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
X2 Y VPWR VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
.ends
