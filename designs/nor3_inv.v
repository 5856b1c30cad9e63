// Three 3-input NORs and two inverters, one of them sharing an input with a NOR
module nor3_inv (
    input  a, b, c, d, e, f, g,
    output y0, y1, y2, y3, y4
);
    assign y0 = ~(a | b | c);
    assign y1 = ~(d | e | f);
    assign y2 = ~(y0 | y1 | g);
    assign y3 = ~a;
    assign y4 = ~y2;
endmodule
