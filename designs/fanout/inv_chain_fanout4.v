// four clkinv_8 in series; every stage's output drives the next stage and three more clkinv_8,
// and the last stage's output four
module inv_chain_fanout4 (a, y, o);
  input a;
  output y;
  output [12:0] o;
  wire n1, n2, n3;

  sky130_fd_sc_hd__clkinv_8 stage1 (.A(a), .Y(n1));
  sky130_fd_sc_hd__clkinv_8 stage2 (.A(n1), .Y(n2));
  sky130_fd_sc_hd__clkinv_8 stage3 (.A(n2), .Y(n3));
  sky130_fd_sc_hd__clkinv_8 stage4 (.A(n3), .Y(y));

  sky130_fd_sc_hd__clkinv_8 fan0 (.A(n1), .Y(o[0]));
  sky130_fd_sc_hd__clkinv_8 fan1 (.A(n1), .Y(o[1]));
  sky130_fd_sc_hd__clkinv_8 fan2 (.A(n1), .Y(o[2]));
  sky130_fd_sc_hd__clkinv_8 fan3 (.A(n2), .Y(o[3]));
  sky130_fd_sc_hd__clkinv_8 fan4 (.A(n2), .Y(o[4]));
  sky130_fd_sc_hd__clkinv_8 fan5 (.A(n2), .Y(o[5]));
  sky130_fd_sc_hd__clkinv_8 fan6 (.A(n3), .Y(o[6]));
  sky130_fd_sc_hd__clkinv_8 fan7 (.A(n3), .Y(o[7]));
  sky130_fd_sc_hd__clkinv_8 fan8 (.A(n3), .Y(o[8]));
  sky130_fd_sc_hd__clkinv_8 fan9 (.A(y), .Y(o[9]));
  sky130_fd_sc_hd__clkinv_8 fan10 (.A(y), .Y(o[10]));
  sky130_fd_sc_hd__clkinv_8 fan11 (.A(y), .Y(o[11]));
  sky130_fd_sc_hd__clkinv_8 fan12 (.A(y), .Y(o[12]));
endmodule
