* The C-element on a DICE store as the architecture gives it: set (A = B = 1) pulls x1 and x3
* low through A.B nfet stacks, reset (A = B = 0) pulls x0 and x2 low through A'.B' nfet stacks,
* each reset stack with its own pair of inverters (26 devices).
.SUBCKT dicec22 A B VGND VNB VPB VPWR X
MN0 x0 x1 VGND VNB sky130_fd_pr__nfet_01v8 W=0.65 L=0.15
MN1 x1 x2 VGND VNB sky130_fd_pr__nfet_01v8 W=0.65 L=0.15
MN2 x2 x3 VGND VNB sky130_fd_pr__nfet_01v8 W=0.65 L=0.15
MN3 x3 x0 VGND VNB sky130_fd_pr__nfet_01v8 W=0.65 L=0.15
MP0 x0 x3 VPWR VPB sky130_fd_pr__pfet_01v8_hvt W=0.42 L=0.15
MP1 x1 x0 VPWR VPB sky130_fd_pr__pfet_01v8_hvt W=0.42 L=0.15
MP2 x2 x1 VPWR VPB sky130_fd_pr__pfet_01v8_hvt W=0.42 L=0.15
MP3 x3 x2 VPWR VPB sky130_fd_pr__pfet_01v8_hvt W=0.42 L=0.15
* set
MSA1 x1 A t1 VNB sky130_fd_pr__nfet_01v8 W=0.65 L=0.15
MSB1 t1 B VGND VNB sky130_fd_pr__nfet_01v8 W=0.65 L=0.15
MSA3 x3 A t3 VNB sky130_fd_pr__nfet_01v8 W=0.65 L=0.15
MSB3 t3 B VGND VNB sky130_fd_pr__nfet_01v8 W=0.65 L=0.15
* reset
MRA0 x0 Ab0 t0 VNB sky130_fd_pr__nfet_01v8 W=0.65 L=0.15
MRB0 t0 Bb0 VGND VNB sky130_fd_pr__nfet_01v8 W=0.65 L=0.15
MRA2 x2 Ab2 t2 VNB sky130_fd_pr__nfet_01v8 W=0.65 L=0.15
MRB2 t2 Bb2 VGND VNB sky130_fd_pr__nfet_01v8 W=0.65 L=0.15
MNAb0 Ab0 A VGND VNB sky130_fd_pr__nfet_01v8 W=0.42 L=0.15
MPAb0 Ab0 A VPWR VPB sky130_fd_pr__pfet_01v8_hvt W=0.42 L=0.15
MNBb0 Bb0 B VGND VNB sky130_fd_pr__nfet_01v8 W=0.42 L=0.15
MPBb0 Bb0 B VPWR VPB sky130_fd_pr__pfet_01v8_hvt W=0.42 L=0.15
MNAb2 Ab2 A VGND VNB sky130_fd_pr__nfet_01v8 W=0.42 L=0.15
MPAb2 Ab2 A VPWR VPB sky130_fd_pr__pfet_01v8_hvt W=0.42 L=0.15
MNBb2 Bb2 B VGND VNB sky130_fd_pr__nfet_01v8 W=0.42 L=0.15
MPBb2 Bb2 B VPWR VPB sky130_fd_pr__pfet_01v8_hvt W=0.42 L=0.15
MNX X x1 VGND VNB sky130_fd_pr__nfet_01v8 W=0.65 L=0.15
MPX X x1 VPWR VPB sky130_fd_pr__pfet_01v8_hvt W=1.0 L=0.15
.ENDS dicec22
