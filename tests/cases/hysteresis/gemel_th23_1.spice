* gemel_th23_1 ports, for the hysteresis bench's tests
.subckt gemel_th23_1 A B C VGND VNB VPB VPWR X
.ends
