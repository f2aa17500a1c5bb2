* gemel_dicelat_1 store, for the write bench's tests
.subckt gemel_dicelat_1 D GATE VGND VNB VPB VPWR Q
X0 x0 x1 VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
X1 x1 x2 VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
X2 x2 x3 VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
X3 x3 x0 VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
X4 x0 x3 VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
X5 x1 x0 VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
X6 x2 x1 VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
X7 x3 x2 VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
X8 Q x1 VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
X9 Q x1 VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15
.ends
