* a three-state cell whose output is a 1.5 fF capacitor to ground and nothing else
.subckt sky130_fd_sc_hd__einvp_1 A TE VGND VNB VPB VPWR Z
c1 Z VGND 1.5f
.ends
