// nor3_4 driving the C pins of eight nor3_4; b and c hold every other input low
module nor_into_8 (a, b, c, y, o);
  input a, b, c;
  output y;
  output [7:0] o;

  sky130_fd_sc_hd__nor3_4 drive (.A(a), .B(b), .C(c), .Y(y));

  sky130_fd_sc_hd__nor3_4 fan0 (.A(b), .B(c), .C(y), .Y(o[0]));
  sky130_fd_sc_hd__nor3_4 fan1 (.A(b), .B(c), .C(y), .Y(o[1]));
  sky130_fd_sc_hd__nor3_4 fan2 (.A(b), .B(c), .C(y), .Y(o[2]));
  sky130_fd_sc_hd__nor3_4 fan3 (.A(b), .B(c), .C(y), .Y(o[3]));
  sky130_fd_sc_hd__nor3_4 fan4 (.A(b), .B(c), .C(y), .Y(o[4]));
  sky130_fd_sc_hd__nor3_4 fan5 (.A(b), .B(c), .C(y), .Y(o[5]));
  sky130_fd_sc_hd__nor3_4 fan6 (.A(b), .B(c), .C(y), .Y(o[6]));
  sky130_fd_sc_hd__nor3_4 fan7 (.A(b), .B(c), .C(y), .Y(o[7]));
endmodule
