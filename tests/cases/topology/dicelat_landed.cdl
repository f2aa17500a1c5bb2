* gemel dicelat family: hand-kept schematic, every drive.
* D latch on a dual-interlocked store: node xi is pulled up by a pfet_01v8_hvt gated by x(i-1)
* and pulled down by an nfet gated by x(i+1), so that x0 = x2 and x1 = x3 = !x0 hold. While
* GATE is high, nfet access devices write all four nodes, x0 and x2 from D and x1 and x3 from
* db = !D. Q is buffered from x1. Port order as the kit's dlxtp: D GATE VGND VNB VPB VPWR Q.
.SUBCKT gemel_dicelat_1 D GATE VGND VNB VPB VPWR Q
*.PININFO D:I GATE:I VGND:I VNB:I VPB:I VPWR:I Q:O
MN0 x0 x1 VGND VNB sky130_fd_pr__nfet_01v8 W=0.42 L=0.15
MN1 x1 x2 VGND VNB sky130_fd_pr__nfet_01v8 W=0.42 L=0.15
MN2 x2 x3 VGND VNB sky130_fd_pr__nfet_01v8 W=0.42 L=0.15
MN3 x3 x0 VGND VNB sky130_fd_pr__nfet_01v8 W=0.42 L=0.15
MP0 x0 x3 VPWR VPB sky130_fd_pr__pfet_01v8_hvt W=0.42 L=0.15
MP1 x1 x0 VPWR VPB sky130_fd_pr__pfet_01v8_hvt W=0.42 L=0.15
MP2 x2 x1 VPWR VPB sky130_fd_pr__pfet_01v8_hvt W=0.42 L=0.15
MP3 x3 x2 VPWR VPB sky130_fd_pr__pfet_01v8_hvt W=0.42 L=0.15
MA0 x0 GATE D VNB sky130_fd_pr__nfet_01v8 W=0.42 L=0.15
MA1 x1 GATE db VNB sky130_fd_pr__nfet_01v8 W=0.42 L=0.15
MA2 x2 GATE D VNB sky130_fd_pr__nfet_01v8 W=0.42 L=0.15
MA3 x3 GATE db VNB sky130_fd_pr__nfet_01v8 W=0.42 L=0.15
MNDB db D VGND VNB sky130_fd_pr__nfet_01v8 W=0.42 L=0.15
MPDB db D VPWR VPB sky130_fd_pr__pfet_01v8_hvt W=0.42 L=0.15
MNQ Q x1 VGND VNB sky130_fd_pr__nfet_01v8 W=0.65 L=0.15
MPQ Q x1 VPWR VPB sky130_fd_pr__pfet_01v8_hvt W=1.0 L=0.15
.ENDS gemel_dicelat_1
