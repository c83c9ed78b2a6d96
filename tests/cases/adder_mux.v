// A 4-bit adder and a 4:1 mux, the small design that Yosys maps onto each written library.
module adder_mux (
    input  [3:0] a,
    input  [3:0] b,
    input        carry_in,
    input  [3:0] data,
    input  [1:0] select,
    output [3:0] sum,
    output       carry_out,
    output       chosen
);
    assign {carry_out, sum} = a + b + carry_in;
    assign chosen = data[select];
endmodule
