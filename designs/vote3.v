// 4-bit triple-modular-redundancy voter: each output bit is the majority of its three copies
module vote3 (
    input  [3:0] a, b, c,
    output [3:0] y
);
    assign y = (a & b) | (a & c) | (b & c);
endmodule
