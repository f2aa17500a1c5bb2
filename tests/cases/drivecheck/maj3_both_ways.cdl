* gemel_maj3_1 with y also pulled down by C alone: at A = B = 0, C = 1 y is pulled both ways.
.SUBCKT maj3_both_ways A B C VGND VNB VPB VPWR X
MNA1 n1 A VGND VNB sky130_fd_pr__nfet_01v8 W=0.42 L=0.15
MNB1 y B n1 VNB sky130_fd_pr__nfet_01v8 W=0.42 L=0.15
MNA2 n2 A VGND VNB sky130_fd_pr__nfet_01v8 W=0.42 L=0.15
MNB2 n2 B VGND VNB sky130_fd_pr__nfet_01v8 W=0.42 L=0.15
MNC y C n2 VNB sky130_fd_pr__nfet_01v8 W=0.42 L=0.15
MPA1 p1 A VPWR VPB sky130_fd_pr__pfet_01v8_hvt W=0.42 L=0.15
MPB1 y B p1 VPB sky130_fd_pr__pfet_01v8_hvt W=0.42 L=0.15
MPA2 p2 A VPWR VPB sky130_fd_pr__pfet_01v8_hvt W=0.42 L=0.15
MPB2 p2 B VPWR VPB sky130_fd_pr__pfet_01v8_hvt W=0.42 L=0.15
MPC y C p2 VPB sky130_fd_pr__pfet_01v8_hvt W=0.42 L=0.15
MNX X y VGND VNB sky130_fd_pr__nfet_01v8 W=0.65 L=0.15
MPX X y VPWR VPB sky130_fd_pr__pfet_01v8_hvt W=1.0 L=0.15
MNK y C VGND VNB sky130_fd_pr__nfet_01v8 W=0.42 L=0.15
.ENDS maj3_both_ways
