// eight clkinv_8 in series, every node carrying the next stage's A pin alone, as a ring's node does;
// the last node drives one more clkinv_8 whose output is open
module inv_chain_8 (a, y, o);
  input a;
  output y;
  output o;
  wire n1, n2, n3, n4, n5, n6, n7;

  sky130_fd_sc_hd__clkinv_8 stage1 (.A(a), .Y(n1));
  sky130_fd_sc_hd__clkinv_8 stage2 (.A(n1), .Y(n2));
  sky130_fd_sc_hd__clkinv_8 stage3 (.A(n2), .Y(n3));
  sky130_fd_sc_hd__clkinv_8 stage4 (.A(n3), .Y(n4));
  sky130_fd_sc_hd__clkinv_8 stage5 (.A(n4), .Y(n5));
  sky130_fd_sc_hd__clkinv_8 stage6 (.A(n5), .Y(n6));
  sky130_fd_sc_hd__clkinv_8 stage7 (.A(n6), .Y(n7));
  sky130_fd_sc_hd__clkinv_8 stage8 (.A(n7), .Y(y));
  sky130_fd_sc_hd__clkinv_8 last (.A(y), .Y(o));
endmodule
