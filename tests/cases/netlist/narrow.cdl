* pass devices of 0.36, 0.42 and 0.41999 um, and one without a width
.SUBCKT twinpin_pass A B G VNB
MN1 A G B VNB nfet_01v8 m=1 w=0.36 l=0.15 mult=1
MN2 A G B VNB nfet_01v8 m=1 w=0.42 l=0.15 mult=1
MN3 A G B VNB nfet_01v8 m=1 w=0.41999 l=0.15 mult=1
MN4 A G B VNB nfet_01v8_lvt m=1 w=0.36 l=0.15 mult=1
.ENDS twinpin_pass
.SUBCKT twinpin_no_width A B G VNB
MN1 A G B VNB nfet_01v8 m=1 l=0.15
.ENDS twinpin_no_width
