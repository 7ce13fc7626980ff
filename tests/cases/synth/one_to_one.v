// the driver alone, without the inverter before it, so the outputs carry the inverse count
module \$_TBUF_ (input A, input E, output Y);
    @DRIVER@ driver (.A(A), .TE(E), .Z(Y));
endmodule
