`timescale 1ns/1ps

module npx_or2 (A, A_N, B, B_N, Y, Y_N);
  input A, A_N, B, B_N;
  output Y, Y_N;

  assign Y = A | B;
  assign Y_N = ~(A | B);
endmodule
