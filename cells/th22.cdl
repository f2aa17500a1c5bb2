* gemel th22 family: hand-kept schematic, every drive.
* Static C-element: the maj3 mirror stage with its third input taken from X, so that the inner
* node y = !(A.B + X.(A+B)) falls through A.B or through X in series with A||B, and rises through
* the dual pfet_01v8_hvt network; an output inverter drives X. Port order A B VGND VNB VPB VPWR X.
.SUBCKT gemel_th22_1 A B VGND VNB VPB VPWR X
*.PININFO A:I B:I VGND:I VNB:I VPB:I VPWR:I X:O
MNA1 n1 A VGND VNB sky130_fd_pr__nfet_01v8 W=0.42 L=0.15
MNB1 y B n1 VNB sky130_fd_pr__nfet_01v8 W=0.42 L=0.15
MNA2 n2 A VGND VNB sky130_fd_pr__nfet_01v8 W=0.42 L=0.15
MNB2 n2 B VGND VNB sky130_fd_pr__nfet_01v8 W=0.42 L=0.15
MNF y X n2 VNB sky130_fd_pr__nfet_01v8 W=0.42 L=0.15
MPA1 p1 A VPWR VPB sky130_fd_pr__pfet_01v8_hvt W=0.42 L=0.15
MPB1 y B p1 VPB sky130_fd_pr__pfet_01v8_hvt W=0.42 L=0.15
MPA2 p2 A VPWR VPB sky130_fd_pr__pfet_01v8_hvt W=0.42 L=0.15
MPB2 p2 B VPWR VPB sky130_fd_pr__pfet_01v8_hvt W=0.42 L=0.15
MPF y X p2 VPB sky130_fd_pr__pfet_01v8_hvt W=0.42 L=0.15
MNX X y VGND VNB sky130_fd_pr__nfet_01v8 W=0.65 L=0.15
MPX X y VPWR VPB sky130_fd_pr__pfet_01v8_hvt W=1.0 L=0.15
.ENDS gemel_th22_1

* Drive 2: two output fingers, drive 1's first stage.
.SUBCKT gemel_th22_2 A B VGND VNB VPB VPWR X
*.PININFO A:I B:I VGND:I VNB:I VPB:I VPWR:I X:O
MNA1 n1 A VGND VNB sky130_fd_pr__nfet_01v8 W=0.42 L=0.15
MNB1 y B n1 VNB sky130_fd_pr__nfet_01v8 W=0.42 L=0.15
MNA2 n2 A VGND VNB sky130_fd_pr__nfet_01v8 W=0.42 L=0.15
MNB2 n2 B VGND VNB sky130_fd_pr__nfet_01v8 W=0.42 L=0.15
MNF y X n2 VNB sky130_fd_pr__nfet_01v8 W=0.42 L=0.15
MPA1 p1 A VPWR VPB sky130_fd_pr__pfet_01v8_hvt W=0.63 L=0.15
MPB1 y B p1 VPB sky130_fd_pr__pfet_01v8_hvt W=0.63 L=0.15
MPA2 p2 A VPWR VPB sky130_fd_pr__pfet_01v8_hvt W=0.63 L=0.15
MPB2 p2 B VPWR VPB sky130_fd_pr__pfet_01v8_hvt W=0.63 L=0.15
MPF y X p2 VPB sky130_fd_pr__pfet_01v8_hvt W=0.63 L=0.15
MNX1 X y VGND VNB sky130_fd_pr__nfet_01v8 W=0.65 L=0.15
MPX1 X y VPWR VPB sky130_fd_pr__pfet_01v8_hvt W=1.0 L=0.15
MNX2 X y VGND VNB sky130_fd_pr__nfet_01v8 W=0.65 L=0.15
MPX2 X y VPWR VPB sky130_fd_pr__pfet_01v8_hvt W=1.0 L=0.15
.ENDS gemel_th22_2
