// 4-bit ripple adder with a carry in, as per-bit sum and majority equations
module adder4 (
    input  [3:0] a, b,
    input        cin,
    output [3:0] sum,
    output       cout
);
    wire [4:0] carry;
    assign carry[0] = cin;

    genvar bit_index;
    generate
        for (bit_index = 0; bit_index < 4; bit_index = bit_index + 1) begin : stage
            assign sum[bit_index] = a[bit_index] ^ b[bit_index] ^ carry[bit_index];
            assign carry[bit_index + 1] = (a[bit_index] & b[bit_index]) | (a[bit_index] & carry[bit_index])
                                        | (b[bit_index] & carry[bit_index]);
        end
    endgenerate

    assign cout = carry[4];
endmodule
