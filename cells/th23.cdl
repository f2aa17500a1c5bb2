* gemel th23 family: hand-kept schematic, every drive.
* TH23 with hysteresis on the inner node y = !X. y falls through the majority mirror
* A.B + C.(A+B), or through MNF (gated by X) in series with A||B||C, which holds a set X while
* any input is 1. y rises through A'.B'.C', or through MPF (gated by X) in series with the
* mirror A'.B' + C'.(A'+B'), which holds a reset X until two inputs are 1. MNF and MPF are the
* hysteresis devices: without MNF's branch and with MPF shorted the stage is a static majority
* gate. An output inverter drives X, in one finger (MNX, MPX) at drive 1 and two at drive 2
* (MNX2, MPX2 beside them). Port order A B C VGND VNB VPB VPWR X.
.SUBCKT gemel_th23_1 A B C VGND VNB VPB VPWR X
*.PININFO A:I B:I C:I VGND:I VNB:I VPB:I VPWR:I X:O
MNA1 n1 A VGND VNB sky130_fd_pr__nfet_01v8 W=0.42 L=0.15
MNB1 y B n1 VNB sky130_fd_pr__nfet_01v8 W=0.42 L=0.15
MNA2 n2 A VGND VNB sky130_fd_pr__nfet_01v8 W=0.42 L=0.15
MNB2 n2 B VGND VNB sky130_fd_pr__nfet_01v8 W=0.42 L=0.15
MNC y C n2 VNB sky130_fd_pr__nfet_01v8 W=0.42 L=0.15
MNF y X n3 VNB sky130_fd_pr__nfet_01v8 W=0.42 L=0.15
MNA3 n3 A VGND VNB sky130_fd_pr__nfet_01v8 W=0.42 L=0.15
MNB3 n3 B VGND VNB sky130_fd_pr__nfet_01v8 W=0.42 L=0.15
MNC3 n3 C VGND VNB sky130_fd_pr__nfet_01v8 W=0.42 L=0.15
MPA1 p1 A VPWR VPB sky130_fd_pr__pfet_01v8_hvt W=0.42 L=0.15
MPB1 q B p1 VPB sky130_fd_pr__pfet_01v8_hvt W=0.42 L=0.15
MPA2 p2 A VPWR VPB sky130_fd_pr__pfet_01v8_hvt W=0.42 L=0.15
MPB2 p2 B VPWR VPB sky130_fd_pr__pfet_01v8_hvt W=0.42 L=0.15
MPC q C p2 VPB sky130_fd_pr__pfet_01v8_hvt W=0.42 L=0.15
MPF y X q VPB sky130_fd_pr__pfet_01v8_hvt W=0.42 L=0.15
MPC3 p5 C VPWR VPB sky130_fd_pr__pfet_01v8_hvt W=0.42 L=0.15
MPB3 p4 B p5 VPB sky130_fd_pr__pfet_01v8_hvt W=0.42 L=0.15
MPA3 y A p4 VPB sky130_fd_pr__pfet_01v8_hvt W=0.42 L=0.15
MNX X y VGND VNB sky130_fd_pr__nfet_01v8 W=0.65 L=0.15
MPX X y VPWR VPB sky130_fd_pr__pfet_01v8_hvt W=1.0 L=0.15
.ENDS gemel_th23_1
.SUBCKT gemel_th23_2 A B C VGND VNB VPB VPWR X
*.PININFO A:I B:I C:I VGND:I VNB:I VPB:I VPWR:I X:O
MNA1 n1 A VGND VNB sky130_fd_pr__nfet_01v8 W=0.42 L=0.15
MNB1 y B n1 VNB sky130_fd_pr__nfet_01v8 W=0.42 L=0.15
MNA2 n2 A VGND VNB sky130_fd_pr__nfet_01v8 W=0.42 L=0.15
MNB2 n2 B VGND VNB sky130_fd_pr__nfet_01v8 W=0.42 L=0.15
MNC y C n2 VNB sky130_fd_pr__nfet_01v8 W=0.42 L=0.15
MNF y X n3 VNB sky130_fd_pr__nfet_01v8 W=0.42 L=0.15
MNA3 n3 A VGND VNB sky130_fd_pr__nfet_01v8 W=0.42 L=0.15
MNB3 n3 B VGND VNB sky130_fd_pr__nfet_01v8 W=0.42 L=0.15
MNC3 n3 C VGND VNB sky130_fd_pr__nfet_01v8 W=0.42 L=0.15
MPA1 p1 A VPWR VPB sky130_fd_pr__pfet_01v8_hvt W=0.615 L=0.15
MPB1 q B p1 VPB sky130_fd_pr__pfet_01v8_hvt W=0.615 L=0.15
MPA2 p2 A VPWR VPB sky130_fd_pr__pfet_01v8_hvt W=0.615 L=0.15
MPB2 p2 B VPWR VPB sky130_fd_pr__pfet_01v8_hvt W=0.615 L=0.15
MPC q C p2 VPB sky130_fd_pr__pfet_01v8_hvt W=0.615 L=0.15
MPF y X q VPB sky130_fd_pr__pfet_01v8_hvt W=0.615 L=0.15
MPC3 p5 C VPWR VPB sky130_fd_pr__pfet_01v8_hvt W=0.615 L=0.15
MPB3 p4 B p5 VPB sky130_fd_pr__pfet_01v8_hvt W=0.615 L=0.15
MPA3 y A p4 VPB sky130_fd_pr__pfet_01v8_hvt W=0.615 L=0.15
MNX X y VGND VNB sky130_fd_pr__nfet_01v8 W=0.65 L=0.15
MPX X y VPWR VPB sky130_fd_pr__pfet_01v8_hvt W=1.0 L=0.15
MNX2 X y VGND VNB sky130_fd_pr__nfet_01v8 W=0.65 L=0.15
MPX2 X y VPWR VPB sky130_fd_pr__pfet_01v8_hvt W=1.0 L=0.15
.ENDS gemel_th23_2
