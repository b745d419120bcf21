// Deliberately malformed peak_search: the port list is never closed.
`timescale 1ns / 1ps

module peak_search (
  input  logic       clk,
  input  logic       rst_n,
  input  logic       q,
  output logic [4:0] code,
  output logic       det_en,
  output logic       smp,
  output logic       swap,
  output logic       cmp_en,
  output logic       done

  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) code <= 5'd16;

endmodule
