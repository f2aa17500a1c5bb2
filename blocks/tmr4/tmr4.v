// Triplicated 4-bit register of gemel_dicelat_1 voted by gemel_maj3_1, with a gemel_th22_1
// completion tree and a gemel_th23_1 acknowledge of the three enables.
module tmr4 (
    input  wire [3:0] D,
    input  wire [2:0] EN,
    input  wire [3:0] REQ,
    output wire [3:0] Q,
    output wire       VALID,
    output wire       ACK
);
  wire [3:0] replica0;
  wire [3:0] replica1;
  wire [3:0] replica2;
  wire       valid01;
  wire       valid23;

  // REPLICAS
  gemel_dicelat_1 replica0_bit0 (.D(D[0]), .GATE(EN[0]), .Q(replica0[0]));
  gemel_dicelat_1 replica0_bit1 (.D(D[1]), .GATE(EN[0]), .Q(replica0[1]));
  gemel_dicelat_1 replica0_bit2 (.D(D[2]), .GATE(EN[0]), .Q(replica0[2]));
  gemel_dicelat_1 replica0_bit3 (.D(D[3]), .GATE(EN[0]), .Q(replica0[3]));

  gemel_dicelat_1 replica1_bit0 (.D(D[0]), .GATE(EN[1]), .Q(replica1[0]));
  gemel_dicelat_1 replica1_bit1 (.D(D[1]), .GATE(EN[1]), .Q(replica1[1]));
  gemel_dicelat_1 replica1_bit2 (.D(D[2]), .GATE(EN[1]), .Q(replica1[2]));
  gemel_dicelat_1 replica1_bit3 (.D(D[3]), .GATE(EN[1]), .Q(replica1[3]));

  gemel_dicelat_1 replica2_bit0 (.D(D[0]), .GATE(EN[2]), .Q(replica2[0]));
  gemel_dicelat_1 replica2_bit1 (.D(D[1]), .GATE(EN[2]), .Q(replica2[1]));
  gemel_dicelat_1 replica2_bit2 (.D(D[2]), .GATE(EN[2]), .Q(replica2[2]));
  gemel_dicelat_1 replica2_bit3 (.D(D[3]), .GATE(EN[2]), .Q(replica2[3]));

  // VOTERS
  gemel_maj3_1 vote0 (.A(replica0[0]), .B(replica1[0]), .C(replica2[0]), .X(Q[0]));
  gemel_maj3_1 vote1 (.A(replica0[1]), .B(replica1[1]), .C(replica2[1]), .X(Q[1]));
  gemel_maj3_1 vote2 (.A(replica0[2]), .B(replica1[2]), .C(replica2[2]), .X(Q[2]));
  gemel_maj3_1 vote3 (.A(replica0[3]), .B(replica1[3]), .C(replica2[3]), .X(Q[3]));

  // COMPLETION
  gemel_th22_1 complete01 (.A(REQ[0]), .B(REQ[1]), .X(valid01));
  gemel_th22_1 complete23 (.A(REQ[2]), .B(REQ[3]), .X(valid23));
  gemel_th22_1 complete0123 (.A(valid01), .B(valid23), .X(VALID));

  // ACKNOWLEDGE
  // Set when two replicas are open, reset when all three are closed.
  gemel_th23_1 acknowledge (.A(EN[0]), .B(EN[1]), .C(EN[2]), .X(ACK));
endmodule
