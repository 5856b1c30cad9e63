// Three independent inverters and one chain of two
module inv_chain (
    input  a, b, c, d,
    output y0, y1, y2, y3
);
    wire d_n = ~d;
    assign y0 = ~a;
    assign y1 = ~b;
    assign y2 = ~c;
    assign y3 = ~(d_n & d_n);
endmodule
