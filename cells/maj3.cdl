* gemel maj3 family: hand-kept schematic, every drive.
* Mirror majority stage y = !(A.B + C.(A+B)) (branch 1: A-B in series; branch 2: C in series
* with A||B), the pull-up the same network of pfet_01v8_hvt, then an output inverter.
* Port order as the kit's maj3: A B C VGND VNB VPB VPWR X.
.SUBCKT gemel_maj3_1 A B C VGND VNB VPB VPWR X
*.PININFO A:I B:I C:I VGND:I VNB:I VPB:I VPWR:I X:O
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
.ENDS gemel_maj3_1

* Drive 2: two output fingers, the first stage's pfets 0.63 um.
.SUBCKT gemel_maj3_2 A B C VGND VNB VPB VPWR X
*.PININFO A:I B:I C:I VGND:I VNB:I VPB:I VPWR:I X:O
MNA1 n1 A VGND VNB sky130_fd_pr__nfet_01v8 W=0.42 L=0.15
MNB1 y B n1 VNB sky130_fd_pr__nfet_01v8 W=0.42 L=0.15
MNA2 n2 A VGND VNB sky130_fd_pr__nfet_01v8 W=0.42 L=0.15
MNB2 n2 B VGND VNB sky130_fd_pr__nfet_01v8 W=0.42 L=0.15
MNC y C n2 VNB sky130_fd_pr__nfet_01v8 W=0.42 L=0.15
MPA1 p1 A VPWR VPB sky130_fd_pr__pfet_01v8_hvt W=0.63 L=0.15
MPB1 y B p1 VPB sky130_fd_pr__pfet_01v8_hvt W=0.63 L=0.15
MPA2 p2 A VPWR VPB sky130_fd_pr__pfet_01v8_hvt W=0.63 L=0.15
MPB2 p2 B VPWR VPB sky130_fd_pr__pfet_01v8_hvt W=0.63 L=0.15
MPC y C p2 VPB sky130_fd_pr__pfet_01v8_hvt W=0.63 L=0.15
MNX1 X y VGND VNB sky130_fd_pr__nfet_01v8 W=0.65 L=0.15
MPX1 X y VPWR VPB sky130_fd_pr__pfet_01v8_hvt W=1.0 L=0.15
MNX2 X y VGND VNB sky130_fd_pr__nfet_01v8 W=0.65 L=0.15
MPX2 X y VPWR VPB sky130_fd_pr__pfet_01v8_hvt W=1.0 L=0.15
.ENDS gemel_maj3_2

* Drive 4: four output fingers, the first stage 0.65/0.63 um.
.SUBCKT gemel_maj3_4 A B C VGND VNB VPB VPWR X
*.PININFO A:I B:I C:I VGND:I VNB:I VPB:I VPWR:I X:O
MNA1 n1 A VGND VNB sky130_fd_pr__nfet_01v8 W=0.65 L=0.15
MNB1 y B n1 VNB sky130_fd_pr__nfet_01v8 W=0.65 L=0.15
MNA2 n2 A VGND VNB sky130_fd_pr__nfet_01v8 W=0.65 L=0.15
MNB2 n2 B VGND VNB sky130_fd_pr__nfet_01v8 W=0.65 L=0.15
MNC y C n2 VNB sky130_fd_pr__nfet_01v8 W=0.65 L=0.15
MPA1 p1 A VPWR VPB sky130_fd_pr__pfet_01v8_hvt W=0.99 L=0.15
MPB1 y B p1 VPB sky130_fd_pr__pfet_01v8_hvt W=0.99 L=0.15
MPA2 p2 A VPWR VPB sky130_fd_pr__pfet_01v8_hvt W=0.99 L=0.15
MPB2 p2 B VPWR VPB sky130_fd_pr__pfet_01v8_hvt W=0.99 L=0.15
MPC y C p2 VPB sky130_fd_pr__pfet_01v8_hvt W=0.99 L=0.15
MNX1 X y VGND VNB sky130_fd_pr__nfet_01v8 W=0.65 L=0.15
MPX1 X y VPWR VPB sky130_fd_pr__pfet_01v8_hvt W=1.0 L=0.15
MNX2 X y VGND VNB sky130_fd_pr__nfet_01v8 W=0.65 L=0.15
MPX2 X y VPWR VPB sky130_fd_pr__pfet_01v8_hvt W=1.0 L=0.15
MNX3 X y VGND VNB sky130_fd_pr__nfet_01v8 W=0.65 L=0.15
MPX3 X y VPWR VPB sky130_fd_pr__pfet_01v8_hvt W=1.0 L=0.15
MNX4 X y VGND VNB sky130_fd_pr__nfet_01v8 W=0.65 L=0.15
MPX4 X y VPWR VPB sky130_fd_pr__pfet_01v8_hvt W=1.0 L=0.15
.ENDS gemel_maj3_4
