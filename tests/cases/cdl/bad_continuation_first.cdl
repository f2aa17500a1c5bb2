* a continuation with nothing to continue
+ W=0.65 L=0.15
.SUBCKT gemel_inv_1 A VGND VNB VPB VPWR Y
.ENDS gemel_inv_1
