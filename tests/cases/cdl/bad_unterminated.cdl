* the .ENDS is missing
.SUBCKT gemel_inv_1 A VGND VNB VPB VPWR Y
MN0 Y A VGND VNB sky130_fd_pr__nfet_01v8 W=0.65 L=0.15
