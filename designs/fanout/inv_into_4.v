// clkinv_8 driving the A pins of four clkinv_8
module inv_into_4 (a, y, o);
  input a;
  output y;
  output [3:0] o;

  sky130_fd_sc_hd__clkinv_8 drive (.A(a), .Y(y));

  sky130_fd_sc_hd__clkinv_8 fan0 (.A(y), .Y(o[0]));
  sky130_fd_sc_hd__clkinv_8 fan1 (.A(y), .Y(o[1]));
  sky130_fd_sc_hd__clkinv_8 fan2 (.A(y), .Y(o[2]));
  sky130_fd_sc_hd__clkinv_8 fan3 (.A(y), .Y(o[3]));
endmodule
