* sky130_fd_sc_hd__inv_1 with the pin net split by a resistor
.subckt sky130_fd_sc_hd__inv_1 A VGND VNB VPB VPWR Y
X0 VGND A_1 Y VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
R0 A A_1 12.5
Cw0 A VGND 1e-16
.ends sky130_fd_sc_hd__inv_1
