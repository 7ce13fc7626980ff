module adder_mux (
    input  [3:0] a,
    input  [3:0] b,
    input        carry_in,
    input  [3:0] low,
    input  [3:0] high,
    input  [3:0] select,
    output [3:0] sum,
    output       carry_out,
    output [3:0] chosen
);

    assign {carry_out, sum} = a + b + carry_in;

    // one 2-to-1 multiplexer a bit
    assign chosen = (select & high) | (~select & low);

endmodule
