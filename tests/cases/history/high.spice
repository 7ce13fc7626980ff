* a stand-in for the flip-flop whose output is held high, so that it starts high where a cleared flip-flop is low
.subckt sky130_fd_sc_hd__dfrtp_1 CLK D RESET_B VGND VNB VPB VPWR Q
rhigh VPWR Q 1k
rclock CLK VGND 1meg
rdata D VGND 1meg
rclear RESET_B VGND 1meg
.ends
