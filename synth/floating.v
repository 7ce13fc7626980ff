// the SAT solver has no high impedance, so a disabled driver gives FLOATING, which the
// proof sets to 0 in one run and to 1 in the other
module \$tribuf (A, EN, Y);
    parameter WIDTH = 1;
    input [WIDTH-1:0] A;
    input EN;
    output [WIDTH-1:0] Y;
    assign Y = EN ? A : {WIDTH{`FLOATING}};
endmodule

module \$_TBUF_ (input A, input E, output Y);
    assign Y = E ? A : `FLOATING;
endmodule
