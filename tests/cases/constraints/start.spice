* a stand-in for the flip-flop whose output follows RESET_B, so that it starts low where it must start high
.subckt sky130_fd_sc_hd__dfrtp_1 CLK D RESET_B VGND VNB VPB VPWR Q
rslow RESET_B Q 100k
cslow Q VGND 1p
rclock CLK VGND 1meg
rdata D VGND 1meg
.ends
