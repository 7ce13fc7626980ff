module flop (input clock, input d, input e, output reg q);
    always @(posedge clock) q <= d & e;
endmodule
