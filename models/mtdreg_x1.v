// mtdreg_x1 register rail with ko gating

`timescale 1ns / 1ps

module mtdreg_x1 (D, KO, NKO, S0, NSL, Q);
  input D;
  input KO;
  input NKO;
  input S0;
  input NSL;
  output Q;

  reg state;

  initial state = 1'b0;

  // Transparent while KO is 1; while KO is 0 a sleep writes its spacer and the stored value is lost.
  // NKO is the complement of KO and is not read.
  always @(D or KO or S0 or NSL) begin
    if (KO)
      state = D;
    else if (S0)
      state = 1'b0;
    else if (!NSL)
      state = 1'b1;
  end

  // S0 forces the all-zero spacer, NSL = 0 the all-one spacer
  assign Q = S0 ? 1'b0 : (!NSL ? 1'b1 : state);
endmodule
