// a map that matches no cell of the design, so the three-state buffers stay
module unused_cell (input A, output Y);
    assign Y = A;
endmodule
