// two clkinv_8 in series, the second driving the A pins of eight clkinv_8
module inv_inv_into_8 (a, y, o);
  input a;
  output y;
  output [7:0] o;
  wire n1;

  sky130_fd_sc_hd__clkinv_8 first (.A(a), .Y(n1));
  sky130_fd_sc_hd__clkinv_8 drive (.A(n1), .Y(y));

  sky130_fd_sc_hd__clkinv_8 fan0 (.A(y), .Y(o[0]));
  sky130_fd_sc_hd__clkinv_8 fan1 (.A(y), .Y(o[1]));
  sky130_fd_sc_hd__clkinv_8 fan2 (.A(y), .Y(o[2]));
  sky130_fd_sc_hd__clkinv_8 fan3 (.A(y), .Y(o[3]));
  sky130_fd_sc_hd__clkinv_8 fan4 (.A(y), .Y(o[4]));
  sky130_fd_sc_hd__clkinv_8 fan5 (.A(y), .Y(o[5]));
  sky130_fd_sc_hd__clkinv_8 fan6 (.A(y), .Y(o[6]));
  sky130_fd_sc_hd__clkinv_8 fan7 (.A(y), .Y(o[7]));
endmodule
