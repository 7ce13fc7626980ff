* sky130_fd_sc_hd__inv_1, hand-made in the form that signoff extract writes
.subckt sky130_fd_sc_hd__inv_1 A VGND VNB VPB VPWR Y
X0 VGND A Y VNB sky130_fd_pr__nfet_01v8 ad=0.169 pd=1.82 as=0.169 ps=1.82 w=0.65 l=0.15
X1 VPWR A Y VPB sky130_fd_pr__pfet_01v8_hvt ad=0.26 pd=2.52 as=0.26 ps=2.52 w=1 l=0.15
Cw0 A VGND 1e-16
Cw1 VNB A 2e-16
Cw2 A Y 3e-16
Cw3 Y A 0.1f
Cw4 VGND VPWR 5e-16
Cw5 A A 7e-16
.ends sky130_fd_sc_hd__inv_1
