* An enabled TH23 that reuses th23's hold networks unchanged (CR14). EN gates only the set and
* the reset, so Zb is driven by nothing while EN is low with X = 0 at DATA or X = 1 at NULL.
.SUBCKT th23e_floating A B C EN VGND VNB VPB VPWR X
MNE ENb EN VGND VNB sky130_fd_pr__nfet_01v8 W=0.42 L=0.15
MPE ENb EN VPWR VPB sky130_fd_pr__pfet_01v8_hvt W=0.42 L=0.15
* set: EN.(AB + AC + BC)
MNEN Zb EN m VNB sky130_fd_pr__nfet_01v8 W=0.42 L=0.15
MNA1 n1 A VGND VNB sky130_fd_pr__nfet_01v8 W=0.42 L=0.15
MNB1 m B n1 VNB sky130_fd_pr__nfet_01v8 W=0.42 L=0.15
MNA2 n2 A VGND VNB sky130_fd_pr__nfet_01v8 W=0.42 L=0.15
MNB2 n2 B VGND VNB sky130_fd_pr__nfet_01v8 W=0.42 L=0.15
MNC m C n2 VNB sky130_fd_pr__nfet_01v8 W=0.42 L=0.15
* hold-1: X.(A + B + C)
MNF Zb X n3 VNB sky130_fd_pr__nfet_01v8 W=0.42 L=0.15
MNA3 n3 A VGND VNB sky130_fd_pr__nfet_01v8 W=0.42 L=0.15
MNB3 n3 B VGND VNB sky130_fd_pr__nfet_01v8 W=0.42 L=0.15
MNC3 n3 C VGND VNB sky130_fd_pr__nfet_01v8 W=0.42 L=0.15
* reset: EN.A'B'C'
MPEN Zb ENb p6 VPB sky130_fd_pr__pfet_01v8_hvt W=0.42 L=0.15
MPA3 p6 A p4 VPB sky130_fd_pr__pfet_01v8_hvt W=0.42 L=0.15
MPB3 p4 B p5 VPB sky130_fd_pr__pfet_01v8_hvt W=0.42 L=0.15
MPC3 p5 C VPWR VPB sky130_fd_pr__pfet_01v8_hvt W=0.42 L=0.15
* hold-0: X'.(A'B' + A'C' + B'C')
MPF Zb X q VPB sky130_fd_pr__pfet_01v8_hvt W=0.42 L=0.15
MPA1 p1 A VPWR VPB sky130_fd_pr__pfet_01v8_hvt W=0.42 L=0.15
MPB1 q B p1 VPB sky130_fd_pr__pfet_01v8_hvt W=0.42 L=0.15
MPA2 p2 A VPWR VPB sky130_fd_pr__pfet_01v8_hvt W=0.42 L=0.15
MPB2 p2 B VPWR VPB sky130_fd_pr__pfet_01v8_hvt W=0.42 L=0.15
MPC q C p2 VPB sky130_fd_pr__pfet_01v8_hvt W=0.42 L=0.15
MNX X Zb VGND VNB sky130_fd_pr__nfet_01v8 W=0.65 L=0.15
MPX X Zb VPWR VPB sky130_fd_pr__pfet_01v8_hvt W=1.0 L=0.15
.ENDS th23e_floating
