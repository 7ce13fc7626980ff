module wire_only (input a, output y);
    assign y = a;
endmodule
