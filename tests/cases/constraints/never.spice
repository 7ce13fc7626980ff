* a stand-in for the flip-flop whose output follows D a hundred times too slowly to settle
.subckt sky130_fd_sc_hd__dfrtp_1 CLK D RESET_B VGND VNB VPB VPWR Q
rslow D Q 100k
cslow Q VGND 1p
rclock CLK VGND 1meg
rclear RESET_B VGND 1meg
.ends
