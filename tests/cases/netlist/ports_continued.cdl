* a CDL subcircuit whose port list goes on over a continuation line
.SUBCKT twinpin_inv A VGND VNB
+ VPB VPWR Y
MMIN1 Y A VGND VNB nfet_01v8 m=1 w=0.65 l=0.15 mult=1
.ENDS twinpin_inv
