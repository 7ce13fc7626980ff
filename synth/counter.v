module counter (
    input        clock,
    input        reset_n,
    input        enable,
    output [3:0] count
);

    reg [3:0] value;

    always @(posedge clock or negedge reset_n)
        if (!reset_n)
            value <= 4'd0;
        else
            value <= value + 4'd1;

    // three-state outputs
    assign count = enable ? value : 4'bz;

endmodule
