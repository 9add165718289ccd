// th22_x1 C-element

`timescale 1ns / 1ps

module th22_x1 (A, B, Y);
  input A;
  input B;
  output Y;

  reg state;

  initial state = 1'b0;

  // Set on two ones, reset on two zeros, else hold
  always @(A or B) begin
    if (A & B)
      state = 1'b1;
    else if (!A & !B)
      state = 1'b0;
  end

  assign Y = state;
endmodule
