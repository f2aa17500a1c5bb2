* nokit cells for the write bench's tests
.subckt nokit_inv_1 A VGND VNB VPB VPWR Y
X0 VGND A Y VNB nokit_nfet w=650000u l=150000u
X1 VPWR A Y VPB nokit_pfet w=1e+06u l=150000u
.ends

.subckt nokit_buf_1 A VGND VNB VPB VPWR X
X0 VGND A a_27_47# VNB nokit_nfet w=520000u l=150000u
