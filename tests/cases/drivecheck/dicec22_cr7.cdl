* The C-element on a DICE store with write stacks gated by A and B on all four nodes (CR7): at
* A = B = 1 nfet stacks pull every node low and at A = B = 0 pfet stacks pull every node high,
* where x0 and x2 must be opposite to x1 and x3.
.SUBCKT dicec22_cr7 A B VGND VNB VPB VPWR X
MN0 x0 x1 VGND VNB sky130_fd_pr__nfet_01v8 W=0.65 L=0.15
MN1 x1 x2 VGND VNB sky130_fd_pr__nfet_01v8 W=0.65 L=0.15
MN2 x2 x3 VGND VNB sky130_fd_pr__nfet_01v8 W=0.65 L=0.15
MN3 x3 x0 VGND VNB sky130_fd_pr__nfet_01v8 W=0.65 L=0.15
MP0 x0 x3 VPWR VPB sky130_fd_pr__pfet_01v8_hvt W=0.42 L=0.15
MP1 x1 x0 VPWR VPB sky130_fd_pr__pfet_01v8_hvt W=0.42 L=0.15
MP2 x2 x1 VPWR VPB sky130_fd_pr__pfet_01v8_hvt W=0.42 L=0.15
MP3 x3 x2 VPWR VPB sky130_fd_pr__pfet_01v8_hvt W=0.42 L=0.15
* A.B nfet stacks on every node
MNA0 x0 A t0 VNB sky130_fd_pr__nfet_01v8 W=0.65 L=0.15
MNB0 t0 B VGND VNB sky130_fd_pr__nfet_01v8 W=0.65 L=0.15
MNA1 x1 A t1 VNB sky130_fd_pr__nfet_01v8 W=0.65 L=0.15
MNB1 t1 B VGND VNB sky130_fd_pr__nfet_01v8 W=0.65 L=0.15
MNA2 x2 A t2 VNB sky130_fd_pr__nfet_01v8 W=0.65 L=0.15
MNB2 t2 B VGND VNB sky130_fd_pr__nfet_01v8 W=0.65 L=0.15
MNA3 x3 A t3 VNB sky130_fd_pr__nfet_01v8 W=0.65 L=0.15
MNB3 t3 B VGND VNB sky130_fd_pr__nfet_01v8 W=0.65 L=0.15
* A'.B' pfet stacks on every node
MPA0 x0 A u0 VPB sky130_fd_pr__pfet_01v8_hvt W=0.42 L=0.15
MPB0 u0 B VPWR VPB sky130_fd_pr__pfet_01v8_hvt W=0.42 L=0.15
MPA1 x1 A u1 VPB sky130_fd_pr__pfet_01v8_hvt W=0.42 L=0.15
MPB1 u1 B VPWR VPB sky130_fd_pr__pfet_01v8_hvt W=0.42 L=0.15
MPA2 x2 A u2 VPB sky130_fd_pr__pfet_01v8_hvt W=0.42 L=0.15
MPB2 u2 B VPWR VPB sky130_fd_pr__pfet_01v8_hvt W=0.42 L=0.15
MPA3 x3 A u3 VPB sky130_fd_pr__pfet_01v8_hvt W=0.42 L=0.15
MPB3 u3 B VPWR VPB sky130_fd_pr__pfet_01v8_hvt W=0.42 L=0.15
MNX X x1 VGND VNB sky130_fd_pr__nfet_01v8 W=0.65 L=0.15
MPX X x1 VPWR VPB sky130_fd_pr__pfet_01v8_hvt W=1.0 L=0.15
.ENDS dicec22_cr7
