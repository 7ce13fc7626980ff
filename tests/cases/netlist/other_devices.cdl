* CDL subcircuits with what the conversion refuses: a resistor, a garbled parameter,
* a MOS line with too few words, a continuation with nothing before it and no .ENDS
.SUBCKT twinpin_res A B
rI1 A B sky130_fd_pr__res_generic_po
.ENDS twinpin_res
.SUBCKT twinpin_garbled A VGND VNB VPB VPWR Y
MMIN1 Y A VGND VNB nfet_01v8 m=1 w=0.65 l
.ENDS twinpin_garbled
.SUBCKT twinpin_short A Y
MMIN1 Y A nfet_01v8
.ENDS twinpin_short
.SUBCKT twinpin_open A VGND VNB VPB VPWR Y
MMIN1 Y A VGND VNB nfet_01v8 m=1 w=0.65 l=0.15
