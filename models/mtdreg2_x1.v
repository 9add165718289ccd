// mtdreg2_x1 dual-rail register bit

`timescale 1ns / 1ps

module mtdreg2_x1 (D0, D1, KO, NKO, S0, NSL, Q0, Q1);
  input D0;
  input D1;
  input KO;
  input NKO;
  input S0;
  input NSL;
  output Q0;
  output Q1;

  reg state0;
  reg state1;

  initial begin
    state0 = 1'b0;
    state1 = 1'b0;
  end

  // Each rail is transparent while KO is 1; while KO is 0 a sleep writes its spacer into both rails.
  // NKO is the complement of KO and is not read.
  always @(D0 or D1 or KO or S0 or NSL) begin
    if (KO) begin
      state0 = D0;
      state1 = D1;
    end else if (S0) begin
      state0 = 1'b0;
      state1 = 1'b0;
    end else if (!NSL) begin
      state0 = 1'b1;
      state1 = 1'b1;
    end
  end

  // S0 forces the all-zero spacer, NSL = 0 the all-one spacer
  assign Q0 = S0 ? 1'b0 : (!NSL ? 1'b1 : state0);
  assign Q1 = S0 ? 1'b0 : (!NSL ? 1'b1 : state1);
endmodule
