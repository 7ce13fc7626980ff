* two CDL subcircuits in the kit's form, one with m=4 and lower-case keywords
.SUBCKT twinpin_inv A VGND VNB VPB VPWR Y
*.PININFO A:I VGND:I VNB:I VPB:I VPWR:I Y:O
MMIP1 Y A VPWR VPB pfet_01v8_hvt m=4 w=1.0 l=0.18 mult=1 sa=0.265
+ sb=0.265 sd=0.28 topography=normal area=0.063 perim=1.14
MMIN1 Y A VGND VNB nfet_01v8 m=4 w=0.65 l=0.15 mult=1 sa=0.265
+ sb=0.265
+ sd=0.28 topography=normal area=0.063 perim=1.14
.ENDS twinpin_inv
.subckt twinpin_inv_2 A VGND VNB VPB VPWR Y

mmip1 Y A VPWR VPB pfet_01v8 m=1 w=0.42 l=0.15 mult=1 sa=0.265 sb=0.265 sd=0.28
.ends
