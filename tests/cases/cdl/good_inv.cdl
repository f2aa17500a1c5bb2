* Accepted forms: lower-case cards, '+' continuations, the 'u' suffix, m=1, other parameters.
* Two subcircuits; the second ends without a name.

.subckt gemel_inv_1 A VGND VNB VPB VPWR Y
*.PININFO A:I VGND:I VNB:I VPB:I VPWR:I Y:O
MN0 Y A VGND VNB sky130_fd_pr__nfet_01v8 w=0.65u l=0.15u m=1
mp0 Y A VPWR VPB sky130_fd_pr__pfet_01v8_hvt
+ W=1.0 L=0.15 AS=0.26
.ENDS gemel_inv_1

.SUBCKT gemel_buf_1 A VGND VNB VPB VPWR X
MN0 a_n A VGND VNB sky130_fd_pr__special_nfet_01v8 W = 0.36 L = 0.15
* a comment between a device line and its continuation
MP0 a_n A VPWR VPB
+ sky130_fd_pr__pfet_01v8_hvt W=0.42 L=0.15 mult=1
MN1 X a_n VGND VNB sky130_fd_pr__nfet_01v8 W=0.65 L=0.15
MP1 X a_n VPWR VPB sky130_fd_pr__pfet_01v8_hvt W=1.0 L=0.15
.ENDS
