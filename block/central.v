// Routed block of the row cells: three DLY1 chains into CM42_COUT, whose output goes to CM2CMOS
module central (A0P, A0N, A1P, A1N, A2P, A2N, IREF, CP, CN, Y, VBN, VDD, VSS);
  input A0P, A0N, A1P, A1N, A2P, A2N;
  input IREF;
  output CP, CN, Y;
  inout VBN, VDD, VSS;

  wire chain0_p1, chain0_n1;
  wire chain1_p1, chain1_n1;
  wire chain2_p1, chain2_n1, chain2_p2, chain2_n2;
  wire X0P, X0N, X1P, X1N, X2P, X2N;

  BIASREF bias (.IREF(IREF), .VBN(VBN), .VDD(VDD), .VSS(VSS));

  // chain 0, two stages
  DLY1 chain0_stage1 (.AP(A0P), .AN(A0N), .YP(chain0_p1), .YN(chain0_n1), .VBN(VBN), .VDD(VDD), .VSS(VSS));
  DLY1 chain0_stage2 (.AP(chain0_p1), .AN(chain0_n1), .YP(X0P), .YN(X0N), .VBN(VBN), .VDD(VDD), .VSS(VSS));

  // chain 1, two stages
  DLY1 chain1_stage1 (.AP(A1P), .AN(A1N), .YP(chain1_p1), .YN(chain1_n1), .VBN(VBN), .VDD(VDD), .VSS(VSS));
  DLY1 chain1_stage2 (.AP(chain1_p1), .AN(chain1_n1), .YP(X1P), .YN(X1N), .VBN(VBN), .VDD(VDD), .VSS(VSS));

  // chain 2, three stages
  DLY1 chain2_stage1 (.AP(A2P), .AN(A2N), .YP(chain2_p1), .YN(chain2_n1), .VBN(VBN), .VDD(VDD), .VSS(VSS));
  DLY1 chain2_stage2 (.AP(chain2_p1), .AN(chain2_n1), .YP(chain2_p2), .YN(chain2_n2), .VBN(VBN), .VDD(VDD), .VSS(VSS));
  DLY1 chain2_stage3 (.AP(chain2_p2), .AN(chain2_n2), .YP(X2P), .YN(X2N), .VBN(VBN), .VDD(VDD), .VSS(VSS));

  CM42_COUT majority (.X0P(X0P), .X0N(X0N), .X1P(X1P), .X1N(X1N), .X2P(X2P), .X2N(X2N),
    .CP(CP), .CN(CN), .VBN(VBN), .VDD(VDD), .VSS(VSS));

  CM2CMOS convert (.AP(CP), .AN(CN), .Y(Y), .VBN(VBN), .VDD(VDD), .VSS(VSS));
endmodule
