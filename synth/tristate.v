// einvp_1 drives the inverse of its input, so the data is inverted before it
module \$_TBUF_ (input A, input E, output Y);
    wire inverted;
    @INVERTER@ inverter (.@INVERTER_INPUT@(A), .@INVERTER_OUTPUT@(inverted));
    @DRIVER@ driver (.A(inverted), .TE(E), .Z(Y));
endmodule
